"""A strict reader of ngspice raw files.

The benches of lavender-quad write their waveforms with ngspice's ``write FILE vec ...``
command, and the measurement of the specification (the specification, section 'The brief':
"measurement is product code") reads them here. A raw file holds one or more plots; each plot
is a text header followed by its data, either binary (ngspice's default: little-endian
IEEE doubles, one row per point) or ASCII (``set filetype=ascii``: one numbered line per point,
then one line per further vector). Real plots (transient) give float arrays; complex plots
(AC) give complex arrays, except the scale ``frequency``, whose imaginary part must be zero and
which is returned as a float array.

Nothing here guesses. A missing file, a malformed header, fewer data than the header's
``No. Points`` promises (a truncated file), trailing bytes that are not another plot, a time
vector that does not strictly increase, a NaN or an infinity, and a vector that is not in the
plot each raise :class:`RawFileError` with a message that says which.
"""

import os
import re

import numpy as np

__all__ = ["RawFileError", "RawPlot", "read_raw", "read_raw_plots", "canonical_name"]

# Header keys that ngspice writes before "Variables:"; any other line there is malformed.
_HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points",
                "Dimensions", "Command", "Option", "Offset")


class RawFileError(Exception):
    """A raw file that cannot be read completely and exactly (the message says why)."""


def canonical_name(name):
    """Returns the spelling-independent key of a vector name.

    ngspice names a voltage source's current ``i(vdd)`` (ngspice 45) or ``vdd#branch``
    (older versions, and the name used inside a .control section); a node voltage is
    ``v(io1)`` or the bare node name ``io1``. Both spellings of each map to one key, and case
    is ignored: ``canonical_name('VDD#branch') == canonical_name('i(vdd)') == ('i', 'vdd')``.
    """
    n = name.strip().lower()
    m = re.fullmatch(r"i\((.+)\)", n)
    if m:
        return ("i", m.group(1).strip())
    if n.endswith("#branch"):
        return ("i", n[: -len("#branch")].strip())
    m = re.fullmatch(r"v\((.+)\)", n)
    if m:
        return ("v", m.group(1).strip())
    return ("v", n)


class RawPlot:
    """One plot of a raw file: its header fields and its vectors by name.

    Attributes: ``title``, ``date``, ``plotname``, ``flags`` (list of words, the first
    ``real`` or ``complex``), ``variables`` (list of (name, type) in file order, the first
    being the scale), ``vectors`` (dict name -> numpy array, names exactly as written).
    ``plot[name]`` and ``plot.vector(name)`` look a vector up by any spelling that
    :func:`canonical_name` maps to the same key (``i(x)`` or ``x#branch``, ``v(x)`` or ``x``,
    any case), an exact name first.
    """

    def __init__(self, path, header, variables, vectors):
        self.path = path
        self.title = header.get("Title", "")
        self.date = header.get("Date", "")
        self.plotname = header["Plotname"]
        self.flags = header["Flags"].split()
        self.variables = variables
        self.vectors = vectors

    @property
    def names(self):
        """The vector names in file order."""
        return [name for name, _ in self.variables]

    @property
    def scale(self):
        """The scale vector (``time`` for a transient, ``frequency`` for an AC analysis)."""
        return self.vectors[self.variables[0][0]]

    @property
    def is_complex(self):
        return self.flags[0] == "complex"

    def vector(self, name):
        """Returns the vector called ``name`` (see the class docstring for the spellings)."""
        if name in self.vectors:
            return self.vectors[name]
        key = canonical_name(name)
        found = [n for n in self.names if canonical_name(n) == key]
        if len(found) == 1:
            return self.vectors[found[0]]
        if len(found) > 1:
            raise RawFileError(f"{self.path}: vector name '{name}' is ambiguous in plot "
                               f"'{self.plotname}': it matches {', '.join(found)}")
        raise RawFileError(f"{self.path}: no vector '{name}' in plot '{self.plotname}' "
                           f"(it has: {', '.join(self.names)})")

    __getitem__ = vector

    def __contains__(self, name):
        try:
            self.vector(name)
        except RawFileError:
            return False
        return True


def read_raw(path, plotname=None):
    """Reads a raw file and returns its one plot.

    A file with several plots needs ``plotname`` (matched case-insensitively against each
    plot's ``Plotname``, e.g. 'Transient Analysis'); exactly one plot must match.
    """
    plots = read_raw_plots(path)
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: holds {len(plots)} plots "
                               f"({', '.join(p.plotname for p in plots)}); name the one to read")
        return plots[0]
    match = [p for p in plots if p.plotname.strip().lower() == plotname.strip().lower()]
    if len(match) != 1:
        raise RawFileError(f"{path}: {len(match)} plots named '{plotname}' "
                           f"(plots: {', '.join(p.plotname for p in plots)})")
    return match[0]


