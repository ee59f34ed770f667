"""Pump figures from a wrdata table written by the whole-circuit bench."""

import argparse
import itertools
import math
import os
import sys

# OpenBLAS starts one busy thread per core when numpy is imported, which costs
# more than the whole measurement. Only takes effect if numpy is not loaded yet.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

PERIOD = 200e-9
WINDOW = 1e-6
BAND = 0.1

SWITCHES = range(1, 10)
TERMINALS = ("d", "g", "s", "w")
SIGNALS = (
    "time", "vgh", "vgl", "en", "vin", "vdd", "i_vin", "i_vdd",
    "i_gh", "i_gl", "i_core_gh", "i_core_gl",
)
COLUMNS = SIGNALS + tuple(
    f"s{k}_{terminal}" for k in SWITCHES for terminal in TERMINALS
)
FIGURES = (
    "vgh", "vgl", "rise_gh_us", "rise_gl_us", "ripple_gh_mv", "ripple_gl_mv",
    "stress_v", "input_power_mw", "efficiency_pct", "core_gh_ua", "core_gl_ua",
)


class MeasureError(ValueError):
    pass


class Figures(dict):
    """Figure name to value, with free-text notes and unmeasured figures apart."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.notes = []
        self.missing = {}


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


def measure(table, period=PERIOD, window=WINDOW, partial=False):
    if not period > 0 or not window > 0:
        raise MeasureError("period and window must be positive")
    periods = math.floor(window / period * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"window {window:g} s is shorter than one period {period:g} s")

    signals = _check(table)
    time = signals["time"]
    if time[-1] - time[0] < window + period:
        raise MeasureError(
            f"run lasts {time[-1] - time[0]:g} s, needs at least window plus one "
            f"period ({window + period:g} s)"
        )

    stop = time[-1]
    start = stop - periods * period

    def mean(values):
        return _window_mean(time, values, start, stop)

    def spread(values):
        _, inside = _window(time, values, start, stop)
        return inside.max() - inside.min()

    figures = Figures()
    figures["vgh"] = mean(signals["vgh"])
    figures["vgl"] = mean(signals["vgl"])

    enable = _enable_edge(time, signals["en"])
    for rail in ("vgh", "vgl"):
        name = f"rise_{rail[1:]}_us"
        try:
            settle = _settle(time, signals[rail], figures[rail], rail)
            if settle < enable:
                raise MeasureError(f"{rail} enters 10 % of its settled value before en rises")
        except MeasureError as error:
            # A rail that has not settled by the end of the run has no rise
            # time. With partial, that figure alone is left out and named.
            if not partial:
                raise
            figures.missing[name] = str(error)
            continue
        figures[name] = 1e6 * (settle - enable)

    figures["ripple_gh_mv"] = 1e3 * spread(signals["vgh"])
    figures["ripple_gl_mv"] = 1e3 * spread(signals["vgl"])
    worse = "vgh" if figures["ripple_gh_mv"] >= figures["ripple_gl_mv"] else "vgl"
    figures.notes.append(f"larger ripple on {worse}")

    stress, switch, pair, when = _stress(time, signals)
    figures["stress_v"] = stress
    figures.notes.append(
        f"stress_v from s{switch} {pair[0]}-{pair[1]} at {1e6 * when:.4f} us"
    )

    power_in = mean(signals["vin"] * signals["i_vin"] + signals["vdd"] * signals["i_vdd"])
    if not power_in > 0:
        raise MeasureError(f"input power over the settled window is {power_in:g} W, not positive")
    power_out = mean(signals["vgh"] * signals["i_gh"]) + mean(np.abs(signals["vgl"]) * signals["i_gl"])
    figures["input_power_mw"] = 1e3 * power_in
    figures["efficiency_pct"] = 100 * power_out / power_in

    figures["core_gh_ua"] = 1e6 * mean(signals["i_core_gh"])
    figures["core_gl_ua"] = 1e6 * mean(signals["i_core_gl"])

    figures.notes.append(
        f"settled window {1e6 * start:.4f} us to {1e6 * stop:.4f} us ({periods} periods)"
    )
    return figures


def _check(table):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasureError(f"missing column {', '.join(missing)}")

    signals = {}
    for name in COLUMNS:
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


def _window(time, values, start, stop):
    """Samples inside [start, stop], with a point interpolated at start."""
    first = np.searchsorted(time, start, side="right")
    edge = np.interp(start, time, values)
    return (np.concatenate(([start], time[first:])),
            np.concatenate(([edge], values[first:])))


def _window_mean(time, values, start, stop):
    times, inside = _window(time, values, start, stop)
    area = np.sum(0.5 * (inside[1:] + inside[:-1]) * np.diff(times))
    return float(area / (stop - start))


def _enable_edge(time, enable):
    half = 0.5 * enable[-1]
    if not half > 0 or enable[0] >= half:
        raise MeasureError("en never rises")
    above = np.flatnonzero(enable >= half)
    index = above[0]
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


def _stress(time, signals):
    worst = (-1.0, None, None, None)
    for k in SWITCHES:
        for pair in itertools.combinations(TERMINALS, 2):
            difference = np.abs(signals[f"s{k}_{pair[0]}"] - signals[f"s{k}_{pair[1]}"])
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), k, pair, float(time[index]))
    return worst


def format_value(value):
    text = np.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="k")
    return text.rstrip(".")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hamcap.measure",
        description="Pump figures from a wrdata table of the whole-circuit bench.",
    )
    parser.add_argument("table", help="wrdata output with wr_vecnames and wr_singlescale")
    parser.add_argument("--period", type=float, default=PERIOD,
                        help="refresh period in s (default %(default)g)")
    parser.add_argument("--window", type=float, default=WINDOW,
                        help="settled window at the end of the run in s (default %(default)g)")
    parser.add_argument("--partial", action="store_true",
                        help="leave out, and name on stderr, a rise time whose rail has not "
                             "settled, and print the other figures")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(read_table(arguments.table), period=arguments.period,
                          window=arguments.window, partial=arguments.partial)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2

    for note in figures.notes:
        print(f"# {note}")
    for name, reason in figures.missing.items():
        print(f"measure: {name} not measured: {reason}", file=sys.stderr)
        print(f"# {name} not measured: {reason}")
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {format_value(figures[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
