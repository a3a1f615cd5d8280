"""Tests of lavender-quad's measurement: lavender_quad.rawfile and lavender_quad.measure.

Run from the project root: python3 -m unittest discover -s tests -p 'test_*.py'

The cases are those of the specification (section 'The brief': "a synthetic sine with a known
90-degree partner and 1% third harmonic; swapped I and Q, which must flip the phase sign; a
truncated raw file, which must fail"), finding R8 of the design review of the plan (5 % DC on
Io2 and 2 % second harmonic on Io1 each read 90.00 +- 0.05 deg), and the failures the project
demands (a waveform that never oscillates or never settles, a missing vector, a bad raw file).

Synthetic waveforms are sampled on an uneven time grid (300 points a period on average, each
step drawn between 0.3 and 1.7 times the mean, as ngspice's step varies), start from nothing
with a logistic envelope before they settle, and are written as ngspice raw files by
write_raw below, then read back through lavender_quad.rawfile and the command line, as the
benches do. test_writer_matches_ngspice_format checks write_raw against a file ngspice itself
wrote; ngspice must be on PATH (a missing ngspice fails those tests, it does not skip them).
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from lavender_quad import measure  # noqa: E402
from lavender_quad.rawfile import RawFileError, read_raw, read_raw_plots  # noqa: E402

A_IO = 8e-6          # output peak amplitude, A
F_OSC = 0.98765e6    # oscillation frequency of the main synthetic case, Hz
IDD = 80e-6          # VDD current, A
IDDD = 5e-6          # VDDD current, A


# ---------------------------------------------------------------------------------------------
# A raw-file writer in ngspice's own format, and the synthetic waveforms.

def write_raw(path, vectors, binary=True, plotname="Transient Analysis",
              title="* lavender_quad measurement test"):
    """Writes an ngspice raw file. ``vectors``: list of (name, type, array), the scale first.

    The header and the data follow ngspice 45's 'write' command: binary rows of
    little-endian doubles after 'Binary:', or ASCII after 'Values:' with the point number and
    the scale on one line, one further line per vector, a blank line after each point, values
    as %.15e (complex as re,im).
    """
    arrays = [np.asarray(v) for _, _, v in vectors]
    npoints = arrays[0].size
    is_complex = any(np.iscomplexobj(a) for a in arrays)
    lines = [f"Title: {title}",
             "Date: Fri Dec 25 04:04:08  2026",
             "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
             f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(vectors)}",
             f"No. Points: {npoints}",
             "Variables:"]
    for i, (name, vtype, _) in enumerate(vectors):
        extra = " grid=3" if vtype == "frequency" else ""
        lines.append(f"\t{i}\t{name}\t{vtype}{extra}")
    if binary:
        lines.append("Binary:")
        if is_complex:
            table = np.empty((npoints, 2 * len(arrays)))
            for j, a in enumerate(arrays):
                a = a.astype(complex)
                table[:, 2 * j] = a.real
                table[:, 2 * j + 1] = a.imag
        else:
            table = np.column_stack(arrays).astype("<f8")
        body = table.astype("<f8").tobytes()
        with open(path, "wb") as fh:
            fh.write(("\n".join(lines) + "\n").encode())
            fh.write(body)
        return
    lines.append("Values:")

    def fmt(v):
        if is_complex:
            v = complex(v)
            return f"{v.real:.15e},{v.imag:.15e}"
        return f"{v:.15e}"

    out = ["\n".join(lines) + "\n"]
    for p in range(npoints):
        out.append(f" {p}\t{fmt(arrays[0][p])}\n")
        for a in arrays[1:]:
            out.append(f"\t{fmt(a[p])}\n")
        out.append("\n")
    with open(path, "w") as fh:
        fh.write("".join(out))


def uneven_grid(t_end, f, points_per_period=300, seed=1):
    """Times from 0 to t_end with steps drawn uniformly between 0.3 and 1.7 times
    1 / (f * points_per_period)."""
    rng = np.random.default_rng(seed)
    h = 1.0 / (f * points_per_period)
    steps = h * rng.uniform(0.3, 1.7, int(1.2 * t_end / h) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def logistic(t, t_mid, tau):
    """A start-up envelope: 0 long before t_mid, 1/2 at t_mid, 1 long after."""
    return 1.0 / (1.0 + np.exp(-(t - t_mid) / tau))


def quadrature(path, f=F_OSC, t_end=60e-6, io1_extra=None, io2_extra=None, dc_io2=0.0,
               h3=0.01, supplies=("i(vdd)", "i(vddd)"), binary=True, seed=1, ripple=None):
    """Writes a synthetic oscillator run: Io1 = A env (sin + h3 sin 3 theta), Io2 leads it by
    90 degrees (A env cos theta), env a logistic start-up (half at 8 us, tau 1 us), the
    supplies' currents as ngspice records them (negative: the sources deliver power).

    ``io1_extra`` / ``io2_extra``: functions (t, theta, env) -> added samples; ``dc_io2``:
    a constant added to Io2, relative to A; ``ripple``: (f_ripple, level relative to A) added
    to both outputs from t = 0.
    """
    t = uneven_grid(t_end, f, seed=seed)
    theta = 2 * np.pi * f * t
    env = logistic(t, 8e-6, 1e-6)
    io1 = A_IO * env * (np.sin(theta) + h3 * np.sin(3 * theta))
    io2 = A_IO * env * np.cos(theta) + dc_io2 * A_IO
    if io1_extra is not None:
        io1 = io1 + io1_extra(t, theta, env)
    if io2_extra is not None:
        io2 = io2 + io2_extra(t, theta, env)
    if ripple is not None:
        f_r, level = ripple
        io1 = io1 + level * A_IO * np.sin(2 * np.pi * f_r * t + 0.3)
        io2 = io2 + level * A_IO * np.sin(2 * np.pi * f_r * t + 1.1)
    vectors = [("time", "time", t), ("i(vio1)", "current", io1), ("i(vio2)", "current", io2)]
    currents = {"i(vdd)": -(IDD + 2e-6 * np.sin(2 * theta)), "i(vddd)": -IDDD + 0 * t}
    for name in supplies:
        vectors.append((name, "current", currents[name]))
    write_raw(path, vectors, binary=binary)
    return t, io1, io2


def read_bytes(path):
    with open(path, "rb") as fh:
        return fh.read()


def run_cli(*args):
    """Runs python3 -m lavender_quad.measure ARGS from the project root."""
    env = dict(os.environ)
    env["PYTHONPATH"] = ROOT + os.pathsep + env.get("PYTHONPATH", "")
    return subprocess.run([sys.executable, "-m", "lavender_quad.measure", *args], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=300)


LINE = re.compile(r"^([a-z0-9_]+) = (-?[0-9]+\.[0-9]+)$")


class CliCase(unittest.TestCase):
    """Shared helpers: a scratch folder, and reading the command line's figures."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory(prefix="lavender_quad_test_")
        cls.dir = cls.tmp.name

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def path(self, name):
        return os.path.join(self.dir, name)

    def figures(self, *args):
        """Runs the command line, asserts success and the 'name = value' format, returns the
        figures as a dict (in order)."""
        r = run_cli(*args)
        self.assertEqual(r.returncode, 0, f"exit {r.returncode}; stderr: {r.stderr}")
        self.assertEqual(r.stderr, "")
        out = {}
        for line in r.stdout.splitlines():
            m = LINE.match(line)
            self.assertIsNotNone(m, f"stdout line not 'name = value': {line!r}")
            out[m.group(1)] = float(m.group(2))
        return out

    def fails(self, *args, words=()):
        """Runs the command line, asserts exit 1, nothing on stdout, one line on stderr that
        contains each of ``words``; returns that line."""
        r = run_cli(*args)
        self.assertEqual(r.returncode, 1, f"exit {r.returncode}; stdout {r.stdout!r}; "
                                          f"stderr {r.stderr!r}")
        self.assertEqual(r.stdout, "")
        lines = r.stderr.strip().splitlines()
        self.assertEqual(len(lines), 1, r.stderr)
        for w in words:
            self.assertIn(w, lines[0])
        return lines[0]


