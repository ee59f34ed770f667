import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

import waveforms as wave
from hamcap.measure import FIGURES, MeasureError, measure, read_table

CASES = REPO / "tests" / "cases"


def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(REPO), OPENBLAS_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, "-m", "hamcap.measure", *map(str, arguments)],
        cwd=REPO, env=environment, capture_output=True, text=True, check=False,
    )


def window_of(table, start):
    return table["time"] >= start


# rails

def test_rails_settle_to_targets():
    figures = measure(wave.pump_table())
    assert figures["vgh"] == pytest.approx(wave.VGH, abs=1e-4)
    assert figures["vgl"] == pytest.approx(wave.VGL, abs=1e-4)


@pytest.mark.parametrize("enable_at", [0.5e-6, 1.3e-6])
def test_rise_times_follow_rc(enable_at):
    table = wave.pump_table(enable_at=enable_at, vgh_ripple=0.005, vgl_ripple=0.005)
    figures = measure(table)
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GH), rel=0.01)
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GL), rel=0.01)


def test_rise_starts_at_half_of_enable():
    # a slow en edge makes any other threshold visible
    table = wave.pump_table(enable_edge=200e-9, vgh_ripple=0.005, vgl_ripple=0.005)
    figures = measure(table)
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GH), rel=0.01)
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GL), rel=0.01)


def test_rise_times_are_not_swapped():
    table = wave.pump_table(tau_gh=0.15e-6, tau_gl=0.35e-6)
    figures = measure(table)
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(0.15e-6), rel=0.01)
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(0.35e-6), rel=0.01)


# ripple

@pytest.mark.parametrize("vgh_ripple, vgl_ripple, worse", [
    (0.040, 0.010, "vgh"),
    (0.010, 0.040, "vgl"),
])
def test_ripple_each_rail_in_both_orders(vgh_ripple, vgl_ripple, worse):
    figures = measure(wave.pump_table(vgh_ripple=vgh_ripple, vgl_ripple=vgl_ripple))
    assert figures["ripple_gh_mv"] == pytest.approx(1e3 * vgh_ripple, rel=0.01)
    assert figures["ripple_gl_mv"] == pytest.approx(1e3 * vgl_ripple, rel=0.01)
    assert f"larger ripple on {worse}" in figures.notes


def test_vgl_ripple_is_positive_on_negative_rail():
    figures = measure(wave.pump_table(vgl_ripple=0.03))
    assert figures["vgl"] < 0
    assert figures["ripple_gl_mv"] == pytest.approx(30.0, rel=0.01)


def test_ripple_excludes_the_rise():
    figures = measure(wave.pump_table(vgh_ripple=0.02))
    assert figures["ripple_gh_mv"] < 25.0


# switch stress

def spike(table, switch, high, low, volts, start=1.0e-6, width=50e-9):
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
    spike(table, 1, "d", "w", first)
    spike(table, 9, "g", "s", ninth, start=2.0e-6)
    figures = measure(table)
    assert figures["stress_v"] == pytest.approx(6.5, abs=1e-9)
    pair = "d-w" if switch == 1 else "g-s"
    assert any(note.startswith(f"stress_v from s{switch} {pair}") for note in figures.notes)


@pytest.mark.parametrize("high, low", [("d", "g"), ("g", "d"), ("s", "w"), ("w", "s")])
def test_stress_uses_magnitude_of_every_pair(high, low):
    table = wave.pump_table()
    spike(table, 5, high, low, 7.25)
    assert measure(table)["stress_v"] == pytest.approx(7.25, abs=1e-9)


def test_stress_covers_whole_run():
    table = wave.pump_table()
    spike(table, 3, "d", "s", 8.0, start=0.6e-6)
    assert measure(table)["stress_v"] == pytest.approx(8.0, abs=1e-9)


def test_stress_without_spikes():
    assert measure(wave.pump_table())["stress_v"] == pytest.approx(1.9, abs=1e-9)


# power

def test_input_power_and_efficiency():
    figures = measure(wave.pump_table())
    power = wave.VIN * wave.I_VIN + wave.VDD * wave.I_VDD
    assert figures["input_power_mw"] == pytest.approx(1e3 * power, rel=1e-6)
    assert figures["efficiency_pct"] == pytest.approx(wave.expected_efficiency(), rel=1e-5)


