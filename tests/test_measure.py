import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import waveforms as wave
from hamcap.measure import (
    PUMP_FIGURES, RISE_FIGURES, MeasureError, device_stress, measure_pump, measure_rise,
    read_devices, read_raw, read_table,
)

CASES = REPO / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPO), OPENBLAS_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, "-m", "hamcap.measure", *map(str, arguments)],
        cwd=REPO, env=environment, capture_output=True, text=True, check=False,
    )


def printed(result):
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        assert equals, line
        assert "e" not in value.lower(), line
        figures[name] = float(value)
    return figures


def unsettled(rail, tau=2e-6):
    """A table whose rail is still rising with a slow time constant at the end."""
    table = wave.pump_table()
    target = wave.VGH if rail == "vgh" else wave.VGL
    table[rail] = wave.rc_rail(table["time"], target, tau, 0.01)
    return table


# settled rails

def test_rails_settle_to_targets():
    figures = measure_pump(wave.pump_table())
    assert figures["vgh"] == pytest.approx(wave.VGH, abs=1e-4)
    assert figures["vgl"] == pytest.approx(wave.VGL, abs=1e-4)
    assert abs(figures["drift_gh_mv"]) < 0.01
    assert abs(figures["drift_gl_mv"]) < 0.01


@pytest.mark.parametrize("rail", ["vgh", "vgl"])
def test_unsettled_rail_is_refused(rail):
    with pytest.raises(MeasureError, match=f"{rail} has not settled"):
        measure_pump(unsettled(rail))
    with pytest.raises(MeasureError, match=f"{rail} has not settled"):
        measure_rise(unsettled(rail))


@pytest.mark.parametrize("slope", [2.0e3, -3.0e3])
def test_drift_is_the_change_between_windows(slope):
    # a ramp of slope V/s moves the mean by slope times the window
    table = wave.pump_table()
    table["vgh"] = table["vgh"] + slope * table["time"]
    figures = measure_pump(table)
    assert figures["drift_gh_mv"] == pytest.approx(1e3 * slope * 0.4e-6, abs=0.02)
    assert figures["drift_gl_mv"] == pytest.approx(0.0, abs=1e-3)


def test_bound_is_an_option():
    table = wave.pump_table()
    table["vgl"] = table["vgl"] + 4.0e3 * table["time"]
    with pytest.raises(MeasureError, match="1.60 mV"):
        measure_pump(table, bound=1.5e-3)
    assert measure_pump(table, bound=1.7e-3)["drift_gl_mv"] == pytest.approx(1.6, abs=0.02)


# rise

@pytest.mark.parametrize("enable_at", [0.5e-6, 1.3e-6])
def test_rise_times_follow_rc(enable_at):
    table = wave.pump_table(enable_at=enable_at, vgh_ripple=0.005, vgl_ripple=0.005)
    figures = measure_rise(table)
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GH), rel=0.01)
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GL), rel=0.01)
    assert figures["vgh"] == pytest.approx(wave.VGH, abs=1e-4)
    assert figures["vgl"] == pytest.approx(wave.VGL, abs=1e-4)


def test_rise_starts_at_half_of_enable():
    # a slow en edge makes any other threshold visible
    table = wave.pump_table(enable_edge=200e-9, vgh_ripple=0.005, vgl_ripple=0.005)
    figures = measure_rise(table)
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GH), rel=0.01)


def test_rise_times_are_not_swapped():
    figures = measure_rise(wave.pump_table(tau_gh=0.15e-6, tau_gl=0.35e-6))
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(0.15e-6), rel=0.01)
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(0.35e-6), rel=0.01)


def test_rise_before_enable_is_refused():
    table = wave.pump_table()
    table["en"] = wave.enable(table["time"], at=3.0e-6)
    with pytest.raises(MeasureError, match="before en rises"):
        measure_rise(table)


def test_rail_that_falls_back_at_the_end_is_refused():
    table = wave.pump_table()
    table["vgh"] = np.where(table["time"] > 4.95e-6, 0.0, table["vgh"])
    with pytest.raises(MeasureError):
        measure_rise(table)


# ripple

