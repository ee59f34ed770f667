"""Pump figures from the tables written by the whole-circuit benches."""

import argparse
import itertools
import math
import os
import sys
from pathlib import Path

# OpenBLAS starts one busy thread per core when numpy is imported, which costs
# more than the whole measurement. Only takes effect if numpy is not loaded yet.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

PERIOD = 200e-9
WINDOW = 0.4e-6
BOUND = 2e-3
BAND = 0.1

SWITCHES = range(1, 10)
TERMINALS = ("d", "g", "s", "w")
SWITCH_COLUMNS = tuple(f"s{k}_{terminal}" for k in SWITCHES for terminal in TERMINALS)

PUMP_COLUMNS = (
    "time", "vgh", "vgl", "vin", "vdd", "i_vin", "i_vdd",
    "i_gh", "i_gl", "i_core_gh", "i_core_gl", "stress_run",
) + SWITCH_COLUMNS
RISE_COLUMNS = ("time", "vgh", "vgl", "en") + SWITCH_COLUMNS

PUMP_FIGURES = (
    "vgh", "vgl", "ripple_gh_mv", "ripple_gl_mv", "stress_v", "input_power_mw",
    "efficiency_pct", "core_gh_ua", "core_gl_ua", "drift_gh_mv", "drift_gl_mv",
    "stress_all_v",
)
RISE_FIGURES = ("rise_gh_us", "rise_gl_us", "vgh", "vgl", "start_stress_v")

# transistors of the core in ngspice's expanded listing
CORE_PREFIX = "x1.xcore."
MOS_MODELS = ("sg13g2_lv_nmos", "sg13g2_lv_pmos", "sg13g2_hv_nmos", "sg13g2_hv_pmos")


class MeasureError(ValueError):
    pass