def read_raw_plots(path):
    """Reads every plot of a raw file, in file order, and checks each completely."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: raw file not found")
    with open(path, "rb") as fh:
        data = fh.read()
    if not data:
        raise RawFileError(f"{path}: raw file is empty")
    plots = []
    pos = 0
    while True:
        plot, pos = _read_plot(path, data, pos)
        plots.append(plot)
        rest = data[pos:]
        if not rest.strip(b" \t\r\n"):
            break
        if not rest.lstrip(b"\r\n").startswith(b"Title:"):
            raise RawFileError(f"{path}: {len(rest)} bytes after plot "
                               f"'{plot.plotname}' are not another plot (more data than "
                               f"the header's No. Points?)")
        pos += len(rest) - len(rest.lstrip(b"\r\n"))
    return plots


def _read_line(path, data, pos):
    end = data.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a 'Binary:' or 'Values:' line "
                           f"(truncated or not a raw file)")
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(path, data, pos):
    """Reads one plot starting at byte ``pos``; returns (plot, position after it)."""
    header = {}
    line, pos = _read_line(path, data, pos)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: not an ngspice raw file (first line '{line[:60]}' is "
                           f"not 'Title: ...')")
    while True:
        key, sep, value = line.partition(":")
        if line == "Variables:":
            break
        if not sep or key not in _HEADER_KEYS:
            raise RawFileError(f"{path}: malformed header line '{line[:80]}'")
        header[key] = value.strip()
        line, pos = _read_line(path, data, pos)
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}:' line")
    nvars = _header_int(path, header, "No. Variables")
    npoints = _header_int(path, header, "No. Points")
    if nvars < 1:
        raise RawFileError(f"{path}: header says No. Variables: {nvars}")
    if npoints < 1:
        raise RawFileError(f"{path}: header says No. Points: {npoints}; there is no data")
    flags = header["Flags"].split()
    if not flags or flags[0] not in ("real", "complex"):
        raise RawFileError(f"{path}: Flags '{header['Flags']}' are neither real nor complex")
    if "unpadded" in flags:
        raise RawFileError(f"{path}: unpadded raw files (vectors of unequal length) are "
                           f"not supported")
    is_complex = flags[0] == "complex"

    variables = []
    for i in range(nvars):
        line, pos = _read_line(path, data, pos)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(i):
            raise RawFileError(f"{path}: malformed variable line {i}: '{line[:80]}'")
        variables.append((fields[1], fields[2]))
    names = [n for n, _ in variables]
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a vector name appears twice in plot "
                           f"'{header['Plotname']}'")

    line, pos = _read_line(path, data, pos)
    if line == "Binary:":
        values, pos = _binary_values(path, data, pos, nvars, npoints, is_complex)
    elif line == "Values:":
        values, pos = _ascii_values(path, data, pos, nvars, npoints, is_complex)
    else:
        raise RawFileError(f"{path}: after {nvars} variables expected 'Binary:' or "
                           f"'Values:', found '{line[:80]}'")

    vectors = {}
    for j, (name, vtype) in enumerate(variables):
        v = values[:, j]
        bad = ~np.isfinite(v)
        if bad.any():
            k = int(np.argmax(bad))
            raise RawFileError(f"{path}: vector '{name}' is not finite at point {k} "
                               f"({v[k]})")
        if is_complex and j == 0 and vtype == "frequency":
            if np.any(v.imag != 0):
                raise RawFileError(f"{path}: scale '{name}' has a non-zero imaginary part")
            v = v.real.copy()
        vectors[name] = v
    scale_name, scale_type = variables[0]
    if scale_type == "time":
        t = vectors[scale_name]
        steps = np.diff(t)
        if np.any(steps <= 0):
            k = int(np.argmax(steps <= 0))
            raise RawFileError(f"{path}: time does not increase strictly at point {k + 1} "
                               f"({t[k]!r} then {t[k + 1]!r})")
    return RawPlot(path, header, variables, vectors), pos


def _header_int(path, header, key):
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}: {header[key]}' is not an integer") from None


def _binary_values(path, data, pos, nvars, npoints, is_complex):
    width = 2 if is_complex else 1
    nbytes = 8 * width * nvars * npoints
    have = len(data) - pos
    if have < nbytes:
        got = have // (8 * width * nvars)
        raise RawFileError(f"{path}: truncated: the header promises {npoints} points "
                           f"({nbytes} bytes) but the file holds {have} bytes "
                           f"({got} whole points)")
    raw = np.frombuffer(data, dtype="<f8", count=width * nvars * npoints, offset=pos)
    raw = raw.reshape(npoints, nvars * width)
    if is_complex:
        values = raw[:, 0::2] + 1j * raw[:, 1::2]
    else:
        values = raw.copy()
    return values, pos + nbytes


def _ascii_values(path, data, pos, nvars, npoints, is_complex):
    dtype = complex if is_complex else float
    values = np.empty((npoints, nvars), dtype=dtype)
    for p in range(npoints):
        for j in range(nvars):
            # skip the blank line that separates points
            while True:
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawFileError(f"{path}: truncated: ASCII data ends inside point "
                                       f"{p} of the {npoints} the header promises")
                line = data[pos:end].decode("latin-1").strip()
                pos = end + 1
                if line:
                    break
            fields = line.split()
            if j == 0:
                if len(fields) != 2 or fields[0] != str(p):
                    raise RawFileError(f"{path}: malformed ASCII data line for point {p}: "
                                       f"'{line[:80]}'")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: malformed ASCII data line at point {p}, "
                                       f"vector {j}: '{line[:80]}'")
                text = fields[0]
            values[p, j] = _parse_value(path, text, is_complex, p, j)
    # ngspice ends every point, the last one included, with a blank line
    end = data.find(b"\n", pos)
    if end < 0 or data[pos:end].strip():
        raise RawFileError(f"{path}: truncated: ASCII data has no blank line after its last "
                           f"point ({npoints} promised)")
    return values, end + 1


def _parse_value(path, text, is_complex, p, j):
    try:
        if is_complex:
            re_text, sep, im_text = text.partition(",")
            if not sep:
                raise ValueError(text)
            return complex(float(re_text), float(im_text))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: cannot read '{text}' as a "
                           f"{'complex' if is_complex else 'real'} number at point {p}, "
                           f"vector {j}") from None
