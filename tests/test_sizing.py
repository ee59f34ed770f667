import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hamcap import sizing  # noqa: E402
from hamcap.sizing import SizingError  # noqa: E402


def test_width_for_ron():
    assert sizing.width_for_ron(13400.0, 25.0) == 536
    assert sizing.width_for_ron(5000.0, 25.0) == 200
    assert sizing.width_for_ron(5001.0, 25.0) == 201


@pytest.mark.parametrize("ron_width, target", [(0.0, 25.0), (-1.0, 25.0), (math.nan, 25.0), (5000.0, 0.0)])
def test_width_for_ron_rejects_bad_input(ron_width, target):
    with pytest.raises(SizingError):
        sizing.width_for_ron(ron_width, target)


def test_balance_width_closed_form():
    # W^2 = I^2 RonW / (QgW V f) = 1e-6 * 1e4 / (1e-15 * 1 * 1e7) = 1e6
    width = sizing.balance_width(1e-3, 1e4, 1e-15, 1.0, 1e7)
    assert width == pytest.approx(1000.0)

    terms = (1e-3, 1e4, 1e-15, 1.0, 1e7)
    loss = sizing.switch_loss(width, *terms)
    assert loss < sizing.switch_loss(0.9 * width, *terms)
    assert loss < sizing.switch_loss(1.1 * width, *terms)
    assert 1e-6 * 1e4 / width == pytest.approx(1e-15 * width * 1.0 * 1e7)


def test_balance_width_rejects_zero_charge():
    with pytest.raises(SizingError):
        sizing.balance_width(1e-3, 1e4, 0.0, 1.0, 1e7)


def test_settling_and_rms():
    assert sizing.settling_resistance(5e6, 200e-12) == pytest.approx(50.0)
    assert sizing.rms_current(600e-6, 0.5) == pytest.approx(600e-6 * math.sqrt(2))
    with pytest.raises(SizingError):
        sizing.rms_current(600e-6, 0.0)


def test_read_measures(tmp_path):
    path = tmp_path / "switches.txt"
    path.write_text("id_s1 -8.6E-05\nqg_s1 2.9E-14\n")
    assert sizing.read_measures(path, ["id_s1", "qg_s1"]) == {"id_s1": -8.6e-5, "qg_s1": 2.9e-14}


@pytest.mark.parametrize("text", [
    "id_s1 -8.6E-05\n",
    "id_s1 -8.6E-05\nqg_s1\n",
    "id_s1 -8.6E-05\nqg_s1 $&qg_s1\n",
    "id_s1 -8.6E-05\nqg_s1 nan\n",
    "id_s1 -8.6E-05\nqg_s1 2.9E-14\nqg_s1 2.9E-14\n",
    "Error: no such vector qg_s1\n",
    "",
])
def test_read_measures_rejects_garbled(tmp_path, text):
    path = tmp_path / "switches.txt"
    path.write_text(text)
    with pytest.raises(SizingError):
        sizing.read_measures(path, ["id_s1", "qg_s1"])


def test_missing_outputs_raise(tmp_path):
    with pytest.raises(SizingError):
        sizing.read_measures(tmp_path / "absent.txt", ["id_s1"])
    with pytest.raises(SizingError):
        sizing.read_columns(tmp_path / "absent.dat", ["a_ids"])


def test_read_columns(tmp_path):
    path = tmp_path / "gmid.dat"
    path.write_text(" v-sweep a_ids a_gm\n 1.0e-01 1.0e-09 2.0e-08\n 2.0e-01 4.0e-09 7.0e-08\n")
    columns = sizing.read_columns(path, ["a_ids", "a_gm"])
    assert list(columns["scale"]) == [0.1, 0.2]
    assert list(columns["a_gm"]) == [2e-8, 7e-8]


@pytest.mark.parametrize("text", [
    " v-sweep a_ids a_gm\n",
    " v-sweep a_ids\n 1.0e-01 1.0e-09\n",
    " v-sweep a_ids a_gm\n 1.0e-01 1.0e-09\n",
    " v-sweep a_ids a_gm\n 1.0e-01 1.0e-09 x\n",
    " v-sweep a_ids a_gm\n 1.0e-01 1.0e-09 inf\n",
])
def test_read_columns_rejects_garbled(tmp_path, text):
    path = tmp_path / "gmid.dat"
    path.write_text(text)
    with pytest.raises(SizingError):
        sizing.read_columns(path, ["a_ids", "a_gm"])


def write_switch_measures(folder, corner, current_scale=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for switch in sizing.SWITCHES:
        bias = switch.bias(sizing.CORNERS[corner])
        lines += [
            f"id_{switch.key} {-switch.polarity * 1e-4 * current_scale:e}",
            f"qg_{switch.key} {switch.polarity * 3e-14:e}",
            f"vg_{switch.key} {bias.gate:e}",
        ]
    (folder / "switches.txt").write_text("\n".join(lines) + "\n")


def switch_folders(tmp_path, current_scale=1.0):
    folders = {}
    for corner in sizing.SWITCH_CORNERS:
        folders[f"switch_{corner}"] = tmp_path / corner
        scale = current_scale if corner == "ss_cold" else 1.0
        write_switch_measures(tmp_path / corner, corner, scale)
    return folders


def test_collect_switches(tmp_path):
    results = sizing.collect_switches(switch_folders(tmp_path))
    first = results[0]
    assert first.ron_width["tt"] == pytest.approx(0.05 / 1e-4 * sizing.PROBE_WIDTH_UM)
    assert first.charge_width["tt"] == pytest.approx(3e-15)
    assert first.width == sizing.width_for_ron(first.ron_width["ss_cold"], first.switch.target)


def test_collect_switches_rejects_zero_current(tmp_path):
    with pytest.raises(SizingError):
        sizing.collect_switches(switch_folders(tmp_path, current_scale=0.0))


def test_collect_switches_rejects_reversed_current(tmp_path):
    with pytest.raises(SizingError):
        sizing.collect_switches(switch_folders(tmp_path, current_scale=-1.0))


def test_decks_use_one_thread(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    for deck in (sizing.gmid_deck(sizing.CORNERS["tt"]), sizing.switch_deck(sizing.CORNERS["ss_cold"])):
        assert "set num_threads=1" in deck
        assert "/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" in deck
    assert "mos_ss" in sizing.switch_deck(sizing.CORNERS["ss_cold"])