class Figures(dict):
    """Figure name to value, with free-text notes apart."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.notes = []


def read_table(path):
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(lines, 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty table")

    header_line, names = lines[0]
    if len(set(names)) != len(names):
        duplicates = sorted({name for name in names if names.count(name) > 1})
        raise MeasureError(f"{path}:{header_line}: repeated column {', '.join(duplicates)}")
    if not lines[1:]:
        raise MeasureError(f"{path}: header but no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} values for {len(names)} columns"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}:{number}: not a number: {bad!r}") from None
        rows.append(values)

    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_raw(path):
    """Real vectors of an ngspice binary rawfile, by lower-case name."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            listing = False
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if len(names) != count or count == 0:
        raise MeasureError(f"{path}: {len(names)} variables listed for {count}")

    body = content[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {points} points")
    data = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_devices(path, prefix=CORE_PREFIX):
    """MOS instances under prefix in an ngspice expanded listing, with their four nodes."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    devices = {}
    for line in lines:
        fields = line.split()
        # listing lines start with the source line number and a colon
        if len(fields) >= 8 and fields[1] == ":":
            fields = fields[2:]
        if len(fields) < 6 or not fields[0].lower().startswith("n"):
            continue
        name = fields[0].lower()
        # ngspice names an expanded instance by its letter, a dot and its path
        if not name[1:].lstrip(".").startswith(prefix):
            continue
        # the model card is named after its instance, such as x1.xs:sg13g2_hv_pmos_psp
        if not fields[5].lower().split(":")[-1].startswith(MOS_MODELS):
            continue
        devices[name] = tuple(node.lower() for node in fields[1:5])
    if not devices:
        raise MeasureError(f"{path}: no transistor under {prefix}")
    return devices


def device_stress(devices, vectors):
    """Largest voltage between two terminals of any listed transistor."""
    if "time" not in vectors:
        raise MeasureError("node file has no time vector")
    points = len(vectors["time"])

    def voltage(node):
        if node in ("0", "gnd"):
            return np.zeros(points)
        for name in (f"v({node})", node):
            if name in vectors:
                return vectors[name]
        raise MeasureError(f"node {node} is not in the node file")

    worst = (-1.0, None, None, None)
    for name, nodes in sorted(devices.items()):
        values = [voltage(node) for node in nodes]
        for (first, a), (second, b) in itertools.combinations(zip("dgsb", values), 2):
            difference = np.abs(a - b)
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), name, first + second,
                         float(vectors["time"][index]))
    return worst


def _check(table, columns):
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"missing column {', '.join(missing)}")

    signals = {}
    for name in columns:
        try:
            values = np.asarray(table[name], dtype=float)
        except (TypeError, ValueError):
            raise MeasureError(f"column {name} is not numeric") from None
        if values.ndim != 1:
            raise MeasureError(f"column {name} is not one-dimensional")
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"column {name} row {bad[0] + 1} is {values[bad[0]]}")
        signals[name] = values

    lengths = {len(values) for values in signals.values()}
    if len(lengths) != 1:
        raise MeasureError("columns differ in length")
    if lengths.pop() < 2:
        raise MeasureError("table needs at least two rows")

    steps = np.diff(signals["time"])
    if np.any(steps <= 0):
        row = np.flatnonzero(steps <= 0)[0] + 2
        raise MeasureError(f"time is not strictly increasing at row {row}")
    return signals


def _windows(time, period, window):
    """The last window and the one before it, in whole periods."""
    if not period > 0 or not window > 0:
        raise MeasureError("period and window must be positive")
    periods = math.floor(window / period * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"window {window:g} s is shorter than one period {period:g} s")
    length = periods * period
    stop = time[-1]
    if stop - time[0] < 2 * length:
        raise MeasureError(
            f"run lasts {stop - time[0]:g} s, needs two windows of {length:g} s"
        )
    return (stop - 2 * length, stop - length, stop), periods


def _window(time, values, start, stop):
    """Samples inside [start, stop], with points interpolated at both ends."""
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    times = np.concatenate(([start], time[first:last], [stop]))
    inside = np.concatenate(([np.interp(start, time, values)], values[first:last],
                             [np.interp(stop, time, values)]))
    return times, inside


def _mean(time, values, start, stop):
    times, inside = _window(time, values, start, stop)
    area = np.sum(0.5 * (inside[1:] + inside[:-1]) * np.diff(times))
    return float(area / (stop - start))


def _settled(time, values, edges, bound, name):
    """Mean of the last window, refused while it still moves from the one before."""
    earlier = _mean(time, values, edges[0], edges[1])
    last = _mean(time, values, edges[1], edges[2])
    drift = last - earlier
    if abs(drift) > bound:
        raise MeasureError(
            f"{name} has not settled: the last two windows differ by {1e3 * drift:.2f} mV "
            f"(bound {1e3 * bound:.2f} mV)"
        )
    return last, drift


def _switch_stress(time, signals, start=None):
    worst = (-1.0, None, None, None)
    inside = slice(None) if start is None else time >= start
    for k in SWITCHES:
        for pair in itertools.combinations(TERMINALS, 2):
            difference = np.abs(signals[f"s{k}_{pair[0]}"] - signals[f"s{k}_{pair[1]}"])[inside]
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), k, pair, float(time[inside][index]))
    return worst


def measure_pump(table, period=PERIOD, window=WINDOW, bound=BOUND, nodes=None, devices=None):
    """Figures of a run that starts near its settled state."""
    signals = _check(table, PUMP_COLUMNS)
    time = signals["time"]
    edges, periods = _windows(time, period, window)
    start, stop = edges[1], edges[2]

    figures = Figures()
    for rail in ("vgh", "vgl"):
        figures[rail], drift = _settled(time, signals[rail], edges, bound, rail)
        figures[f"drift_{rail[1:]}_mv"] = 1e3 * drift

    for rail in ("vgh", "vgl"):
        _, inside = _window(time, signals[rail], start, stop)
        figures[f"ripple_{rail[1:]}_mv"] = 1e3 * (inside.max() - inside.min())
    worse = "vgh" if figures["ripple_gh_mv"] >= figures["ripple_gl_mv"] else "vgl"
    figures.notes.append(f"larger ripple on {worse}")

    # both windows, so the start from estimated initial conditions is left out
    stress, switch, pair, when = _switch_stress(time, signals, start=edges[0])
    figures["stress_v"] = stress
    figures.notes.append(f"stress_v from s{switch} {pair[0]}-{pair[1]} at {1e6 * when:.4f} us")

    power_in = _mean(time, signals["vin"] * signals["i_vin"]
                     + signals["vdd"] * signals["i_vdd"], start, stop)
    if not power_in > 0:
        raise MeasureError(f"input power over the settled window is {power_in:g} W, not positive")
    power_out = (_mean(time, signals["vgh"] * signals["i_gh"], start, stop)
                 + _mean(time, np.abs(signals["vgl"]) * signals["i_gl"], start, stop))
    figures["input_power_mw"] = 1e3 * power_in
    figures["efficiency_pct"] = 100 * power_out / power_in

    figures["core_gh_ua"] = 1e6 * _mean(time, signals["i_core_gh"], start, stop)
    figures["core_gl_ua"] = 1e6 * _mean(time, signals["i_core_gl"], start, stop)

    stress_run = signals["stress_run"]
    if np.any(stress_run != stress_run[0]) or stress_run[0] not in (0.0, 1.0):
        raise MeasureError("stress_run is not a constant 0 or 1")
    if stress_run[0] == 1.0:
        if nodes is None or devices is None:
            raise MeasureError("a stress run needs its node file and device listing")
        vectors = read_raw(nodes)
        listed = read_devices(devices)
        times = vectors.get("time")
        if times is None or times[-1] < stop * (1 - 1e-9):
            raise MeasureError("the node file does not reach the end of the run")
        keep = times >= edges[0]
        worst, device, pair, when = device_stress(
            listed, {name: values[keep] for name, values in vectors.items()})
        figures["stress_all_v"] = worst
        figures.notes.append(
            f"stress_all_v from {device} {pair[0]}-{pair[1]} at {1e6 * when:.4f} us "
            f"over {len(listed)} transistors"
        )

    figures.notes.append(
        f"settled window {1e6 * start:.4f} us to {1e6 * stop:.4f} us ({periods} periods)"
    )
    return figures


def measure_rise(table, period=PERIOD, window=WINDOW, bound=BOUND):
    """Rise times of a run from zero, against the rails' settled means."""
    signals = _check(table, RISE_COLUMNS)
    time = signals["time"]
    edges, periods = _windows(time, period, window)

    figures = Figures()
    enable = _enable_edge(time, signals["en"])
    for rail in ("vgh", "vgl"):
        settled, _ = _settled(time, signals[rail], edges, bound, rail)
        figures[rail] = settled
        reached = _settle(time, signals[rail], settled, rail)
        if reached < enable:
            raise MeasureError(f"{rail} enters 10 % of its settled value before en rises")
        figures[f"rise_{rail[1:]}_us"] = 1e6 * (reached - enable)

    stress, switch, pair, when = _switch_stress(time, signals)
    figures["start_stress_v"] = stress
    figures.notes.append(
        f"start_stress_v from s{switch} {pair[0]}-{pair[1]} at {1e6 * when:.4f} us"
    )
    figures.notes.append(
        f"settled window {1e6 * edges[1]:.4f} us to {1e6 * edges[2]:.4f} us ({periods} periods)"
    )
    return figures


def _enable_edge(time, enable):
    half = 0.5 * enable[-1]
    if not half > 0 or enable[0] >= half:
        raise MeasureError("en never rises")
    index = np.flatnonzero(enable >= half)[0]
    return _crossing(time, enable, index - 1, half)


def _settle(time, values, settled, name):
    band = BAND * abs(settled)
    outside = np.abs(values - settled) > band
    if outside[-1]:
        raise MeasureError(f"{name} is outside 10 % of its settled value at the end of the run")
    if not outside.any():
        raise MeasureError(f"{name} is within 10 % of its settled value from the first sample")
    last = np.flatnonzero(outside)[-1]
    edge = settled + band if values[last] > settled else settled - band
    return _crossing(time, values, last, edge)


def _crossing(time, values, index, level):
    """Time at which the segment from sample index to index + 1 reaches level."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def format_value(value):
    text = np.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="k")
    return text.rstrip(".")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hamcap.measure",
        description="Pump figures from the table of a whole-circuit bench.",
    )
    parser.add_argument("bench", choices=("pump", "rise"))
    parser.add_argument("folder", help="run folder holding BENCH.dat, and for a stress run "
                                       "nodes.raw and devices.txt")
    parser.add_argument("--period", type=float, default=PERIOD,
                        help="refresh period in s (default %(default)g)")
    parser.add_argument("--window", type=float, default=WINDOW,
                        help="settled window at the end of the run in s (default %(default)g)")
    parser.add_argument("--bound", type=float, default=BOUND,
                        help="largest change of a rail's mean between the last two windows "
                             "in V (default %(default)g)")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    try:
        table = read_table(folder / f"{arguments.bench}.dat")
        if arguments.bench == "pump":
            figures = measure_pump(table, arguments.period, arguments.window, arguments.bound,
                                   nodes=folder / "nodes.raw", devices=folder / "devices.txt")
            names = PUMP_FIGURES
        else:
            figures = measure_rise(table, arguments.period, arguments.window, arguments.bound)
            names = RISE_FIGURES
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2

    for note in figures.notes:
        print(f"# {note}")
    for name in names:
        if name in figures:
            print(f"{name} = {format_value(figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
