"""Figures of lavender-quad from its transient waveforms.

The specification (section 'The brief') makes measurement product code: "A fixed-window .four
folds start-up into THD". The benches print frequency and Io1-to-Io2 phase from interpolated
zero crossings, and THD from a DFT over whole settled periods. The figures and their units are
those of the specification, section 'The check: rows and their figures': f_mhz, phase_deg,
thd_io1_pct, amp_io1_ua, idd_ua, t90_us, spur_dbc.

Every function takes the waveform as ngspice writes it: a time vector t (seconds, strictly
increasing, not uniformly spaced) and the samples x at those times. Between samples a waveform
is taken as linear; means and Fourier integrals are exact for that piecewise-linear waveform,
so the non-uniform time step needs no resampling (except in :func:`spur_dbc`, whose FFT needs a
uniform grid). A waveform that does not oscillate, does not settle, or does not cover the
window asked for raises :class:`MeasureError`; no function returns a guessed number.

Run as ``python3 -m lavender_quad.measure MODE RAW [options]`` (see :func:`main`).
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from lavender_quad.rawfile import RawFileError, read_raw

__all__ = ["MeasureError", "Window", "SpurResult", "settled_periods", "phase_deg", "fourier",
           "thd_pct", "amplitude", "mean_over", "startup_t90", "spur_dbc", "logic_edges",
           "edges_per_period", "main"]


class MeasureError(Exception):
    """A waveform from which a figure cannot be measured (the message says why)."""


@dataclass(frozen=True)
class Window:
    """A whole number of periods: ``n_periods`` periods from ``t_start`` to ``t_end`` (s)."""

    t_start: float
    t_end: float
    n_periods: int

    @property
    def period(self):
        """The mean period over the window, (t_end - t_start) / n_periods, in s."""
        return (self.t_end - self.t_start) / self.n_periods

    @property
    def f(self):
        """The mean frequency over the window, in Hz."""
        return 1.0 / self.period


@dataclass(frozen=True)
class SpurResult:
    """The outcome of :func:`spur_dbc`.

    ``spur_dbc``: the largest spur relative to the carrier (the f_ripple line included);
    ``f_spur``: its frequency in Hz; ``ripple_line_dbc``: the line at f_ripple alone;
    ``carrier``: the carrier's peak amplitude in the unit of x.
    """

    spur_dbc: float
    f_spur: float
    ripple_line_dbc: float
    carrier: float


# ---------------------------------------------------------------------------------------------
# Helpers: checked input, clipping to a window, exact integrals of a piecewise-linear waveform,
# interpolated level crossings.

def _waveform(t, x, name="x"):
    """Checks and returns (t, x) as float arrays: equal length, finite, t strictly rising."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"{name}: time and samples must be 1-D of equal length "
                           f"(got {t.shape} and {x.shape})")
    if t.size < 3:
        raise MeasureError(f"{name}: only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError(f"{name}: time or samples are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time does not increase strictly")
    return t, x


def _clip(t, x, t0, t1, name="x"):
    """The samples of x on [t0, t1], with linearly interpolated end points at t0 and t1."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"{name}: window {t0:.9g} s to {t1:.9g} s is not inside the data "
                           f"({t[0]:.9g} s to {t[-1]:.9g} s)")
    i0 = np.searchsorted(t, t0, side="right")
    i1 = np.searchsorted(t, t1, side="left")
    tc = np.concatenate(([t0], t[i0:i1], [t1]))
    xc = np.concatenate(([np.interp(t0, t, x)], x[i0:i1], [np.interp(t1, t, x)]))
    return tc, xc


def _integral(tc, xc, omega, t_ref):
    """Exact integral of x(t) exp(-j omega (t - t_ref)) dt over [tc[0], tc[-1]], x linear
    between samples.

    On a segment of width h, midpoint c, mean m and slope s, with phi = omega h / 2:
    integral = exp(-j omega (c - t_ref)) [m h sin(phi)/phi - j s h^2/2 g(phi)],
    g(phi) = (sin(phi) - phi cos(phi)) / phi^2 (its series phi/3 - phi^3/30 for small phi).
    ``omega`` may be an array; the result then has its shape.
    """
    omega = np.atleast_1d(np.asarray(omega, dtype=float))[:, None]
    h = np.diff(tc)[None, :]
    c = 0.5 * (tc[1:] + tc[:-1])[None, :]
    m = 0.5 * (xc[1:] + xc[:-1])[None, :]
    s = (np.diff(xc) / np.diff(tc))[None, :]
    phi = 0.5 * omega * h
    sinc = np.sinc(phi / np.pi)
    small = np.abs(phi) < 1e-2
    phi_safe = np.where(small, 1.0, phi)
    g = np.where(small, phi / 3.0 - phi ** 3 / 30.0,
                 (np.sin(phi_safe) - phi_safe * np.cos(phi_safe)) / phi_safe ** 2)
    seg = np.exp(-1j * omega * (c - t_ref)) * (m * h * sinc - 0.5j * s * h * h * g)
    return seg.sum(axis=1)


def _crossings(t, x, level, hysteresis):
    """Interpolated times at which x crosses ``level`` rising and falling.

    A crossing counts only when x goes from below level - hysteresis to above
    level + hysteresis (or back), so noise near the level gives one crossing, not many. Its
    time is the last crossing of the level itself before x passes the far edge of the band,
    linearly interpolated between the two samples around it. Returns (rising, falling)
    arrays.
    """
    n = x.size
    idx = np.arange(n)
    state = np.where(x > level + hysteresis, 1, np.where(x < level - hysteresis, -1, 0))
    last = np.where(state != 0, idx, 0)
    np.maximum.accumulate(last, out=last)
    held = state[last]
    held[:np.argmax(state != 0)] = 0
    change = np.nonzero((held[1:] != held[:-1]) & (held[:-1] != 0))[0] + 1
    last_below = np.maximum.accumulate(np.where(x < level, idx, -1))
    last_above = np.maximum.accumulate(np.where(x >= level, idx, -1))
    rising, falling = [], []
    for j in change:
        if held[j] > 0:
            i = last_below[j - 1]
            out = rising
        else:
            i = last_above[j - 1]
            out = falling
        x0, x1 = x[i], x[i + 1]
        out.append(t[i] + (level - x0) * (t[i + 1] - t[i]) / (x1 - x0))
    return np.array(rising), np.array(falling)


def _wrap_deg(a):
    """Angle(s) in degrees wrapped to (-180, 180]."""
    w = np.mod(np.asarray(a, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(w == -180.0, 180.0, w)


# ---------------------------------------------------------------------------------------------
# The figures.

def settled_periods(t, x, tol=0.005, n_ref=4, min_periods=8, min_cycles=4, hysteresis=0.1,
                    min_rel_amplitude=1e-3, name="x"):
    """Finds the whole settled periods at the end of an oscillation.

    The specification (section 'The brief') takes THD "from a DFT over whole settled periods";
    the specification's locked limits take the supply current "over whole settled periods of a
    transient" (row supply_current); the phase is taken over the same periods. Steps:

    1. mid-level = (max + min) / 2 of x over the last quarter of the record; the late
       amplitude a_late is half of that max - min. If a_late is zero, or below
       ``min_rel_amplitude`` (default 1e-3) of the record's largest |x - mid-level|, x never
       oscillates.
    2. Rising crossings of the mid-level (hysteresis ``hysteresis`` * a_late, default 0.1,
       linear interpolation): fewer than ``min_cycles`` + 1 (default 4 cycles) means x never
       oscillates.
    3. Each cycle, from one rising crossing to the next, gets its amplitude a_k: the magnitude
       of its fundamental, (2/T_k) |integral of x exp(-j 2 pi (t - t_k)/T_k) dt| over the cycle
       (a peak value; ripple and harmonics do not move it as they move a sample peak).
    4. The final amplitude A is the mean of the last ``n_ref`` (default 4) cycles' a_k. The
       settled cycles are the longest run at the end whose a_k all lie within ``tol``
       (default 0.005, i.e. 0.5 %) of A. Fewer than ``min_periods`` (default 8) settled cycles
       means x never settles (or, if its amplitude is falling to below half its largest, that
       it never oscillates: it decays).

    Returns a :class:`Window` from the rising crossing that starts the first settled cycle to
    the rising crossing that ends the last one; its ``period`` is their mean period.
    """
    t, x = _waveform(t, x, name)
    late = t >= t[0] + 0.75 * (t[-1] - t[0])
    xl = x[late]
    mid = 0.5 * (xl.max() + xl.min())
    a_late = 0.5 * (xl.max() - xl.min())
    a_all = np.abs(x - mid).max()
    if a_all == 0:
        raise MeasureError(f"{name} never oscillates: it is flat")
    if a_late <= 0 or a_late < min_rel_amplitude * a_all:
        raise MeasureError(f"{name} never oscillates: its swing over the last quarter of the "
                           f"record is {a_late:.3g}, against {a_all:.3g} over the record")
    rising, _ = _crossings(t, x, mid, hysteresis * a_late)
    n_cycles = rising.size - 1
    if n_cycles < min_cycles:
        raise MeasureError(f"{name} never oscillates: {max(n_cycles, 0)} whole cycles about "
                           f"its mid-level (need at least {min_cycles})")
    a = np.empty(n_cycles)
    for k in range(n_cycles):
        t0, t1 = rising[k], rising[k + 1]
        tc, xc = _clip(t, x, t0, t1, name)
        a[k] = 2.0 / (t1 - t0) * abs(_integral(tc, xc, 2 * np.pi / (t1 - t0), t0)[0])
    a_final = a[-n_ref:].mean()
    within = np.abs(a / a_final - 1.0) <= tol
    outside = np.nonzero(~within)[0]
    run = n_cycles if outside.size == 0 else n_cycles - 1 - outside[-1]
    if run < min_periods:
        m = min(n_cycles, min_periods)
        change = 100.0 * (a[-1] / a[-m] - 1.0)
        if change < 0 and a[-1] < 0.5 * a.max():
            raise MeasureError(f"{name} never oscillates: its oscillation decays (the last "
                               f"cycle's amplitude is {100 * a[-1] / a.max():.1f} % of the "
                               f"largest)")
        trend = "grows" if change > 0 else "falls"
        raise MeasureError(f"{name} never settles: only {run} whole periods at the end lie "
                           f"within {100 * tol:.2g} % of the final amplitude (need "
                           f"{min_periods}); over the last {m} periods the amplitude {trend} "
                           f"by {abs(change):.3g} %")
    return Window(t_start=float(rising[n_cycles - run]), t_end=float(rising[n_cycles]),
                  n_periods=int(run))


def mean_over(t, x, window, name="x"):
    """Time-weighted mean of x over the window: (1/(t_end - t_start)) * integral of x dt.

    The supply current of the specification's locked limits (row supply_current) is the
    "mean current from VDD and VDDD together over whole settled periods of a transient"; the
    integral is exact for x linear between samples, so ngspice's uneven time step weighs each
    sample by the time it stands for.
    """
    t, x = _waveform(t, x, name)
    tc, xc = _clip(t, x, window.t_start, window.t_end, name)
    return float(np.sum(0.5 * (xc[1:] + xc[:-1]) * np.diff(tc)) / (tc[-1] - tc[0]))


def fourier(t, x, window, f, harmonics=10, name="x"):
    """Complex Fourier coefficients of x over exactly the window's whole periods of f.

    The specification (section 'The brief') takes THD "from a DFT over whole settled
    periods". Here the integral runs over [t_start, t_start + N/f], N = round(f (t_end -
    t_start)) (the window must be within 0.01 period of N periods of f), exactly for x linear
    between samples, on ngspice's own time grid:

        c_0 = (1/T_w) integral of x dt,
        c_k = (2/T_w) integral of x exp(-j 2 pi k f (t - t_start)) dt,  k = 1 .. harmonics,

    with T_w = N/f, so x(t) ~ c_0 + sum_k Re(c_k exp(j 2 pi k f (t - t_start))) and |c_k| is
    the peak amplitude of harmonic k. Returns the array c of length harmonics + 1.
    """
    t, x = _waveform(t, x, name)
    if not f > 0:
        raise MeasureError(f"{name}: frequency {f} is not positive")
    cycles = f * (window.t_end - window.t_start)
    n = int(round(cycles))
    if n < 1 or abs(cycles - n) > 0.01:
        raise MeasureError(f"{name}: the window spans {cycles:.4f} periods of {f:.6g} Hz, "
                           f"not a whole number")
    t_w = n / f
    tc, xc = _clip(t, x, window.t_start, window.t_start + t_w, name)
    k = np.arange(harmonics + 1)
    c = _integral(tc, xc, 2 * np.pi * f * k, window.t_start) / t_w
    c[1:] *= 2.0
    return c


def amplitude(c):
    """Peak amplitude of the fundamental, |c_1|, from the coefficients of :func:`fourier`."""
    return float(abs(c[1]))


def thd_pct(c):
    """THD in %, 100 sqrt(sum_{k=2}^{K} |c_k|^2) / |c_1|, harmonics 2 to 10 when c comes from
    :func:`fourier` with its default (the specification's locked limits, row thd_io1: "a DFT
    over whole settled periods, harmonics 2 to 10")."""
    if len(c) < 3:
        raise MeasureError("THD needs at least harmonics 1 and 2")
    if abs(c[1]) == 0:
        raise MeasureError("THD: the fundamental is zero")
    return float(100.0 * np.sqrt(np.sum(np.abs(c[2:]) ** 2)) / abs(c[1]))


def phase_deg(t, io1, io2, window, hysteresis=0.1, max_spread_deg=10.0):
    """Phase of Io2 relative to Io1 in degrees, in (-180, 180], positive when Io2 leads.

    The specification (section 'The check: rows and their figures', "Phase sign"): the phase
    of Io2 relative to Io1 is positive when Io2 leads; swapping Io1 and Io2 must give about
    -90. Finding R8 of the design review of the plan: a DC offset or an even harmonic moves a
    zero crossing, so each output's mean over the window's whole periods (time-weighted,
    :func:`mean_over`) is removed, and the phase is the mean of the rising-crossing phase and
    the falling-crossing phase, which cancels DC and even harmonics to first order.

    Zero crossings are linearly interpolated between samples (hysteresis ``hysteresis`` times
    each output's half swing in the window). Io1's rising zero crossings are the N that lie in
    [t_start - T/2, t_end - T/2) and its falling ones the N in [t_start, t_end), T the
    window's period (the window starts and ends on rising mid-level crossings, so for a
    near-sinusoidal output the ends of each interval lie about half a period from the
    crossings it counts); each is paired with the nearest Io2 crossing of the same direction,
    and that period's phase is 360 (t_io1 - t_io2) / T, wrapped to (-180, 180]. The rising phase
    and the falling phase are each the mean over the N periods; the result is their mean. An
    Io2 that does not hold a fixed phase to Io1 (per-period phases spread over more than
    ``max_spread_deg``) is an error.

    Odd harmonics are not cancelled: a third harmonic of relative size a at phase psi to the
    fundamental's zero crossing moves both crossings by about a sin(psi) radians.
    """
    t, io1 = _waveform(t, io1, "io1")
    _, io2 = _waveform(t, io2, "io2")
    period = window.period
    n = window.n_periods
    sides = []
    for name, x in (("io1", io1), ("io2", io2)):
        xm = x - mean_over(t, x, window, name)
        _, xw = _clip(t, xm, window.t_start, window.t_end, name)
        swing = 0.5 * (xw.max() - xw.min())
        if swing <= 0:
            raise MeasureError(f"{name} never oscillates: it is flat over the window")
        sides.append(_crossings(t, xm, 0.0, hysteresis * swing))
    (r1, f1), (r2, f2) = sides
    r1 = r1[(r1 >= window.t_start - period / 2) & (r1 < window.t_end - period / 2)]
    f1 = f1[(f1 >= window.t_start) & (f1 < window.t_end)]
    phases = []
    for kind, c1, c2 in (("rising", r1, r2), ("falling", f1, f2)):
        if c1.size != n:
            raise MeasureError(f"io1 has {c1.size} {kind} zero crossings in the window of {n} "
                               f"periods (expected {n})")
        if c2.size == 0:
            raise MeasureError(f"io2 never oscillates: no {kind} zero crossings")
        right = np.searchsorted(c2, c1)
        left = np.clip(right - 1, 0, c2.size - 1)
        right = np.clip(right, 0, c2.size - 1)
        j = np.where(np.abs(c2[left] - c1) <= np.abs(c2[right] - c1), left, right)
        dt = c1 - c2[j]
        if np.any(np.abs(dt) > 0.75 * period):
            raise MeasureError(f"io2 has no {kind} zero crossing within 3/4 period of some "
                               f"of io1's in the window")
        if np.unique(j).size != j.size:
            raise MeasureError(f"io2's {kind} zero crossings do not follow io1's one to one "
                               f"(is io2 at io1's frequency?)")
        p = _wrap_deg(360.0 * dt / period)
        centre = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(p)))))
        p = centre + _wrap_deg(p - centre)
        if p.max() - p.min() > max_spread_deg:
            raise MeasureError(f"io2 does not hold a fixed phase to io1: {kind}-crossing "
                               f"phases spread over {p.max() - p.min():.3g} deg in the window")
        phases.append(float(p.mean()))
    rise, fall = phases
    return float(_wrap_deg(rise + 0.5 * _wrap_deg(fall - rise)))