@pytest.mark.parametrize("vgh_ripple, vgl_ripple, worse", [
    (0.040, 0.010, "vgh"),
    (0.010, 0.040, "vgl"),
])
def test_ripple_each_rail_in_both_orders(vgh_ripple, vgl_ripple, worse):
    figures = measure_pump(wave.pump_table(vgh_ripple=vgh_ripple, vgl_ripple=vgl_ripple))
    assert figures["ripple_gh_mv"] == pytest.approx(1e3 * vgh_ripple, rel=0.01)
    assert figures["ripple_gl_mv"] == pytest.approx(1e3 * vgl_ripple, rel=0.01)
    assert f"larger ripple on {worse}" in figures.notes


def test_vgl_ripple_is_positive_on_negative_rail():
    figures = measure_pump(wave.pump_table(vgl_ripple=0.03))
    assert figures["vgl"] < 0
    assert figures["ripple_gl_mv"] == pytest.approx(30.0, rel=0.01)


# switch stress

def spike(table, switch, high, low, volts, start=4.5e-6, width=50e-9):
    time = table["time"]
    inside = (time >= start) & (time <= start + width)
    table[f"s{switch}_{high}"] = np.where(inside, volts, table[f"s{switch}_{high}"])
    table[f"s{switch}_{low}"] = np.where(inside, 0.0, table[f"s{switch}_{low}"])


@pytest.mark.parametrize("first, ninth, switch", [
    (6.5, 6.0, 1),
    (6.0, 6.5, 9),
])
def test_stress_picks_worst_switch_in_both_orders(first, ninth, switch):
    table = wave.pump_table()
    spike(table, 1, "d", "w", first, start=4.3e-6)
    spike(table, 9, "g", "s", ninth, start=4.7e-6)
    for figures, name in ((measure_pump(table), "stress_v"), (measure_rise(table), "start_stress_v")):
        assert figures[name] == pytest.approx(6.5, abs=1e-9)
        pair = "d-w" if switch == 1 else "g-s"
        assert any(note.startswith(f"{name} from s{switch} {pair}") for note in figures.notes)


@pytest.mark.parametrize("high, low", [("d", "g"), ("g", "d"), ("s", "w"), ("w", "s")])
def test_stress_uses_magnitude_of_every_pair(high, low):
    table = wave.pump_table()
    spike(table, 5, high, low, 7.25)
    assert measure_pump(table)["stress_v"] == pytest.approx(7.25, abs=1e-9)


def test_pump_stress_leaves_out_the_start_and_rise_stress_does_not():
    # the pump run starts from estimated conditions, so only its windows count
    table = wave.pump_table()
    spike(table, 3, "d", "s", 8.0, start=1.0e-6)
    assert measure_pump(table)["stress_v"] == pytest.approx(1.9, abs=1e-9)
    assert measure_rise(table)["start_stress_v"] == pytest.approx(8.0, abs=1e-9)


def test_pump_stress_covers_both_windows():
    table = wave.pump_table()
    spike(table, 3, "d", "s", 8.0, start=4.25e-6)
    assert measure_pump(table)["stress_v"] == pytest.approx(8.0, abs=1e-9)


# power

