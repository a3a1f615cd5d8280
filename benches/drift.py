"""drift bench (command): the production search at 25 C, 3.3 V, then f at the row's supply and
temperature.

The specification's row 'frequency at the trimmed code over full supply and temperature' (the check's
table: drift.max_pct, against 1.000 MHz). signoff runs this command at each combination of the row's
supplies and temperatures (its header carries them); the search runs at 25 C and 3.3 V on the same
process corner (benches/trim_search.sp), as in production, then the whole circuit runs at the fused
code at the header's supply and temperature (benches/osc.sp).
Prints 'name = value' lines; exits 1 if any run fails.
"""
import lq_bench as lb


def body():
    code = lb.search(temp=25, vdd=3.3)
    f = lb.oscillate("osc_fused", code, lb.header())["f_mhz"]
    return [("code", code), ("f_mhz", f), ("max_pct", 100 * abs(f / 1.000 - 1))]


if __name__ == "__main__":
    raise SystemExit(lb.main(body))
