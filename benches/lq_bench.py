"""Runs of the whole lavender-quad circuit for the command benches (trim, drift).

A command bench of signoff gets the corner's model header ($SIGNOFF_HEADER), the leaf cells'
netlists ($SIGNOFF_NETLIST) and a run folder ($SIGNOFF_DIR). Each run here is a plain ngspice deck of
benches/ with the header and the netlist put in front of it, run by ngspice in its own sub-folder of
the run folder, one thread. A run that fails (ngspice's exit status, an 'Error' line in its log, a
missing figure) raises RunError: the bench then exits non-zero, never with a guessed figure.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from lavender_quad.measure import MeasureError, main as measure_main  # noqa: E402
from lavender_quad.rawfile import RawFileError  # noqa: E402

OPTIONS = ".options reltol=1e-4 method=trap rshunt=1e12"   # the configuration's [spice] options
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


class RunError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set: run this through signoff (a command bench)")
    return value


def header(temp=None, vdd=None):
    """The corner's header; temp and vdd, where given, replace the header's own .temp and vdd
    (the search runs at 25 C and 3.3 V whatever the row's supply and temperature)."""
    text = Path(env("SIGNOFF_HEADER")).read_text()
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            raise RunError("the header has no single .temp line")
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if n != 1:
            raise RunError("the header has no single '.param vdd=' line")
    return text


def deck(name, params=None):
    """benches/NAME with $ROOT resolved and the given .param lines of the deck replaced."""
    text = (ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT))
    for key, value in (params or {}).items():
        text, n = re.subn(rf"(?m)^\.param {key}=\S+", f".param {key}={value}", text)
        if n != 1:
            raise RunError(f"benches/{name} has no single '.param {key}=' line")
    return text


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk / (m + '.osdi')}" for m in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(tag, deck_text, hdr, timeout=3600):
    """Runs one deck (its title line first, then header, netlist and options) in SIGNOFF_DIR/tag;
    returns (folder, log text)."""
    folder = Path(env("SIGNOFF_DIR")) / tag
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    title, _, body = deck_text.partition("\n")
    netlist = env("SIGNOFF_NETLIST")
    (folder / "run.sp").write_text(
        f"{title}\n{hdr}\n.include {netlist}\n{OPTIONS}\n{body}")
    try:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout, env=dict(os.environ, ROOT=str(ROOT)))
    except subprocess.TimeoutExpired:
        raise RunError(f"{tag}: ngspice ran over {timeout} s")
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    bad = [l for l in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", l)]
    if proc.returncode != 0 or bad:
        raise RunError(f"{tag}: ngspice failed (status {proc.returncode}): "
                       f"{bad[0] if bad else log.strip().splitlines()[-1:]}; see {folder}/run.log")
    return folder, log


def echoed(log, name, tag):
    """A figure the deck printed with 'echo name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise RunError(f"{tag}: the deck printed {len(found)} values of {name}")
    return float(found[0])


def measured(mode, raw, *extra):
    """Figures of lavender_quad.measure MODE RAW as a dict; raises RunError on its error."""
    import contextlib
    import io
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = measure_main([mode, str(raw), *extra])
    if status != 0:
        raise RunError(err.getvalue().strip() or f"measure {mode} {raw} failed")
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", out.getvalue())}


def build_sar(folder):
    """The search's Icarus image, built in the run folder (d_cosim loads it from there)."""
    folder.mkdir(parents=True, exist_ok=True)
    cmd = ["iverilog", "-g2012", "-o", str(folder / "lq_trim_sar_cosim.vvp"),
           "-s", "lq_trim_sar_cosim", str(ROOT / "rtl/lq_trim_sar_cosim.sv"),
           str(ROOT / "rtl/lq_trim_sar.sv")]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise RunError(f"iverilog failed: {proc.stderr.strip()}")


def search(temp=25, vdd=3.3):
    """The production search at temp, vdd on this corner's process: returns the code to fuse."""
    folder = Path(env("SIGNOFF_DIR")) / "search"
    build_sar(folder)
    _, log = run("search", deck("trim_search.sp"), header(temp=temp, vdd=vdd))
    if echoed(log, "search_done", "search") != 1:
        raise RunError("search: DONE never rose within the run")
    if echoed(log, "search_fail", "search") != 0:
        raise RunError("search: the search flagged FAIL (SQ stopped during a trial)")
    return int(echoed(log, "search_code", "search"))


def oscillate(tag, code, hdr):
    """The osc deck at a code: the measure's osc figures (f_mhz, phase_deg, ...)."""
    folder, _ = run(tag, deck("osc.sp", {"code": code}), hdr)
    return measured("osc", folder / "osc.raw")


def main(body):
    """Runs body() -> list of (name, value); prints them; exits 1 on any failure."""
    try:
        figures = body()
    except (RunError, MeasureError, RawFileError, OSError) as e:
        print(f"{Path(sys.argv[0]).name}: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6f}")
    return 0