def test_input_power_and_efficiency():
    figures = measure_pump(wave.pump_table())
    power = wave.VIN * wave.I_VIN + wave.VDD * wave.I_VDD
    assert figures["input_power_mw"] == pytest.approx(1e3 * power, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(wave.expected_efficiency(), rel=1e-5)


def test_efficiency_counts_vgl_power_as_positive():
    figures = measure_pump(wave.pump_table())
    signed = 100 * (wave.VGH * wave.I_GH + wave.VGL * wave.I_GL) / (
        wave.VIN * wave.I_VIN + wave.VDD * wave.I_VDD)
    assert figures["efficiency_pct"] > signed + 10
    assert figures["efficiency_pct"] == pytest.approx(72.2222, rel=1e-5)


def test_core_currents():
    figures = measure_pump(wave.pump_table())
    assert figures["core_gh_ua"] == pytest.approx(1e6 * wave.I_CORE_GH, rel=1e-6)
    assert figures["core_gl_ua"] == pytest.approx(1e6 * wave.I_CORE_GL, rel=1e-6)


# window and sampling

def test_window_is_trimmed_to_whole_periods():
    # 0.5 us would take in half a ripple period and bias the mean by about 31 mV
    table = wave.pump_table(vgh_ripple=0.5)
    figures = measure_pump(table, window=0.5e-6)
    assert figures["vgh"] == pytest.approx(wave.VGH, abs=2e-4)
    assert "(2 periods)" in figures.notes[-1]


def test_period_and_window_options():
    table = wave.pump_table(vgh_ripple=0.5)
    figures = measure_pump(table, period=100e-9, window=0.65e-6)
    assert figures["vgh"] == pytest.approx(wave.VGH, abs=2e-4)
    assert "(6 periods)" in figures.notes[-1]


def test_uneven_sampling_gives_same_means():
    even = measure_pump(wave.pump_table(wave.even_time()))
    uneven_table = wave.pump_table(wave.uneven_time())
    uneven = measure_pump(uneven_table)
    for name in ("vgh", "vgl", "input_power_mw", "efficiency_pct", "core_gh_ua", "core_gl_ua"):
        assert uneven[name] == pytest.approx(even[name], rel=1e-5), name

    # the grid is skewed enough that plain sample means would fail the check above
    settled = uneven_table["time"] >= wave.END - 0.4e-6
    assert np.mean(uneven_table["vgh"][settled]) - even["vgh"] > 2e-3
    assert np.mean(uneven_table["i_core_gh"][settled]) * 1e6 - even["core_gh_ua"] > 0.5


def test_uneven_sampling_rise_times():
    figures = measure_rise(wave.pump_table(wave.uneven_time(), vgh_ripple=0.005, vgl_ripple=0.005))
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GH), rel=0.01)
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GL), rel=0.01)


# stress over every transistor

LISTING = """\
	* run at tt
   386 : n.x1.xphase.xrx1n.nsg13_lv_nmos a b 0 0 x1.xphase.xrx1n:sg13g2_lv_nmos_psp w=1e-6
   412 : n.x1.xcore.xs1.xs.nsg13_hv_pmos x1.a1 x1.xcore.gate_1 vin x1.xcore.well_1 x1.xcore.xs1.xs:sg13g2_hv_pmos_psp w=4e-4
   413 : n.x1.xcore.xla.xn.nsg13_lv_nmos x1.xcore.out 0 x1.xcore.f x1.xcore.f x1.xcore.xla.xn:sg13g2_lv_nmos_psp w=1e-6
   500 : r.x1.xcore.r1 x1.a1 vin 1k
   501 : d.x1.xcore.xiso.d1 x1.xcore.f x1.a1 dmodel
"""


def core_nodes(first, second, time=None):
    """Node voltages for LISTING with one spike on each core transistor."""
    if time is None:
        time = np.linspace(0, 1e-6, 1001)
    flat = np.ones_like(time)
    nodes = {
        "time": time,
        "v(a)": 9.0 * flat, "v(b)": 0 * flat,
        "v(x1.a1)": 2.0 * flat, "v(x1.xcore.gate_1)": 1.0 * flat, "v(vin)": 1.0 * flat,
        "v(x1.xcore.well_1)": 2.0 * flat, "v(x1.xcore.out)": 0.5 * flat, "v(x1.xcore.f)": 0 * flat,
    }
    nodes["v(x1.xcore.gate_1)"] = np.where(np.abs(time - 0.3e-6) < 5e-9, 2.0 - first,
                                           nodes["v(x1.xcore.gate_1)"])
    nodes["v(x1.xcore.out)"] = np.where(np.abs(time - 0.6e-6) < 5e-9, second,
                                        nodes["v(x1.xcore.out)"])
    return nodes