def logic_edges(t, x, high, name="x"):
    """Rising and falling edge times of a logic waveform that swings from 0 to ``high`` (V).

    An edge counts only where x passes from below 30 % to above 70 % of ``high`` (or back), so
    a slow or ringing transition gives one edge, not several; its time is the crossing of 50 %
    (interpolated). Returns (rising, falling) arrays.
    """
    t, x = _waveform(t, x, name)
    if not high > 0:
        raise MeasureError(f"{name}: logic high level {high} is not positive")
    return _crossings(t, x, 0.5 * high, 0.2 * high)


def edges_per_period(t, sq, high, t_start, t_end, period, name="sq"):
    """Rising edges of the logic waveform sq in each whole period of ``period`` (s) from t_start
    to t_end: returns an int array, one count a period (1 in each where SQ follows the
    oscillation once a period, as the trim search counts it: the plan of record, section 5)."""
    t = np.asarray(t, dtype=float)
    if not (t[0] <= t_start < t_end <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"{name}: window {t_start:.9g} s to {t_end:.9g} s is not inside the "
                           f"data ({t[0]:.9g} s to {t[-1]:.9g} s)")
    n = int(round((t_end - t_start) / period))
    if n < 1 or abs((t_end - t_start) / period - n) > 1e-6:
        raise MeasureError(f"{name}: {t_start:.9g} s to {t_end:.9g} s is not a whole number of "
                           f"periods of {period:.9g} s")
    rising, _ = logic_edges(t, sq, high, name)
    bounds = t_start + period * np.arange(n + 1)
    # each period half-open, [start, end): an edge on a boundary counts once
    return np.diff(np.searchsorted(np.sort(rising), bounds, side="left"))