def find_ngspice(test):
    exe = shutil.which("ngspice")
    if exe is None:
        test.fail("ngspice is not on PATH: the raw-format tests cannot run")
    return exe


# ---------------------------------------------------------------------------------------------

class TestSpecificationCases(CliCase):
    """The specification, section 'The brief': the three cases the measurement is tested
    with."""

    def test_a_sine_with_90_degree_partner_and_third_harmonic(self):
        # Io1 = A (sin + 0.01 sin 3 theta): its third harmonic is in phase with the
        # fundamental's zero crossings (as tanh compression makes it), so the crossings and
        # the phase stay at 90 deg. Tolerances: phase 90 +- 0.05 deg, THD 1.00 +- 0.005 %,
        # f within 10 Hz, amplitudes and supply current within 0.01 uA.
        raw = self.path("a.raw")
        t, io1, io2 = quadrature(raw)
        fig = self.figures("osc", raw)
        self.assertEqual(list(fig), ["f_mhz", "phase_deg", "thd_io1_pct", "amp_io1_ua",
                                     "amp_io2_ua", "idd_ua"])
        self.assertAlmostEqual(fig["phase_deg"], 90.0, delta=0.05)
        self.assertAlmostEqual(fig["thd_io1_pct"], 1.00, delta=0.005)
        self.assertAlmostEqual(fig["f_mhz"], F_OSC / 1e6, delta=1e-5)
        self.assertAlmostEqual(fig["amp_io1_ua"], A_IO * 1e6, delta=0.01)
        self.assertAlmostEqual(fig["amp_io2_ua"], A_IO * 1e6, delta=0.01)
        self.assertAlmostEqual(fig["idd_ua"], (IDD + IDDD) * 1e6, delta=0.01)
        # the same through the functions
        window = measure.settled_periods(t, io1)
        self.assertGreaterEqual(window.n_periods, 8)
        self.assertLess(window.t_start, 20e-6)
        self.assertAlmostEqual(measure.phase_deg(t, io1, io2, window), 90.0, delta=0.05)
        c = measure.fourier(t, io1, window, window.f)
        self.assertEqual(len(c), 11)
        self.assertAlmostEqual(measure.thd_pct(c), 1.00, delta=0.005)
        self.assertAlmostEqual(abs(c[3]) / abs(c[1]), 0.01, delta=5e-5)

    def test_b_swapped_i_and_q_flips_phase_sign(self):
        raw = self.path("b.raw")
        t, io1, io2 = quadrature(raw)
        fig = self.figures("osc", raw, "--io1", "i(vio2)", "--io2", "i(vio1)")
        self.assertAlmostEqual(fig["phase_deg"], -90.0, delta=0.05)
        window = measure.settled_periods(t, io2)
        self.assertAlmostEqual(measure.phase_deg(t, io2, io1, window), -90.0, delta=0.05)

    def test_c_truncated_raw_file_fails_in_reader(self):
        for binary in (True, False):
            with self.subTest(binary=binary):
                raw = self.path(f"c_{binary}.raw")
                quadrature(raw, binary=binary)
                whole = read_bytes(raw)
                read_raw(raw)  # the whole file reads
                for cut in (len(whole) - 1, len(whole) - 200, len(whole) // 2):
                    with open(raw, "wb") as fh:
                        fh.write(whole[:cut])
                    with self.assertRaisesRegex(RawFileError, "truncated"):
                        read_raw(raw)

    def test_c_truncated_raw_file_fails_on_command_line(self):
        for binary in (True, False):
            with self.subTest(binary=binary):
                raw = self.path(f"c_cli_{binary}.raw")
                quadrature(raw, binary=binary)
                whole = read_bytes(raw)
                with open(raw, "wb") as fh:
                    fh.write(whole[:int(0.9 * len(whole))])
                for mode in (["osc"], ["freq"], ["startup", "--t-en", "1"], ["ripple"]):
                    self.fails(*mode, raw, words=("truncated",))


class TestFindingR8(CliCase):
    """Finding R8 of the design review of the plan: DC and even harmonics must not move the
    phase (90.00 +- 0.05 deg)."""

    def test_r8_five_percent_dc_on_io2(self):
        raw = self.path("r8_dc.raw")
        quadrature(raw, dc_io2=0.05)
        fig = self.figures("osc", raw)
        self.assertAlmostEqual(fig["phase_deg"], 90.0, delta=0.05)

    def test_r8_two_percent_second_harmonic_on_io1(self):
        # psi: the second harmonic's phase; 45 degrees is where the second-order residue,
        # a^2 sin(2 psi) radians, is largest
        for psi in (0, 45, 90, 135):
            with self.subTest(psi_deg=psi):
                raw = self.path(f"r8_h2_{psi}.raw")

                def h2(t, theta, env, psi=psi):
                    return 0.02 * A_IO * env * np.sin(2 * theta + np.radians(psi))

                quadrature(raw, io1_extra=h2)
                fig = self.figures("osc", raw)
                self.assertAlmostEqual(fig["phase_deg"], 90.0, delta=0.05)


class TestNotOscillating(CliCase):
    """A waveform that never oscillates or never settles is an error, never a figure."""

    def test_flat_waveform_never_oscillates(self):
        t = uneven_grid(60e-6, F_OSC)
        for level in (0.0, 3e-6):
            with self.assertRaisesRegex(measure.MeasureError, "never oscillates"):
                measure.settled_periods(t, level + 0 * t)
        raw = self.path("flat.raw")
        quadrature(raw, io1_extra=lambda t, th, env: -A_IO * env * (np.sin(th)
                                                                    + 0.01 * np.sin(3 * th)))
        self.fails("osc", raw, words=("never oscillates",))
        self.fails("freq", raw, words=("never oscillates",))

    def test_decaying_waveform_fails(self):
        t = uneven_grid(60e-6, F_OSC)
        x = A_IO * np.exp(-t / 10e-6) * np.sin(2 * np.pi * F_OSC * t)
        with self.assertRaisesRegex(measure.MeasureError, "never oscillates"):
            measure.settled_periods(t, x)
        raw = self.path("decaying.raw")
        write_raw(raw, [("time", "time", t), ("i(vio1)", "current", x)])
        self.fails("freq", raw, words=("never oscillates",))
        self.fails("startup", raw, "--t-en", "1", words=("never oscillates",))

    def test_growing_waveform_never_settles(self):
        t = uneven_grid(60e-6, F_OSC)
        x = A_IO * logistic(t, 50e-6, 4e-6) * np.sin(2 * np.pi * F_OSC * t)
        with self.assertRaisesRegex(measure.MeasureError, "never settles"):
            measure.settled_periods(t, x)
        raw = self.path("growing.raw")
        write_raw(raw, [("time", "time", t), ("i(vio1)", "current", x)])
        self.fails("freq", raw, words=("never settles",))

    def test_io2_flat_fails(self):
        raw = self.path("io2flat.raw")
        quadrature(raw, io2_extra=lambda t, th, env: -A_IO * env * np.cos(th))
        self.fails("osc", raw, words=("never oscillates",))


class TestCommandLine(CliCase):
    """The command line: its output format, its exit codes, and missing vectors."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.raw = os.path.join(cls.dir, "cli.raw")
        quadrature(cls.raw)

    def test_missing_vector_fails(self):
        self.fails("osc", self.raw, "--io2", "i(vnothere)", words=("i(vnothere)",))
        self.fails("freq", self.raw, "--io1", "v(io1)", words=("v(io1)",))
        plot = read_raw(self.raw)
        with self.assertRaisesRegex(RawFileError, "no vector 'i\\(vx\\)'"):
            plot.vector("i(vx)")

    def test_missing_supply_vector_fails(self):
        raw = self.path("no_vddd.raw")
        quadrature(raw, supplies=("i(vdd)",))
        self.fails("osc", raw, words=("i(vddd)",))
        fig = self.figures("osc", raw, "--supply", "i(vdd)")
        self.assertAlmostEqual(fig["idd_ua"], IDD * 1e6, delta=0.01)

    def test_output_format_and_exit_codes(self):
        r = run_cli("osc", self.raw)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(r.stderr, "")
        names = [LINE.match(line).group(1) for line in r.stdout.splitlines()]
        self.assertEqual(names, ["f_mhz", "phase_deg", "thd_io1_pct", "amp_io1_ua",
                                 "amp_io2_ua", "idd_ua"])
        self.assertEqual(list(self.figures("freq", self.raw)), ["f_mhz"])
        # branch spellings and case are accepted for a vector name
        fig = self.figures("osc", self.raw, "--io1", "VIO1#branch", "--io2", "I(VIO2)",
                           "--supply", "vdd#branch", "--supply", "i(vddd)")
        self.assertAlmostEqual(fig["phase_deg"], 90.0, delta=0.05)
        # a measurement error exits 1 with one line on stderr
        self.fails("osc", self.path("does_not_exist.raw"), words=("not found",))
        # bad usage exits 2
        for args in ([], ["nomode", self.raw], ["osc"], ["startup", self.raw],
                     ["freq", self.raw, "--bogus"]):
            with self.subTest(args=args):
                self.assertEqual(run_cli(*args).returncode, 2)


class TestStartupAndSpur(CliCase):
    """Start-up time and the ripple spur on synthetic cases with known answers."""

    def test_startup_t90_known(self):
        # Io1 is zero until EN at 5 us, then grows with a logistic envelope (half at 20 us,
        # tau 2 us): it reaches 90 % at 20 us + 2 us ln 9 = 24.394 us, t90 = 19.394 us
        t_en, t_mid, tau = 5e-6, 20e-6, 2e-6
        t = uneven_grid(80e-6, F_OSC, seed=3)
        env = np.where(t < t_en, 0.0, logistic(t, t_mid, tau))
        x = A_IO * env * np.sin(2 * np.pi * F_OSC * t)
        expected = t_mid - t_en + tau * np.log(9.0)
        self.assertAlmostEqual(measure.startup_t90(t, x, t_en), expected, delta=0.1e-6)
        raw = self.path("startup.raw")
        write_raw(raw, [("time", "time", t), ("i(vio1)", "current", x)])
        fig = self.figures("startup", raw, "--t-en", "5")
        self.assertAlmostEqual(fig["t90_us"], expected * 1e6, delta=0.1)

    def test_startup_never_settles_fails(self):
        t = uneven_grid(40e-6, F_OSC, seed=3)
        x = A_IO * logistic(t, 35e-6, 2e-6) * np.sin(2 * np.pi * F_OSC * t)
        with self.assertRaisesRegex(measure.MeasureError, "never settles"):
            measure.startup_t90(t, x, 5e-6)

    def test_spur_minus_45_dbc_at_24_mhz(self):
        # f = 1.02 MHz: 24 MHz lies 0.47 f below harmonic 24, about 45 bins of f/N away
        # over the roughly 96 settled periods of this 110 us record
        raw = self.path("spur.raw")
        t, io1, io2 = quadrature(raw, f=1.02e6, t_end=110e-6,
                                 ripple=(24e6, 10 ** (-45 / 20)))
        fig = self.figures("ripple", raw)
        self.assertEqual(list(fig), ["spur_dbc", "spur_io1_dbc", "spur_io2_dbc",
                                     "ripple_line_dbc", "f_mhz"])
        for name in ("spur_dbc", "spur_io1_dbc", "spur_io2_dbc", "ripple_line_dbc"):
            self.assertAlmostEqual(fig[name], -45.0, delta=1.0, msg=name)
        self.assertAlmostEqual(fig["f_mhz"], 1.02, delta=1e-4)
        window = measure.settled_periods(t, io1)
        s = measure.spur_dbc(t, io1, window, window.f, 24e6)
        self.assertAlmostEqual(s.spur_dbc, -45.0, delta=1.0)
        self.assertAlmostEqual(s.ripple_line_dbc, -45.0, delta=1.0)
        self.assertEqual(s.f_spur, 24e6)

    def test_spur_other_line_is_found(self):
        # a -50 dBc line at 5.5 MHz outweighs a -60 dBc ripple line
        t = uneven_grid(110e-6, 1.02e6, seed=5)
        theta = 2 * np.pi * 1.02e6 * t
        x = A_IO * (logistic(t, 8e-6, 1e-6) * np.sin(theta)
                    + 10 ** (-50 / 20) * np.sin(2 * np.pi * 5.5e6 * t)
                    + 10 ** (-60 / 20) * np.sin(2 * np.pi * 24e6 * t))
        window = measure.settled_periods(t, x)
        s = measure.spur_dbc(t, x, window, window.f, 24e6)
        self.assertAlmostEqual(s.spur_dbc, -50.0, delta=1.0)
        self.assertAlmostEqual(s.f_spur, 5.5e6, delta=20e3)
        self.assertAlmostEqual(s.ripple_line_dbc, -60.0, delta=1.0)

    def test_ripple_overlapping_harmonic_24_fails(self):
        raw = self.path("overlap.raw")
        t, io1, _ = quadrature(raw, f=1.000e6, t_end=110e-6, ripple=(24e6, 10 ** (-45 / 20)))
        self.fails("ripple", raw, words=("ripple line overlaps harmonic 24",))
        window = measure.settled_periods(t, io1)
        with self.assertRaisesRegex(measure.MeasureError, "ripple line overlaps harmonic 24"):
            measure.spur_dbc(t, io1, window, window.f, 24e6)


class TestRawFile(CliCase):
    """The raw-file reader against ngspice's own files, and its errors."""

    DECK = """* lavender_quad raw-format test: quadrature currents from B sources
vio1 io1 0 dc 0
vio2 io2 0 dc 0
b1 0 io1 i=8u*sin(2*pi*1e6*time)
b2 0 io2 i=8u*cos(2*pi*1e6*time)
vdd vdd 0 dc 3.3
rdd vdd 0 33k
vddd vddd 0 dc 1.2
rddd vddd 0 240k
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
tran 4n 20u
write tran_bin.raw time i(vio1) i(vio2) vdd#branch vddd#branch
set filetype=ascii
write tran_asc.raw time i(vio1) i(vio2) vdd#branch vddd#branch
ac dec 10 1k 100meg
write ac_asc.raw v(out) i(vin)
set filetype=binary
write ac_bin.raw v(out) i(vin)
.endc
.end
"""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        with open(os.path.join(cls.dir, "deck.cir"), "w") as fh:
            fh.write(cls.DECK)
        exe = shutil.which("ngspice")
        cls.ngspice = None
        if exe is not None:
            cls.ngspice = subprocess.run([exe, "-b", "deck.cir"], cwd=cls.dir,
                                         capture_output=True, text=True, timeout=300)

    def ran_ngspice(self):
        find_ngspice(self)
        self.assertEqual(self.ngspice.returncode, 0, self.ngspice.stderr)

    def test_ngspice_binary_and_ascii_transient(self):
        self.ran_ngspice()
        b = read_raw(self.path("tran_bin.raw"))
        a = read_raw(self.path("tran_asc.raw"))
        self.assertEqual(b.plotname, "Transient Analysis")
        self.assertEqual(b.names, ["time", "i(vio1)", "i(vio2)", "i(vdd)", "i(vddd)"])
        self.assertEqual(a.names, b.names)
        t = b["time"]
        self.assertGreater(t.size, 100)
        for name in b.names:
            np.testing.assert_allclose(a[name], b[name], rtol=1e-14, atol=1e-30)
        np.testing.assert_allclose(b["i(vio1)"], 8e-6 * np.sin(2 * np.pi * 1e6 * t),
                                   atol=1e-12)
        np.testing.assert_allclose(b["vdd#branch"], -3.3 / 33e3, rtol=1e-9)

    def test_ngspice_bench_through_command_line(self):
        self.ran_ngspice()
        for name in ("tran_bin.raw", "tran_asc.raw"):
            with self.subTest(raw=name):
                fig = self.figures("osc", self.path(name))
                self.assertAlmostEqual(fig["f_mhz"], 1.0, delta=1e-4)
                self.assertAlmostEqual(fig["phase_deg"], 90.0, delta=0.05)
                self.assertAlmostEqual(fig["amp_io1_ua"], 8.0, delta=0.01)
                self.assertAlmostEqual(fig["amp_io2_ua"], 8.0, delta=0.01)
                self.assertLess(fig["thd_io1_pct"], 0.01)
                self.assertAlmostEqual(fig["idd_ua"], 100.0 + 5.0, delta=0.01)

    def test_ngspice_ac_complex(self):
        self.ran_ngspice()
        for name in ("ac_bin.raw", "ac_asc.raw"):
            with self.subTest(raw=name):
                p = read_raw(self.path(name))
                self.assertTrue(p.is_complex)
                freq = p["frequency"]
                self.assertEqual(freq.dtype, np.float64)
                self.assertAlmostEqual(freq[0], 1e3)
                v = p["v(out)"]
                self.assertTrue(np.iscomplexobj(v))
                expected = 1.0 / (1.0 + 2j * np.pi * freq * 1e3 * 1e-9)
                np.testing.assert_allclose(v, expected, rtol=1e-9)
                # the source delivers I = V / (R1 + 1/(j w C1)); ngspice records it as -I
                current = 2j * np.pi * freq * 1e-9 * expected
                np.testing.assert_allclose(p["vin#branch"], -current, rtol=1e-9)

    def test_writer_matches_ngspice_format(self):
        self.ran_ngspice()
        for name, binary in (("tran_bin.raw", True), ("tran_asc.raw", False)):
            with self.subTest(raw=name):
                original = self.path(name)
                p = read_raw(original)
                copy = self.path("copy_" + name)
                write_raw(copy, [(n, vtype, p.vectors[n]) for n, vtype in p.variables],
                          binary=binary, title=p.title)
                ours = read_bytes(copy)
                theirs = read_bytes(original)
                key = b"Binary:\n" if binary else b"Values:\n"
                head_o, _, body_o = ours.partition(key)
                head_t, _, body_t = theirs.partition(key)
                self.assertEqual(body_o, body_t)
                drop = (b"Date:", b"Command:")
                keep = [ln for ln in head_t.split(b"\n") if not ln.startswith(drop)]
                self.assertEqual([ln for ln in head_o.split(b"\n") if not ln.startswith(drop)],
                                 keep)

    def test_branch_spellings_and_case(self):
        raw = self.path("names.raw")
        quadrature(raw)
        p = read_raw(raw)
        for spelling in ("i(vio1)", "I(VIO1)", "vio1#branch", "VIO1#BRANCH"):
            np.testing.assert_array_equal(p[spelling], p.vectors["i(vio1)"])
        self.assertIn("VDD#branch", p)
        self.assertNotIn("i(vx)", p)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(RawFileError, "not found"):
            read_raw(self.path("nothing_here.raw"))

    def test_malformed_header_fails(self):
        raw = self.path("bad_header.raw")
        quadrature(raw)
        whole = read_bytes(raw)
        cases = {b"No. Points: ": b"No. Points: x",
                 b"Variables:\n\t0\ttime": b"Variables:\n\t7\ttime",
                 b"Binary:": b"Bin4ry:",
                 b"Title:": b"Tidle:",
                 b"Flags: real": b"Flags: strange"}
        for old, new in cases.items():
            with self.subTest(change=new):
                with open(raw, "wb") as fh:
                    fh.write(whole.replace(old, new, 1))
                with self.assertRaises(RawFileError):
                    read_raw(raw)
        with open(raw, "wb") as fh:
            fh.write(b"")
        with self.assertRaisesRegex(RawFileError, "empty"):
            read_raw(raw)

    def test_more_data_than_header_fails(self):
        raw = self.path("extra.raw")
        t, io1, io2 = quadrature(raw)
        whole = read_bytes(raw)
        n = t.size
        with open(raw, "wb") as fh:
            fh.write(whole.replace(f"No. Points: {n}\n".encode(),
                                   f"No. Points: {n - 3}\n".encode(), 1))
        with self.assertRaisesRegex(RawFileError, "not another plot"):
            read_raw(raw)

    def test_nan_and_inf_fail(self):
        t = uneven_grid(20e-6, F_OSC)
        for bad in (np.nan, np.inf):
            for binary in (True, False):
                with self.subTest(bad=bad, binary=binary):
                    x = np.sin(2 * np.pi * F_OSC * t)
                    x[100] = bad
                    raw = self.path("nan.raw")
                    write_raw(raw, [("time", "time", t), ("i(vio1)", "current", x)],
                              binary=binary)
                    with self.assertRaisesRegex(RawFileError, "not finite at point 100"):
                        read_raw(raw)

    def test_non_monotonic_time_fails(self):
        t = uneven_grid(20e-6, F_OSC)
        t[50], t[51] = t[51], t[50]
        raw = self.path("nonmono.raw")
        write_raw(raw, [("time", "time", t), ("i(vio1)", "current", np.sin(t * 1e6))])
        with self.assertRaisesRegex(RawFileError, "time does not increase"):
            read_raw(raw)
        self.fails("freq", raw, words=("time does not increase",))

    def test_several_plots(self):
        a = self.path("p1.raw")
        b = self.path("p2.raw")
        t = uneven_grid(5e-6, F_OSC)
        write_raw(a, [("time", "time", t), ("v(x)", "voltage", np.cos(t * 1e6))])
        f = np.logspace(3, 6, 7)
        write_raw(b, [("frequency", "frequency", f + 0j), ("v(x)", "voltage", 1 / (1 + 1j * f))],
                  plotname="AC Analysis")
        both = self.path("both.raw")
        with open(both, "wb") as fh:
            fh.write(read_bytes(a) + read_bytes(b))
        plots = read_raw_plots(both)
        self.assertEqual([p.plotname for p in plots], ["Transient Analysis", "AC Analysis"])
        with self.assertRaisesRegex(RawFileError, "holds 2 plots"):
            read_raw(both)
        np.testing.assert_allclose(read_raw(both, "ac analysis")["v(x)"], 1 / (1 + 1j * f))


if __name__ == "__main__":
    unittest.main()


# ---------------------------------------------------------------------------------------------

def square_of(t, x, level, high):
    """A logic waveform, ``high`` while x is below level (as SQ is while Z1 is below its
    reference), else 0; between samples the reader takes it as linear."""
    return np.where(x < level, high, 0.0)


class TestSqEdges(CliCase):
    """SQ's edges per period (osc mode, --sq) and Z1's DC level and swing (--z1), on a synthetic
    run whose Z1 swings 30 mV about a mean 12 mV above VREF1."""

    def run_with_sq(self, sq_of_theta, name):
        path = self.path(name)
        t = uneven_grid(60e-6, F_OSC, seed=3)
        theta = 2 * np.pi * F_OSC * t
        env = logistic(t, 8e-6, 1e-6)
        io1 = A_IO * env * np.sin(theta)
        io2 = A_IO * env * np.cos(theta)
        z1 = 0.44 + 0.012 + 0.030 * env * np.sin(theta)
        sq = sq_of_theta(t, theta, z1)
        vectors = [("time", "time", t), ("i(vio1)", "current", io1), ("i(vio2)", "current", io2),
                   ("i(vdd)", "current", -IDD + 0 * t), ("i(vddd)", "current", -IDDD + 0 * t),
                   ("v(sq)", "voltage", sq), ("v(vddd)", "voltage", 1.2 + 0 * t),
                   ("v(xdut.z1)", "voltage", z1), ("v(xdut.vref1)", "voltage", 0.44 + 0 * t)]
        write_raw(path, vectors)
        return path

    def test_sq_once_a_period_and_z1(self):
        path = self.run_with_sq(lambda t, th, z1: square_of(t, z1, 0.452, 1.2), "sq_ok.raw")
        f = self.figures("osc", path, "--sq", "v(sq)", "--z1", "v(xdut.z1)")
        self.assertAlmostEqual(f["sq_edges_per_period"], 1.0, places=6)
        self.assertAlmostEqual(f["z1_dc_mv"], 12.0, delta=0.05)
        self.assertAlmostEqual(f["z1_amp_mv"], 30.0, delta=0.05)

    def test_sq_stuck_reads_zero(self):
        # a threshold outside Z1's swing (the fault of a squarer deciding at VREF1 + 45 mV)
        path = self.run_with_sq(lambda t, th, z1: square_of(t, z1, 0.44 + 0.045 + 0.012, 1.2),
                                "sq_stuck.raw")
        f = self.figures("osc", path, "--sq", "v(sq)")
        self.assertEqual(f["sq_edges_per_period"], 0.0)

    def test_sq_twice_a_period(self):
        path = self.run_with_sq(lambda t, th, z1: np.where(np.sin(2 * th + 0.7) > 0, 1.2, 0.0),
                                "sq_double.raw")
        f = self.figures("osc", path, "--sq", "v(sq)")
        self.assertAlmostEqual(f["sq_edges_per_period"], 2.0, places=6)

    def test_missing_sq_vector_fails(self):
        path = self.path("quad_nosq.raw")
        quadrature(path)
        self.fails("osc", path, "--sq", "v(sq)", words=("no vector",))


class TestSquarerMode(CliCase):
    """The squarer mode on a synthetic block run of benches/squarer.sp's stimulus: a comparator
    with a fixed threshold at 4.5 mV above INP's mean (segments at the bench's times)."""

    def block_run(self, thr, follows_mean, name):
        path = self.path(name)
        t = np.linspace(0.0, 65e-6, 65 * 400 + 1)
        f0 = 1e6
        dc = np.interp(t, [0, 45e-6, 47e-6, 55e-6, 57e-6], [0, 0, 0.085, 0.085, -0.085])
        amp = np.interp(t, [0, 10e-6, 40e-6, 40.001e-6, 65e-6], [0, 0, 0.03, 0.0188, 0.0188])
        vin = 0.44 + dc + amp * np.sin(2 * np.pi * f0 * t)
        ref = 0.44 + (dc if follows_mean else 0.0) + thr
        sq = np.where(vin < ref, 1.2, 0.0)
        iin = 2 * np.pi * f0 * 14e-15 * amp * np.cos(2 * np.pi * f0 * t)
        vectors = [("time", "time", t), ("v(inp)", "voltage", vin), ("v(sq)", "voltage", sq),
                   ("v(vddd)", "voltage", 1.2 + 0 * t), ("i(vin)", "current", iin),
                   ("i(vdd)", "current", -1e-5 + 0 * t)]
        write_raw(path, vectors)
        return path

    def test_threshold_and_offsets_followed(self):
        f = self.figures("squarer", self.block_run(0.0045, True, "sq_block_ok.raw"))
        self.assertEqual(f["thr_mv"], 5.0)          # 1 mV a period: the first period above 4.5 mV
        self.assertEqual(f["flat_edges"], 0.0)
        self.assertEqual(f["edges_per_period"], 1.0)
        self.assertAlmostEqual(f["c_in_ff"], 14.0, delta=0.05)
        self.assertAlmostEqual(f["g_in_us"], 0.0, delta=1e-4)

    def test_fixed_threshold_misses_the_offset_mean(self):
        f = self.figures("squarer", self.block_run(0.0045, False, "sq_block_fixed.raw"))
        self.assertEqual(f["edges_above"], 0.0)
        self.assertEqual(f["edges_below"], 0.0)
        self.assertEqual(f["edges_per_period"], 0.0)

    def test_threshold_beyond_the_ramp_fails(self):
        self.fails("squarer", self.block_run(0.035, True, "sq_block_big.raw"),
                   words=("does not toggle",))
