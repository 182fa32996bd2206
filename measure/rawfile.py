# ==============================================================================
# rawfile.py           Checked reading of ngspice raw files
# ==============================================================================
"""Reads binary and ascii ngspice raw files through spicelib, one plot per call."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
import spicelib

from .common import MeasureError


@dataclass(frozen=True)
class RawPlot:
    """One plot of a raw file: its axis and traces keyed by lower-case name.

    AC traces are complex, every other kind is real. The axis is real (the
    frequency of an AC plot is stored complex by ngspice, with a junk imaginary
    part, so only its real part is kept).
    """

    path: str
    name: str
    axis_name: str
    axis: np.ndarray
    traces: dict
    is_complex: bool

    def __getitem__(self, name):
        return self.trace(name)

    def __contains__(self, name):
        return name.lower() in self.traces

    def trace(self, name):
        """The trace of that name (case-insensitive), or MeasureError."""
        key = name.lower()
        if key == self.axis_name:
            return self.axis
        if key not in self.traces:
            raise MeasureError("%s, plot '%s': no trace '%s' (traces: %s)"
                               % (self.path, self.name, name, ", ".join(sorted(self.traces))))
        return self.traces[key]


def _load(path):
    """spicelib plots of a raw file, every trace read once to expose truncation."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError("raw file %s does not exist" % path)
    data = path.read_bytes()
    if not data:
        raise MeasureError("raw file %s is empty" % path)

    try:
        raw = spicelib.RawRead(str(path), dialect="ngspice", verbose=False)
        plots = list(raw.plots)
        for plot_data in plots:
            for index in range(len(plot_data.get_trace_names())):
                plot_data.get_trace(index).get_wave()
    except Exception as error:
        raise MeasureError("raw file %s cannot be read: %s: %s"
                           % (path, type(error).__name__, error)) from None

    # checks spicelib leaves out
    if not plots:
        raise MeasureError("raw file %s holds no plot" % path)
    headers = max(data.count(b"Title:"), data.count(b"Plotname:"))
    if headers > len(plots):
        raise MeasureError("raw file %s is truncated: %d plot headers, %d plots read"
                           % (path, headers, len(plots)))
    binary = data.rfind(b"Binary:\n")
    if binary > data.rfind(b"Values:"):
        last = plots[-1]
        width = 16 if "complex" in str(last.get_raw_property("Flags")).lower() else 8
        end = binary + len(b"Binary:\n") + last.get_len() * len(last.get_trace_names()) * width
        if len(data) != end:
            raise MeasureError("raw file %s holds %d bytes, its headers promise %d"
                               % (path, len(data), end))
    elif not data.endswith(b"\n"):
        raise MeasureError("raw file %s is truncated: the ascii data does not end a line" % path)
    return plots


def _select(plots, plot, path):
    names = [candidate.get_plot_name() for candidate in plots]
    if plot is None:
        if len(plots) > 1:
            raise MeasureError("%s holds %d plots (%s): choose one"
                               % (path, len(plots), ", ".join(names)))
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise MeasureError("%s has no plot %d (plots: %s)" % (path, plot, ", ".join(names)))
        return plots[plot]
    matches = [candidate for candidate, name in zip(plots, names)
               if name.lower().startswith(str(plot).lower())]
    if len(matches) != 1:
        raise MeasureError("%s: plot '%s' matches %d of %s"
                           % (path, plot, len(matches), ", ".join(names)))
    return matches[0]


def _extract(plot_data, path, names):
    plot_name = plot_data.get_plot_name()
    trace_names = [trace.lower() for trace in plot_data.get_trace_names()]
    operating_point = plot_name.lower().startswith("operating point")
    if not trace_names or not (plot_data.has_axis or operating_point):
        raise MeasureError("%s, plot '%s' has no axis" % (path, plot_name))
    points = plot_data.get_len()
    is_complex = "complex" in str(plot_data.get_raw_property("Flags")).lower()

    # axis; an operating point is one point with none, given the axis [0]
    if operating_point and not plot_data.has_axis:
        axis_name = "point"
        axis = np.zeros(1)
        trace_names = ["point"] + trace_names
        offset = -1
    else:
        axis_name = trace_names[0]
        axis = np.real(np.asarray(plot_data.get_trace(0).get_wave())).astype(float)
        offset = 0
    if axis.size == 0 or axis.size != points:
        raise MeasureError("%s, plot '%s': %d axis points, header says %d"
                           % (path, plot_name, axis.size, points))
    if not np.all(np.isfinite(axis)):
        raise MeasureError("%s, plot '%s': axis '%s' is not finite" % (path, plot_name, axis_name))

    # traces
    wanted = trace_names[1:] if names is None else [name.lower() for name in names]
    traces = {}
    for name in wanted:
        if name == axis_name:
            continue
        if name not in trace_names:
            raise MeasureError("%s, plot '%s': no trace '%s' (traces: %s)"
                               % (path, plot_name, name, ", ".join(trace_names)))
        wave = np.asarray(plot_data.get_trace(trace_names.index(name) + offset).get_wave())
        wave = wave.astype(complex) if is_complex else np.real(wave).astype(float)
        if wave.size != points:
            raise MeasureError("%s, plot '%s': trace '%s' has %d points, header says %d"
                               % (path, plot_name, name, wave.size, points))
        if not np.all(np.isfinite(wave)):
            raise MeasureError("%s, plot '%s': trace '%s' holds NaN or infinite values"
                               % (path, plot_name, name))
        traces[name] = wave
    return RawPlot(str(path), plot_name, axis_name, axis, traces, is_complex)


def read_raw(path, names=None, plot=None):
    """Read one plot of an ngspice raw file (binary or ascii) into a RawPlot.

    names lists the traces to load (all traces when None); each must exist and
    be finite. plot picks the plot when the file holds several: an index or the
    start of the plot name ("ac", "transient"). With plot=None the file must
    hold exactly one plot. Every failure (missing, empty, garbled or truncated
    file, missing plot or trace, NaN) raises MeasureError.
    """
    plots = _load(path)
    return _extract(_select(plots, plot, path), path, names)


def read_raw_plots(path, names=None):
    """Every plot of an ngspice raw file, as a list of RawPlot in file order."""
    plots = _load(path)
    return [_extract(plot_data, path, names) for plot_data in plots]


def read_last_point(path):
    """{trace: value} at the last point of a one-plot, real, binary raw file.

    spicelib reads each trace separately, which takes 40 s for the 5000 traces
    of a settled state with the extracted core; this reads the block at once,
    with the same checks on the header and on the size of the data.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError("raw file %s does not exist" % path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError("raw file %s is not binary" % path)
    header = data[:marker].decode("latin-1").splitlines()
    if data.count(b"Plotname:") != 1:
        raise MeasureError("raw file %s does not hold exactly one plot" % path)
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError("raw file %s: unreadable variable line '%s'" % (path, line))
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        else:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError("raw file %s: no variable or point count" % path) from None
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError("raw file %s holds complex data" % path)
    if len(names) != count or points < 1:
        raise MeasureError("raw file %s: %d variables listed, %d promised, %d points"
                           % (path, len(names), count, points))
    block = data[marker + len(b"Binary:\n"):]
    if len(block) != 8 * count * points:
        raise MeasureError("raw file %s holds %d data bytes, its header promises %d"
                           % (path, len(block), 8 * count * points))
    values = np.frombuffer(block, dtype="<f8").reshape(points, count)[-1]
    return dict(zip(names, values.tolist()))
