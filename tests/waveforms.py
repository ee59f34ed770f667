"""Ideal pump waveforms with known figures, for the measurement tests."""

import math

import numpy as np

PERIOD = 200e-9
END = 5e-6
ENABLE = 0.5e-6
EDGE = 2e-9
LOGIC = 1.2

VGH = 5.0
VGL = -3.0
TAU_GH = 0.3e-6
TAU_GL = 0.2e-6

VIN = 3.3
VDD = 1.2
I_VIN = 2e-3
I_VDD = 0.5e-3
I_GH = 0.8e-3
I_GL = 0.4e-3
I_CORE_GH = 12e-6
I_CORE_GL = 7e-6

TERMINALS = ("d", "g", "s", "w")


def even_time(end=END, step=1e-9):
    return np.linspace(0.0, end, int(round(end / step)) + 1)


def uneven_time(end=END, period=PERIOD, seed=7):
    """Dense around the ripple peak of every period, sparse elsewhere, plus jitter.

    The clustering is deliberate: an unweighted mean over these samples comes
    out visibly high, while a time-weighted one does not. The corners of the
    triangle ripple are left unjittered so that trapezoids stay exact on it.
    """
    phases = np.concatenate((
        np.arange(0.0, 0.25, 1 / 40),
        np.arange(0.25, 0.75, 1 / 200),
        np.arange(0.75, 1.0, 1 / 40),
    ))
    periods = int(round(end / period))
    time = (np.arange(periods)[:, None] + phases[None, :]).ravel() * period
    steps = np.diff(np.append(time, end))
    room = np.minimum(steps, np.roll(steps, 1))
    rng = np.random.default_rng(seed)
    corner = np.isclose(np.mod(time / period, 0.5), 0.0) | np.isclose(np.mod(time / period, 0.5), 0.5)
    time = time + np.where(corner, 0.0, rng.uniform(-0.3, 0.3, time.size) * room)
    time[0] = 0.0
    return np.append(time, end)


def triangle(time, peak_to_peak, period=PERIOD):
    """Zero-mean triangle, lowest at multiples of the period."""
    phase = np.mod(time / period, 1.0)
    return peak_to_peak * (0.5 - 2 * np.abs(phase - 0.5))


def enable(time, at=ENABLE, high=LOGIC, edge=EDGE):
    return high * np.clip((time - at) / edge + 0.5, 0.0, 1.0)


def rc_rail(time, target, tau, ripple=0.0, start=ENABLE):
    elapsed = np.maximum(time - start, 0.0)
    envelope = 1 - np.exp(-elapsed / tau)
    return envelope * (target + triangle(time, ripple))


def rise(tau):
    return tau * math.log(10)


def pump_table(time=None, *, vgh_ripple=0.02, vgl_ripple=0.01, enable_at=ENABLE,
               enable_edge=EDGE, tau_gh=TAU_GH, tau_gl=TAU_GL, i_vin=I_VIN, i_vdd=I_VDD):
    if time is None:
        time = even_time()
    ones = np.ones_like(time)

    table = {"time": time}
    table["en"] = enable(time, at=enable_at, edge=enable_edge)
    table["vgh"] = rc_rail(time, VGH, tau_gh, vgh_ripple, start=enable_at)
    table["vgl"] = rc_rail(time, VGL, tau_gl, vgl_ripple, start=enable_at)

    # supplies, with in-phase ripple on the currents only
    table["vin"] = VIN * ones
    table["vdd"] = VDD * ones
    table["i_vin"] = i_vin * ones + triangle(time, 0.2 * abs(i_vin))
    table["i_vdd"] = i_vdd * ones + triangle(time, 0.2 * abs(i_vdd))

    # loads and the pump's own draw
    table["i_gh"] = I_GH * ones
    table["i_gl"] = I_GL * ones
    table["i_core_gh"] = I_CORE_GH * ones + triangle(time, 4e-6)
    table["i_core_gl"] = I_CORE_GL * ones + triangle(time, 2e-6)
    table["stress_run"] = 0 * ones

    # switches: the widest pair is d-w at 1.9 V unless a test says otherwise
    for k in range(1, 10):
        table[f"s{k}_d"] = 2.0 * table["en"] / LOGIC
        table[f"s{k}_g"] = 0.5 * ones
        table[f"s{k}_s"] = 0.25 * ones
        table[f"s{k}_w"] = 0.1 * ones
    return table


def expected_efficiency(i_vin=I_VIN, i_vdd=I_VDD):
    return 100 * (VGH * I_GH + abs(VGL) * I_GL) / (VIN * i_vin + VDD * i_vdd)


def write_raw(path, vectors):
    """Write real vectors as an ngspice binary rawfile, time first."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: test vectors",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode("ascii") + data.tobytes())
    return path


def write_table(path, table, names=None):
    """Write a table the way ngspice wrdata does with wr_vecnames and wr_singlescale."""
    names = list(names or table)
    lines = [" " + "".join(f"{name:<18s}" for name in names)]
    for row in zip(*(table[name] for name in names)):
        lines.append("".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path