def test_devices_are_the_core_transistors(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(LISTING)
    devices = read_devices(path)
    assert sorted(devices) == ["n.x1.xcore.xla.xn.nsg13_lv_nmos", "n.x1.xcore.xs1.xs.nsg13_hv_pmos"]
    assert devices["n.x1.xcore.xs1.xs.nsg13_hv_pmos"] == (
        "x1.a1", "x1.xcore.gate_1", "vin", "x1.xcore.well_1")


@pytest.mark.parametrize("first, second, device, pair", [
    (3.1, 2.9, "n.x1.xcore.xs1.xs.nsg13_hv_pmos", "dg"),
    (2.9, 3.1, "n.x1.xcore.xla.xn.nsg13_lv_nmos", "dg"),
])
def test_device_stress_in_both_orders(tmp_path, first, second, device, pair):
    listing = tmp_path / "devices.txt"
    listing.write_text(LISTING)
    raw = wave.write_raw(tmp_path / "nodes.raw", core_nodes(first, second))
    worst, name, terminals, _ = device_stress(read_devices(listing), read_raw(raw))
    assert worst == pytest.approx(3.1, abs=1e-9)
    assert (name, terminals) == (device, pair)


def test_device_outside_the_core_is_left_out(tmp_path):
    # the 9 V across the phase generator device must not count
    listing = tmp_path / "devices.txt"
    listing.write_text(LISTING)
    raw = wave.write_raw(tmp_path / "nodes.raw", core_nodes(1.0, 1.0))
    assert device_stress(read_devices(listing), read_raw(raw))[0] == pytest.approx(1.0, abs=1e-9)


def stress_run_folder(tmp_path, first=3.1, second=2.9, nodes=True, listing=True):
    table = wave.pump_table()
    table["stress_run"] = 0 * table["time"] + 1
    wave.write_table(tmp_path / "pump.dat", table)
    if listing:
        (tmp_path / "devices.txt").write_text(LISTING)
    if nodes:
        time = np.linspace(4.0e-6, 5.0e-6, 1001)
        vectors = core_nodes(first, second, time)
        for name in ("v(x1.xcore.gate_1)", "v(x1.xcore.out)"):
            vectors[name] = np.where(time < 4.25e-6, vectors[name][0], vectors[name])
        vectors["v(x1.xcore.out)"] = np.where(np.abs(time - 4.6e-6) < 5e-9, second,
                                              vectors["v(x1.xcore.out)"])
        wave.write_raw(tmp_path / "nodes.raw", vectors)
    return tmp_path


def test_stress_run_prints_the_all_device_figure(tmp_path):
    result = run_cli("pump", stress_run_folder(tmp_path, 2.0, 3.05))
    assert result.returncode == 0, result.stderr
    assert printed(result)["stress_all_v"] == pytest.approx(3.05, abs=1e-6)
    assert "over 2 transistors" in result.stdout


def test_stress_outside_the_windows_is_left_out(tmp_path):
    folder = stress_run_folder(tmp_path, 2.0, 1.0)
    vectors = read_raw(folder / "nodes.raw")
    vectors["v(x1.xcore.out)"] = np.where(np.abs(vectors["time"] - 4.1e-6) < 5e-9, 6.0,
                                          vectors["v(x1.xcore.out)"])
    wave.write_raw(folder / "nodes.raw", vectors)
    assert printed(run_cli("pump", folder))["stress_all_v"] == pytest.approx(1.0, abs=1e-6)


def test_run_without_load_is_not_a_stress_run(tmp_path):
    wave.write_table(tmp_path / "pump.dat", wave.pump_table())
    result = run_cli("pump", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "stress_all_v" not in printed(result)


@pytest.mark.parametrize("missing", ["nodes", "listing"])
def test_stress_run_without_its_files_fails(tmp_path, missing):
    folder = stress_run_folder(tmp_path, nodes=missing != "nodes", listing=missing != "listing")
    result = run_cli("pump", folder)
    assert result.returncode == 2
    assert result.stdout == ""


def test_raw_with_missing_node_fails(tmp_path):
    folder = stress_run_folder(tmp_path)
    vectors = read_raw(folder / "nodes.raw")
    del vectors["v(x1.xcore.well_1)"]
    wave.write_raw(folder / "nodes.raw", vectors)
    result = run_cli("pump", folder)
    assert result.returncode == 2
    assert "x1.xcore.well_1" in result.stderr


def test_truncated_raw_fails(tmp_path):
    folder = stress_run_folder(tmp_path)
    content = (folder / "nodes.raw").read_bytes()
    (folder / "nodes.raw").write_bytes(content[:-800])
    with pytest.raises(MeasureError, match="bytes of data"):
        read_raw(folder / "nodes.raw")


def test_listing_without_core_transistors_fails(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text(LISTING.replace("xcore", "xother"))
    with pytest.raises(MeasureError, match="no transistor"):
        read_devices(path)


@pytest.mark.skipif(shutil.which("ngspice") is None or not KIT.is_dir(),
                    reason="needs ngspice and the kit")
def test_device_stress_from_ngspice(tmp_path):
    # kit transistors in a core below x1, with 2.5 V and 1.75 V across them
    deck = tmp_path / "stress_core.sp"
    deck.write_text((CASES / "stress_core.sp").read_text())
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout[-2000:]
    devices = read_devices(tmp_path / "devices.txt")
    assert len(devices) == 2
    worst, name, pair, when = device_stress(devices, read_raw(tmp_path / "nodes.raw"))
    assert worst == pytest.approx(2.5, abs=0.01)
    assert name == "n.x1.xcore.xhigh.nsg13_hv_nmos"
    assert pair == "db"
    assert when == pytest.approx(60e-9, abs=12e-9)


# command line

def test_cli_prints_every_pump_figure(tmp_path):
    table = wave.pump_table(wave.even_time(step=2e-9))
    wave.write_table(tmp_path / "pump.dat", table)
    result = run_cli("pump", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert list(figures) == [name for name in PUMP_FIGURES if name != "stress_all_v"]
    expected = measure_pump(read_table(tmp_path / "pump.dat"))
    for name in figures:
        assert figures[name] == pytest.approx(expected[name], rel=1e-5, abs=1e-9), name


def test_cli_prints_every_rise_figure(tmp_path):
    table = wave.pump_table(wave.even_time(step=2e-9))
    wave.write_table(tmp_path / "rise.dat", table)
    result = run_cli("rise", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert list(figures) == list(RISE_FIGURES)
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GH), rel=0.02)


def test_cli_options(tmp_path):
    table = wave.pump_table(wave.even_time(step=2e-9), vgh_ripple=0.5)
    wave.write_table(tmp_path / "pump.dat", table)
    result = run_cli("pump", tmp_path, "--period", "1e-7", "--window", "6.5e-7")
    assert result.returncode == 0, result.stderr
    assert "(6 periods)" in result.stdout


def test_cli_refuses_unsettled_rail(tmp_path):
    wave.write_table(tmp_path / "rise.dat", unsettled("vgl"))
    result = run_cli("rise", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "vgl has not settled" in result.stderr


# errors

def coarse():
    return wave.pump_table(wave.even_time(step=5e-9))


def write_text(text):
    def make(path):
        path.write_text(text)
        return path
    return make


def write_changed(change, names=None):
    def make(path):
        table = coarse()
        change(table)
        return wave.write_table(path, table, names)
    return make


def without(name):
    names = [column for column in coarse() if column != name]
    return write_changed(lambda table: None, names)


def garble(row, column, text):
    def make(path):
        wave.write_table(path, coarse())
        lines = path.read_text().splitlines()
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        return path
    return make


def set_column(name, function):
    def change(table):
        table[name] = function(table)
    return change


def repeat_time(table):
    table["time"] = table["time"].copy()
    table["time"][400] = table["time"][399]


def reverse_time(table):
    table["time"] = table["time"].copy()
    table["time"][400], table["time"][401] = table["time"][401], table["time"][400]


def short_run(path):
    table = wave.pump_table(wave.even_time(end=0.7e-6), enable_at=0.1e-6,
                            tau_gh=20e-9, tau_gl=20e-9)
    return wave.write_table(path, table)


ERRORS = {
    "missing file": lambda path: path,
    "empty file": write_text(""),
    "blank lines only": write_text("\n  \n"),
    "header only": write_text(" time vgh vgl\n"),
    "missing s9_w": without("s9_w"),
    "missing time": without("time"),
    "missing vgl": without("vgl"),
    "non-numeric value": garble(10, 3, "1.2.3"),
    "nan value": garble(10, 2, "nan"),
    "short row": garble(10, 47, ""),
    "repeated time": write_changed(repeat_time),
    "time going back": write_changed(reverse_time),
    "run too short": short_run,
    "vgl never settles": write_changed(set_column(
        "vgl", lambda table: wave.VGL * np.cos(2e6 * np.pi * table["time"]))),
}
PUMP_ERRORS = {
    "missing i_core_gl": without("i_core_gl"),
    "missing stress_run": without("stress_run"),
    "stress_run not a flag": write_changed(set_column("stress_run", lambda table: 0 * table["time"] + 2)),
    "zero input power": write_changed(lambda table: table.update(
        i_vin=0 * table["i_vin"], i_vdd=0 * table["i_vdd"])),
    "negative input power": write_changed(set_column("i_vin", lambda table: -table["i_vin"])),
}
RISE_ERRORS = {
    "missing en": without("en"),
    "en never rises": write_changed(set_column("en", lambda table: 0 * table["en"])),
    "en high from start": write_changed(set_column("en", lambda table: 0 * table["en"] + 1.2)),
    "vgh leaves band at end": write_changed(set_column(
        "vgh", lambda table: np.where(table["time"] > 4.95e-6, 0.0, table["vgh"]))),
}
CASES_BY_BENCH = [("pump", case) for case in sorted({**ERRORS, **PUMP_ERRORS})] + [
    ("rise", case) for case in sorted({**ERRORS, **RISE_ERRORS})]


@pytest.mark.parametrize("bench, case", CASES_BY_BENCH)
def test_errors(tmp_path, bench, case):
    make = {**ERRORS, **PUMP_ERRORS, **RISE_ERRORS}[case]
    path = make(tmp_path / f"{bench}.dat")
    if path.exists():
        function = measure_pump if bench == "pump" else measure_rise
        with pytest.raises(MeasureError):
            function(read_table(path))
    result = run_cli(bench, tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error" in result.stderr


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_api_rejects_non_finite_arrays(value):
    table = coarse()
    table["i_gh"] = table["i_gh"].copy()
    table["i_gh"][5] = value
    with pytest.raises(MeasureError):
        measure_pump(table)


def test_api_rejects_text_column():
    table = coarse()
    table["vdd"] = ["high"] * len(table["time"])
    with pytest.raises(MeasureError):
        measure_pump(table)


@pytest.mark.parametrize("options", [
    {"window": 0.1e-6},
    {"period": 0.0},
    {"window": -1e-6},
])
def test_api_rejects_bad_window(options):
    with pytest.raises(MeasureError):
        measure_pump(coarse(), **options)
    with pytest.raises(MeasureError):
        measure_rise(coarse(), **options)


def test_cli_rejects_unknown_bench(tmp_path):
    wave.write_table(tmp_path / "pump.dat", coarse())
    result = run_cli("ripple", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""


# real ngspice output

def test_reads_ngspice_wrdata(tmp_path):
    # the table is written afresh by ngspice, so no waveform is kept in the tree
    deck = tmp_path / "wrdata_rc.sp"
    deck.write_text((CASES / "wrdata_rc.sp").read_text())
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    table = read_table(tmp_path / "wrdata_rc.dat")
    assert len(table) == 49
    assert np.all(np.diff(table["time"]) > 0)

    # rails of the RC deck: 3 kOhm into 30 pF, 4 kOhm into 30 pF
    pump = measure_pump(table)
    assert pump["vgh"] == pytest.approx(4.933, rel=0.005)
    assert pump["vgl"] == pytest.approx(-2.982, rel=0.005)
    assert 0 < pump["efficiency_pct"] < 100
    rise = measure_rise(table)
    assert rise["rise_gh_us"] == pytest.approx(1e6 * wave.rise(90e-9), rel=0.03)
    assert rise["rise_gl_us"] == pytest.approx(1e6 * wave.rise(120e-9), rel=0.03)
    assert rise["start_stress_v"] == pytest.approx(9 * 1.2 + 2.982, rel=0.005)