def startup_t90(t, x, t_en, fraction=0.9, name="x", **settle):
    """Start-up time in s: from enable at ``t_en`` to the first time after which the envelope
    of x stays at or above ``fraction`` (default 0.9) of its final amplitude.

    The specification (section 'The brief'): "Start-up from enable to 90% of final amplitude:
    within 60 us"; the specification's locked limits, row startup: "from EN rising to the
    first time the envelope of Io1 stays above 90 % of its final amplitude".

    Steps: the whole settled periods at the end (:func:`settled_periods` on the record from
    t_en on, keyword arguments ``settle`` passed on) give the final mean m and period T. The
    record from t_en is cut into consecutive half-periods T/2; each gives one envelope point,
    the largest |x - m| in it, at the time of that sample; a first point is |x(t_en) - m| at
    t_en. The final amplitude A is the mean of the points inside the settled window. The
    envelope is linear between its points; t90 is where it last rises through fraction * A
    (0 if it never lies below). Errors: x never oscillates or never settles after t_en, or
    its envelope ends below fraction * A (never reaches 90 %).
    """
    t, x = _waveform(t, x, name)
    if not (t[0] <= t_en < t[-1]):
        raise MeasureError(f"{name}: enable time {t_en:.9g} s is outside the record "
                           f"({t[0]:.9g} s to {t[-1]:.9g} s)")
    ta, xa = _clip(t, x, t_en, t[-1], name)
    window = settled_periods(ta, xa, name=name, **settle)
    m = mean_over(ta, xa, window, name)
    half = 0.5 * window.period
    n_half = int((ta[-1] - t_en) / half)
    edges = t_en + half * np.arange(n_half + 1)
    which = np.searchsorted(edges, ta, side="right") - 1
    dev = np.abs(xa - m)
    env_t, env = [t_en], [dev[0]]
    for k in range(n_half):
        sel = np.nonzero(which == k)[0]
        if sel.size == 0:
            continue
        i = sel[np.argmax(dev[sel])]
        env_t.append(ta[i])
        env.append(dev[i])
    env_t = np.array(env_t)
    env = np.array(env)
    settled = (env_t >= window.t_start) & (env_t <= window.t_end)
    a_final = env[settled].mean()
    level = fraction * a_final
    if env[-1] < level:
        raise MeasureError(f"{name} never reaches {100 * fraction:.0f} % of its final "
                           f"amplitude")
    below = np.nonzero(env < level)[0]
    if below.size == 0:
        return 0.0
    j = below[-1]
    t90 = env_t[j] + (level - env[j]) * (env_t[j + 1] - env_t[j]) / (env[j + 1] - env[j])
    return float(t90 - t_en)