def test_efficiency_counts_vgl_power_as_positive():
    figures = measure(wave.pump_table())
    signed = 100 * (wave.VGH * wave.I_GH + wave.VGL * wave.I_GL) / (
        wave.VIN * wave.I_VIN + wave.VDD * wave.I_VDD)
    assert figures["efficiency_pct"] > signed + 10
    assert figures["efficiency_pct"] == pytest.approx(72.2222, rel=1e-5)


def test_core_currents():
    figures = measure(wave.pump_table())
    assert figures["core_gh_ua"] == pytest.approx(1e6 * wave.I_CORE_GH, rel=1e-6)
    assert figures["core_gl_ua"] == pytest.approx(1e6 * wave.I_CORE_GL, rel=1e-6)


# window and sampling

def test_window_is_trimmed_to_whole_periods():
    # 0.95 us would take in a partial ripple period and bias the mean by about 6 mV
    table = wave.pump_table(vgh_ripple=0.5)
    figures = measure(table, window=0.95e-6)
    assert figures["vgh"] == pytest.approx(wave.VGH, abs=2e-4)
    assert "(4 periods)" in figures.notes[-1]


def test_period_and_window_options():
    table = wave.pump_table(vgh_ripple=0.5)
    figures = measure(table, period=100e-9, window=0.65e-6)
    assert figures["vgh"] == pytest.approx(wave.VGH, abs=2e-4)
    assert "(6 periods)" in figures.notes[-1]


def test_uneven_sampling_gives_same_means():
    even = measure(wave.pump_table(wave.even_time()))
    uneven_table = wave.pump_table(wave.uneven_time())
    uneven = measure(uneven_table)
    for name in ("vgh", "vgl", "input_power_mw", "efficiency_pct", "core_gh_ua", "core_gl_ua"):
        assert uneven[name] == pytest.approx(even[name], rel=1e-5), name

    # the grid is skewed enough that plain sample means would fail the check above
    settled = window_of(uneven_table, wave.END - 1e-6)
    assert np.mean(uneven_table["vgh"][settled]) - even["vgh"] > 2e-3
    assert np.mean(uneven_table["i_core_gh"][settled]) * 1e6 - even["core_gh_ua"] > 0.5


def test_uneven_sampling_rise_times():
    figures = measure(wave.pump_table(wave.uneven_time(), vgh_ripple=0.005, vgl_ripple=0.005))
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GH), rel=0.01)
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GL), rel=0.01)


# command line

def test_cli_prints_every_figure(tmp_path):
    table = wave.pump_table(wave.even_time(step=2e-9))
    path = wave.write_table(tmp_path / "pump.dat", table)
    result = run_cli(path)
    assert result.returncode == 0, result.stderr

    printed = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        assert equals, line
        assert "e" not in value.lower(), line
        printed[name] = float(value)
    assert list(printed) == list(FIGURES)

    expected = measure(read_table(path))
    for name in FIGURES:
        assert printed[name] == pytest.approx(expected[name], rel=1e-5, abs=1e-9), name


def test_cli_options(tmp_path):
    table = wave.pump_table(wave.even_time(step=2e-9), vgh_ripple=0.5)
    path = wave.write_table(tmp_path / "pump.dat", table)
    result = run_cli(path, "--period", "1e-7", "--window", "6.5e-7")
    assert result.returncode == 0, result.stderr
    assert "(6 periods)" in result.stdout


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
    table = wave.pump_table(wave.even_time(end=1.1e-6), enable_at=0.1e-6,
                            tau_gh=20e-9, tau_gl=20e-9)
    return wave.write_table(path, table)


def collapse_at_end(table):
    table["vgh"] = np.where(table["time"] > 4.95e-6, 0.0, table["vgh"])


def late_enable(table):
    table["en"] = wave.enable(table["time"], at=3.0e-6)


ERRORS = {
    "missing file": lambda path: path,
    "empty file": write_text(""),
    "blank lines only": write_text("\n  \n"),
    "header only": write_text(" time vgh vgl\n"),
    "missing s9_w": without("s9_w"),
    "missing i_core_gl": without("i_core_gl"),
    "missing time": without("time"),
    "non-numeric value": garble(10, 3, "1.2.3"),
    "nan value": garble(10, 1, "nan"),
    "short row": garble(10, 47, ""),
    "repeated time": write_changed(repeat_time),
    "time going back": write_changed(reverse_time),
    "run too short": short_run,
    "en never rises": write_changed(set_column("en", lambda table: 0 * table["en"])),
    "en high from start": write_changed(set_column("en", lambda table: 0 * table["en"] + 1.2)),
    "zero input power": write_changed(lambda table: table.update(
        i_vin=0 * table["i_vin"], i_vdd=0 * table["i_vdd"])),
    "negative input power": write_changed(set_column("i_vin", lambda table: -table["i_vin"])),
    "vgh leaves band at end": write_changed(collapse_at_end),
    "vgl never settles": write_changed(set_column(
        "vgl", lambda table: wave.VGL * np.cos(2e6 * np.pi * table["time"]))),
    "rails settle before en": write_changed(late_enable),
}


