"""trim bench (command): the production search at 25 C, 3.3 V, then the trim's figures.

The specification's row 'frequency after trim' and its trim rows (the check's table: trim.f_mhz,
trim.span_down_pct, trim.span_up_pct, trim.reversals), on this corner's process:
  1. lq_trim_sar (SystemVerilog, Icarus in d_cosim) searches on the whole circuit (benches/
     trim_search.sp) and returns the code to fuse;
  2. the whole circuit at that code (benches/osc.sp): f_mhz, and phase, THD and Io1 amplitude at the
     fused code (review case 2: the output paths are matched at every fused code, not only code 64);
  3. the whole circuit at codes 0, 64 and 127: span_down_pct = 100*(1 - f(0)/f(64)),
     span_up_pct = 100*(f(127)/f(64) - 1);
  4. lq_ota2 alone (benches/ota2_gm2.sp) at all 128 codes: reversals = the number of the 127 code steps
     at which gm2 does not rise.
Prints 'name = value' lines; exits 1 if any run fails.
"""
from pathlib import Path

import lq_bench as lb


def body():
    hdr = lb.header()
    code = lb.search()
    runs = {code: lb.oscillate(f"osc_{code}", code, hdr)}
    for c in (0, 64, 127):
        if c not in runs:
            runs[c] = lb.oscillate(f"osc_{c}", c, hdr)
    fused = runs[code]
    f = {c: runs[c]["f_mhz"] for c in (0, 64, 127)}
    folder, log = lb.run("gm2", lb.deck("ota2_gm2.sp"), hdr)
    rows = [line.split() for line in log.splitlines() if line.startswith("gm2 ")]
    gm2 = {int(float(c)): float(g) for _, c, g in rows}
    if sorted(gm2) != list(range(128)):
        raise lb.RunError(f"gm2: {len(gm2)} codes printed, not the 128 expected")
    (folder / "gm2.csv").write_text(
        "code,gm2_us\n" + "".join(f"{c},{gm2[c]:.6f}\n" for c in range(128)))
    reversals = sum(1 for c in range(127) if not gm2[c + 1] > gm2[c])
    return [("code", code), ("f_mhz", fused["f_mhz"]),
            ("phase_deg", fused["phase_deg"]), ("thd_io1_pct", fused["thd_io1_pct"]),
            ("amp_io1_ua", fused["amp_io1_ua"]),
            ("f0_mhz", f[0]), ("f64_mhz", f[64]), ("f127_mhz", f[127]),
            ("span_down_pct", 100 * (1 - f[0] / f[64])),
            ("span_up_pct", 100 * (f[127] / f[64] - 1)),
            ("gm2_0_us", gm2[0]), ("gm2_64_us", gm2[64]), ("gm2_127_us", gm2[127]),
            ("reversals", reversals)]


if __name__ == "__main__":
    raise SystemExit(lb.main(body))