def spur_dbc(t, x, window, f, f_ripple=24e6, points_per_period=512, zero_pad=4,
             lobe_bins=4.0, noise_margin_db=10.0, floor_dbc=-90.0, name="x"):
    """Largest spur of x relative to its carrier, in dBc, and the line at f_ripple alone.

    The specification (section 'The check: rows and their figures', "Ripple"): "the spur is
    the largest line of Io1's and Io2's spectra other than the carrier and its harmonics,
    relative to that output's carrier"; the ripple is a 24 MHz square on VDD. Steps:

    1. x is resampled by linear interpolation on a uniform grid of exactly the window's whole
       periods of f (``points_per_period`` samples a period, default 512; N periods, the grid
       omits the end point), its mean removed, and weighted by a periodic 4-term
       Blackman-Harris window (main lobe +-4 bins, side lobes below -92 dB).
    2. Amplitudes are 2 |X| / sum(w), so a tone of peak amplitude A reads A at its frequency.
       The carrier is read at exactly f, the ripple line at exactly f_ripple (a DFT sum at that
       frequency, so it needs no bin); the rest of the spectrum comes from an FFT zero-padded
       ``zero_pad`` times.
    3. The main lobes of DC and of every harmonic n f up to the Nyquist frequency
       (+-``lobe_bins`` bins of f/N) belong to the carrier. Every local maximum outside them
       that stands ``noise_margin_db`` (default 10 dB) above the noise (the median of the
       spectrum outside those lobes) and above ``floor_dbc`` (default -90 dBc; the window's
       side lobes of the carrier reach -92 dBc and are not spurs) is a spur.
    4. Two further rules of this measurement: the line at f_ripple is always scored as a
       spur, even where it is the largest line near a harmonic; if f_ripple lies within a
       harmonic's main lobe, |f_ripple - n f| <= lobe_bins f / N, the line cannot be
       separated and the measurement fails ('ripple line overlaps harmonic n'), as it does
       when f_ripple is not below the Nyquist frequency less one lobe. (At f = 1.0004 MHz,
       24 MHz lies 0.0096 f below harmonic 24, so it needs N > 4 / 0.0096 = 417 periods; at
       exactly 1.000 MHz no N separates it.)

    Returns a :class:`SpurResult`.
    """
    t, x = _waveform(t, x, name)
    cycles = f * (window.t_end - window.t_start)
    n = int(round(cycles))
    if n < 1 or abs(cycles - n) > 0.01:
        raise MeasureError(f"{name}: the window spans {cycles:.4f} periods of {f:.6g} Hz, "
                           f"not a whole number")
    if n <= 2 * lobe_bins:
        raise MeasureError(f"{name}: {n} periods leave no room between the harmonics' main "
                           f"lobes (need more than {2 * lobe_bins:g})")
    length = n * points_per_period
    fs = points_per_period * f
    nyquist = 0.5 * fs
    lobe = lobe_bins * f / n
    if not 0 < f_ripple < nyquist - lobe:
        raise MeasureError(f"{name}: ripple frequency {f_ripple:.6g} Hz is not below the "
                           f"Nyquist frequency {nyquist:.6g} Hz of the resampled data")
    n_harm = int(nyquist // f)
    for h in range(1, n_harm + 1):
        if abs(f_ripple - h * f) <= lobe:
            raise MeasureError(f"{name}: ripple line overlaps harmonic {h}: "
                               f"{f_ripple / 1e6:.6g} MHz lies within the main lobe of "
                               f"{h} x {f / 1e6:.6g} MHz (+-{lobe / 1e3:.4g} kHz over "
                               f"{n} periods); it cannot be separated")
    tu = window.t_start + np.arange(length) / fs
    _clip(t, x, window.t_start, window.t_start + n / f, name)
    xu = np.interp(tu, t, x)
    xu = xu - xu.mean()
    k = np.arange(length)
    a0, a1, a2, a3 = 0.35875, 0.48829, 0.14128, 0.01168
    w = (a0 - a1 * np.cos(2 * np.pi * k / length) + a2 * np.cos(4 * np.pi * k / length)
         - a3 * np.cos(6 * np.pi * k / length))
    xw = xu * w
    gain = 2.0 / w.sum()

    def line(freq):
        return gain * abs(np.sum(xw * np.exp(-2j * np.pi * freq * k / fs)))

    carrier = line(f)
    if carrier <= 0:
        raise MeasureError(f"{name}: the carrier is zero")
    ripple = line(f_ripple)
    spectrum = gain * np.abs(np.fft.rfft(xw, n=length * zero_pad))
    freqs = np.arange(spectrum.size) * fs / (length * zero_pad)
    harm = np.round(freqs / f)
    outside = np.abs(freqs - harm * f) > lobe
    if not np.any(outside):
        raise MeasureError(f"{name}: no spectrum lies outside the harmonics' main lobes")
    noise = np.median(spectrum[outside])
    peak = np.zeros(spectrum.size, dtype=bool)
    peak[1:-1] = (spectrum[1:-1] > spectrum[:-2]) & (spectrum[1:-1] >= spectrum[2:])
    threshold = max(noise * 10 ** (noise_margin_db / 20), carrier * 10 ** (floor_dbc / 20))
    spurs = np.nonzero(peak & outside & (spectrum > threshold))[0]
    worst, f_worst = ripple, f_ripple
    if spurs.size:
        i = spurs[np.argmax(spectrum[spurs])]
        if spectrum[i] > worst:
            worst, f_worst = spectrum[i], freqs[i]

    def dbc(v):
        return 20 * math.log10(v / carrier) if v > 0 else -math.inf

    return SpurResult(spur_dbc=dbc(worst), f_spur=float(f_worst), ripple_line_dbc=dbc(ripple),
                      carrier=float(carrier))


# ---------------------------------------------------------------------------------------------
# Command line.

def _transient(path):
    plot = read_raw(path)
    if plot.is_complex:
        raise MeasureError(f"{path}: plot '{plot.plotname}' is complex; a transient is needed")
    return plot, plot.vector("time")


def _osc(args):
    plot, t = _transient(args.raw)
    io1 = plot.vector(args.io1)
    io2 = plot.vector(args.io2)
    supplies = args.supply or ["i(vdd)", "i(vddd)"]
    currents = [plot.vector(s) for s in supplies]
    window = settled_periods(t, io1, name=args.io1)
    settled_periods(t, io2, name=args.io2)
    f = window.f
    c1 = fourier(t, io1, window, f, name=args.io1)
    c2 = fourier(t, io2, window, f, name=args.io2)
    # ngspice reports a source's current as negative when the source delivers power
    idd = -sum(mean_over(t, i, window, s) for s, i in zip(supplies, currents))
    figures = [("f_mhz", f / 1e6),
               ("phase_deg", phase_deg(t, io1, io2, window)),
               ("thd_io1_pct", thd_pct(c1)),
               ("amp_io1_ua", amplitude(c1) * 1e6),
               ("amp_io2_ua", amplitude(c2) * 1e6),
               ("idd_ua", idd * 1e6)]
    if args.sq:
        # SQ's rising edges over the settled periods of Io1 (the trim search counts them)
        high = mean_over(t, plot.vector(args.vddd), window, args.vddd)
        n = edges_per_period(t, plot.vector(args.sq), high, window.t_start, window.t_end,
                             window.period, name=args.sq)
        figures.append(("sq_edges_per_period", float(n.sum()) / n.size))
    if args.z1:
        # Z1's DC level against VREF1 and its swing, over the same periods
        vz1 = plot.vector(args.z1) - plot.vector(args.vref1)
        cz = fourier(t, vz1, window, f, harmonics=2, name=args.z1)
        figures += [("z1_dc_mv", float(cz[0].real) * 1e3), ("z1_amp_mv", amplitude(cz) * 1e3)]
    return figures


def _squarer(args):
    """lq_squarer's block run (benches/squarer.sp): a sine about VREF1 whose amplitude and mean
    step through the bench's segments (times in us, given on the command line)."""
    plot, t = _transient(args.raw)
    sq = plot.vector("v(sq)")
    vin = plot.vector("v(inp)")
    high = float(np.median(plot.vector("v(vddd)")))
    period = 1.0 / (args.f_mhz * 1e6)
    us = 1e-6
    rising, falling = logic_edges(t, sq, high, "v(sq)")
    f0, f1 = args.flat[0] * us, args.flat[1] * us
    flat = int(np.sum((rising >= f0) & (rising < f1)) + np.sum((falling >= f0) & (falling < f1)))
    # the amplitude ramp: a rises by ramp_top over the ramp's whole periods, from 0
    r0, r1 = args.ramp[0] * us, args.ramp[1] * us
    n_ramp = edges_per_period(t, sq, high, r0, r1, period, name="v(sq)")
    bad = np.nonzero(n_ramp != 1)[0]
    if bad.size and bad[-1] == n_ramp.size - 1:
        raise MeasureError(f"v(sq) does not toggle once a period by the end of the amplitude "
                           f"ramp ({args.ramp_top:g} mV peak)")
    first = int(bad[-1]) + 1 if bad.size else 0
    thr_mv = args.ramp_top * first / n_ramp.size
    counts = []
    for seg in (args.smallest, args.above, args.below):
        n = edges_per_period(t, sq, high, seg[0] * us, seg[1] * us, period, name="v(sq)")
        counts.append(float(n.sum()) / n.size)
    # the load lq_squarer puts on Z1: its input admittance at the fundamental, smallest swing
    w = Window(t_start=args.smallest[0] * us, t_end=args.smallest[1] * us,
               n_periods=int(round((args.smallest[1] - args.smallest[0]) * us / period)))
    cv = fourier(t, vin, w, 1.0 / period, harmonics=1, name="v(inp)")
    ci = fourier(t, plot.vector("i(vin)"), w, 1.0 / period, harmonics=1, name="i(vin)")
    y = ci[1] / cv[1]
    worst = max(counts, key=lambda c: abs(c - 1.0))
    return [("thr_mv", thr_mv), ("flat_edges", float(flat)),
            ("edges_smallest", counts[0]), ("edges_above", counts[1]), ("edges_below", counts[2]),
            ("edges_per_period", worst),
            ("g_in_us", float(y.real) * 1e6), ("c_in_ff", float(y.imag) * period / (2 * np.pi) * 1e15)]


def _startup(args):
    plot, t = _transient(args.raw)
    io1 = plot.vector(args.io1)
    return [("t90_us", startup_t90(t, io1, args.t_en * 1e-6, name=args.io1) * 1e6)]


def _ripple(args):
    plot, t = _transient(args.raw)
    io1 = plot.vector(args.io1)
    io2 = plot.vector(args.io2)
    window = settled_periods(t, io1, name=args.io1)
    settled_periods(t, io2, name=args.io2)
    f = window.f
    f_ripple = args.f_ripple_mhz * 1e6
    s1 = spur_dbc(t, io1, window, f, f_ripple, name=args.io1)
    s2 = spur_dbc(t, io2, window, f, f_ripple, name=args.io2)
    return [("spur_dbc", max(s1.spur_dbc, s2.spur_dbc)),
            ("spur_io1_dbc", s1.spur_dbc),
            ("spur_io2_dbc", s2.spur_dbc),
            ("ripple_line_dbc", max(s1.ripple_line_dbc, s2.ripple_line_dbc)),
            ("f_mhz", f / 1e6)]


def _freq(args):
    plot, t = _transient(args.raw)
    return [("f_mhz", settled_periods(t, plot.vector(args.io1), name=args.io1).f / 1e6)]


def _pushing(args):
    """Pushing (the specification's row 'pushing'): |f(vhi) - f(vlo)| / f(vnom) / (vhi - vlo),
    in %/V, from three transients of the same circuit at the three supplies."""
    if not args.vhi > args.vlo:
        raise MeasureError(f"--vhi ({args.vhi}) must be above --vlo ({args.vlo})")
    f = {}
    for key, path in (("lo", args.raw), ("nom", args.raw_nom), ("hi", args.raw_hi)):
        plot, t = _transient(path)
        f[key] = settled_periods(t, plot.vector(args.io1), name=f"{args.io1} in {path}").f
    pushing = 100.0 * abs(f["hi"] - f["lo"]) / f["nom"] / (args.vhi - args.vlo)
    return [("f_lo_mhz", f["lo"] / 1e6), ("f_nom_mhz", f["nom"] / 1e6),
            ("f_hi_mhz", f["hi"] / 1e6), ("pushing_pct_per_v", pushing)]


def main(argv=None):
    """``python3 -m lavender_quad.measure MODE RAW [options]``.

    Modes: ``osc`` (f_mhz, phase_deg, thd_io1_pct, amp_io1_ua, amp_io2_ua, idd_ua),
    ``startup --t-en US`` (t90_us), ``ripple`` (spur_dbc, spur_io1_dbc, spur_io2_dbc,
    ripple_line_dbc, f_mhz), ``freq`` (f_mhz), ``pushing RAW_LO RAW_NOM RAW_HI --vlo V
    --vhi V`` (f_lo_mhz, f_nom_mhz, f_hi_mhz, pushing_pct_per_v). Prints ``name = value`` lines on stdout and
    nothing else; on an error prints one line on stderr and returns 1; bad usage returns 2.
    """
    parser = argparse.ArgumentParser(
        prog="python3 -m lavender_quad.measure",
        description="Figures of lavender-quad from an ngspice raw file.")
    modes = parser.add_subparsers(dest="mode", required=True, metavar="MODE")

    def mode(name, helptext, func, io2=False):
        p = modes.add_parser(name, help=helptext.replace("%", "%%"), description=helptext)
        p.add_argument("raw", metavar="RAW", help="ngspice raw file (binary or ASCII)")
        p.add_argument("--io1", default="i(vio1)", help="Io1 vector (default i(vio1))")
        if io2:
            p.add_argument("--io2", default="i(vio2)", help="Io2 vector (default i(vio2))")
        p.set_defaults(func=func)
        return p

    p = mode("osc", "frequency, phase, THD, amplitudes and supply current", _osc, io2=True)
    p.add_argument("--supply", action="append", metavar="NAME",
                   help="supply source current vector, repeatable "
                        "(default i(vdd) and i(vddd))")
    p.add_argument("--sq", metavar="NAME", help="SQ's vector (with --vddd): adds sq_edges_per_period")
    p.add_argument("--vddd", default="v(vddd)", metavar="NAME", help="VDDD's vector (default v(vddd))")
    p.add_argument("--z1", metavar="NAME", help="Z1's vector (with --vref1): adds z1_dc_mv, z1_amp_mv")
    p.add_argument("--vref1", default="v(xdut.vref1)", metavar="NAME",
                   help="VREF1's vector (default v(xdut.vref1))")
    p = modes.add_parser("squarer", help="lq_squarer's block run (benches/squarer.sp)",
                         description="thresholds, edges per period and input admittance of "
                                     "lq_squarer's block run")
    p.add_argument("raw", metavar="RAW", help="ngspice raw file of benches/squarer.sp")
    p.add_argument("--f-mhz", type=float, default=1.0, metavar="MHZ", help="sine frequency (default 1)")
    p.add_argument("--flat", type=float, nargs=2, default=[3, 10], metavar=("US0", "US1"))
    p.add_argument("--ramp", type=float, nargs=2, default=[10, 40], metavar=("US0", "US1"))
    p.add_argument("--ramp-top", type=float, default=30, metavar="MV")
    p.add_argument("--smallest", type=float, nargs=2, default=[40, 45], metavar=("US0", "US1"))
    p.add_argument("--above", type=float, nargs=2, default=[50, 55], metavar=("US0", "US1"))
    p.add_argument("--below", type=float, nargs=2, default=[60, 65], metavar=("US0", "US1"))
    p.set_defaults(func=_squarer)
    p = mode("startup", "start-up time to 90 % of the final amplitude", _startup)
    p.add_argument("--t-en", type=float, required=True, metavar="US",
                   help="enable time in us")
    p = mode("ripple", "largest spur with supply ripple", _ripple, io2=True)
    p.add_argument("--f-ripple-mhz", type=float, default=24.0, metavar="MHZ",
                   help="ripple frequency in MHz (default 24)")
    mode("freq", "frequency only", _freq)
    p = mode("pushing", "frequency pushing from runs at three supplies (RAW is the lowest)",
             _pushing)
    p.add_argument("raw_nom", metavar="RAW_NOM", help="raw file at the nominal supply")
    p.add_argument("raw_hi", metavar="RAW_HI", help="raw file at the highest supply")
    p.add_argument("--vlo", type=float, required=True, metavar="V", help="lowest supply, V")
    p.add_argument("--vhi", type=float, required=True, metavar="V", help="highest supply, V")

    args = parser.parse_args(argv)
    try:
        figures = args.func(args)
    except (MeasureError, RawFileError) as e:
        message = " ".join(str(e).split())
        print(f"lavender_quad.measure {args.mode}: error: {message}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"lavender_quad.measure {args.mode}: error: {name} is {value}",
                  file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