@pytest.fixture(params=sorted(ERRORS))
def bad_table(request, tmp_path):
    return ERRORS[request.param](tmp_path / "pump.dat")


def test_errors_raise_through_api(bad_table):
    with pytest.raises(MeasureError):
        measure(read_table(bad_table))


def test_errors_exit_2_through_cli(bad_table):
    result = run_cli(bad_table)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error" in result.stderr


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_api_rejects_non_finite_arrays(value):
    table = coarse()
    table["i_gh"] = table["i_gh"].copy()
    table["i_gh"][5] = value
    with pytest.raises(MeasureError):
        measure(table)


def test_api_rejects_text_column():
    table = coarse()
    table["vdd"] = ["high"] * len(table["time"])
    with pytest.raises(MeasureError):
        measure(table)


@pytest.mark.parametrize("options", [
    {"window": 0.1e-6},
    {"period": 0.0},
    {"window": -1e-6},
])
def test_api_rejects_bad_window(options):
    with pytest.raises(MeasureError):
        measure(coarse(), **options)


def test_cli_rejects_window_shorter_than_period(tmp_path):
    path = wave.write_table(tmp_path / "pump.dat", coarse())
    result = run_cli(path, "--window", "1e-7")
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
    assert len(table) == 48
    assert len(table["time"]) == 281
    assert np.all(np.diff(table["time"]) > 0)

    # rails of the RC deck: 3 kOhm into 30 pF, 4 kOhm into 30 pF
    figures = measure(table)
    assert figures["vgh"] == pytest.approx(4.933, rel=0.005)
    assert figures["vgl"] == pytest.approx(-2.982, rel=0.005)
    assert figures["rise_gh_us"] == pytest.approx(1e6 * wave.rise(90e-9), rel=0.03)
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(120e-9), rel=0.03)
    assert figures["stress_v"] == pytest.approx(9 * 1.2 + 2.982, rel=0.005)
    assert 0 < figures["efficiency_pct"] < 100


# partial mode, as the sign-off post runs it

PARTIAL_ONLY = ("vgh leaves band at end", "vgl never settles", "rails settle before en")


@pytest.mark.parametrize("case", PARTIAL_ONLY)
def test_partial_leaves_out_only_the_unsettled_rise(case, tmp_path):
    path = ERRORS[case](tmp_path / "pump.dat")
    figures = measure(read_table(path), partial=True)
    assert set(figures.missing) <= {"rise_gh_us", "rise_gl_us"}
    assert figures.missing
    for name in FIGURES:
        assert (name in figures) != (name in figures.missing)


def test_partial_names_the_right_rail(tmp_path):
    path = write_changed(collapse_at_end)(tmp_path / "pump.dat")
    figures = measure(read_table(path), partial=True)
    assert list(figures.missing) == ["rise_gh_us"]
    assert figures["rise_gl_us"] == pytest.approx(1e6 * wave.rise(wave.TAU_GL), rel=0.01)


def test_partial_cli_prints_the_rest_and_names_the_gap(tmp_path):
    path = write_changed(set_column(
        "vgl", lambda table: wave.VGL * np.cos(2e6 * np.pi * table["time"])))(tmp_path / "pump.dat")
    result = run_cli("--partial", path)
    assert result.returncode == 0
    assert "rise_gl_us not measured" in result.stderr
    printed = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert "rise_gl_us" not in printed
    assert "vgh" in printed and "rise_gh_us" in printed


@pytest.mark.parametrize("case", sorted(set(ERRORS) - set(PARTIAL_ONLY)))
def test_partial_still_fails_garbled_input(case, tmp_path):
    path = ERRORS[case](tmp_path / "pump.dat")
    result = run_cli("--partial", path)
    assert result.returncode == 2
    assert result.stdout == ""
