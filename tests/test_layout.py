import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hamcap.artwork import Floorplan, LayoutError, Rect, mos  # noqa: E402
from hamcap.schematic import Device, SchematicError, read_cell, write_drawn  # noqa: E402

READER_CASE = """* reader case

.subckt leg D G S B wn=2u fingers=1
XM D G n B sg13_hv_nmos w={wn*fingers} l=0.6u ng={fingers}
XR n S rppd w=1u l=2u
XW D B cparasitic c=1f
.ends leg

.subckt pair A B G VSS
X1 A G mid VSS leg wn=3u fingers=2
X2 mid G B 0 leg
XC A B cap_cmim w={sqrt(96f/1.5e-3)} l=8u
.ends pair
"""

CHECK_CASE = """* check case
.subckt cell A B G VSS
XN1 A G B VSS sg13_hv_nmos w=4u l=0.6u ng=2
XN2 B G A VSS sg13_hv_nmos w=2u l=0.6u
.ends cell
"""


def cell_folder(tmp_path, text):
    (tmp_path / "cell.sp").write_text(text)
    return tmp_path


# netlist reader

def test_reader_flattens_nested_cells_with_parameters(tmp_path):
    ports, devices = read_cell("pair", cell_folder(tmp_path, READER_CASE))
    assert ports == ["A", "B", "G", "VSS"]
    found = {device.name: device for device in devices}
    assert sorted(found) == ["x1.xm", "x1.xr", "x2.xm", "x2.xr", "xc"]

    assert found["x1.xm"].nets == ["A", "G", "x1.n", "VSS"]
    assert found["x1.xm"].params["w"] == pytest.approx(6e-6)
    assert found["x1.xm"].params["ng"] == 2
    assert found["x1.xm"].params["l"] == pytest.approx(0.6e-6)
    assert found["x1.xr"].nets == ["x1.n", "mid"]

    # defaults of the inner cell, ground as VSS
    assert found["x2.xm"].nets == ["mid", "G", "x2.n", "VSS"]
    assert found["x2.xm"].params["w"] == pytest.approx(2e-6)
    assert found["x2.xm"].terminals == {"d": "mid", "g": "G", "s": "x2.n", "b": "VSS"}

    assert found["xc"].params["w"] == pytest.approx(8e-6)
    assert found["xc"].terminals["plus"] == "A"


def test_drawn_schematic_leaves_out_wire_loads_and_isolboxes(tmp_path):
    text = READER_CASE.replace("XC A B", "XISO G A VSS isolbox w=12u l=13u\nXC A B")
    folder = cell_folder(tmp_path, text)
    assert any(device.model == "isolbox" for device in read_cell("pair", folder)[1])
    out = tmp_path / "drawn.sp"
    write_drawn("pair", out, folder)
    drawn = out.read_text().lower()
    assert "cparasitic" not in drawn and "isolbox w=" not in drawn
    assert "sg13_hv_nmos" in drawn and "cap_cmim" in drawn and ".subckt leg" in drawn


@pytest.mark.parametrize("broken, message", [
    ("X2 mid G B 0 leg", "no .ends"),
    ("X2 mid G B 0 bogus", "unknown model"),
    ("X2 mid G 0 leg", "ports"),
    ("X2 mid G B 0 leg wn={2u*}", "cannot evaluate"),
    ("X2 mid G B sg13_hv_nmos w=1u l=0.6u", "with 3 nets"),
    (".if (1 == 1)\nX2 mid G B 0 leg\n.endif", ".if inside"),
])
def test_garbled_netlist_fails(tmp_path, broken, message):
    text = READER_CASE.replace("X2 mid G B 0 leg", broken)
    if message == "no .ends":
        text = text.replace(".ends pair\n", "")
    with pytest.raises(SchematicError, match=message):
        read_cell("pair", cell_folder(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SchematicError, match="no .subckt pair"):
        read_cell("pair", tmp_path)


# the generator's check against the schematic

def floorplan(tmp_path):
    ports, devices = read_cell("cell", cell_folder(tmp_path, CHECK_CASE))
    fp = Floorplan("cell", ports, devices, build=tmp_path / "build")
    for index, port in enumerate(ports):
        fp.label(port, "Metal3", index, 0)
    return fp


def test_check_passes_when_every_device_is_drawn_once(tmp_path):
    fp = floorplan(tmp_path)
    fp.place(fp.mos("xn1"), 0, 0)
    fp.place(fp.mos("xn2"), 10, 0)
    assert fp.check_schematic() == []
    assert fp.check_ports() == []


def test_check_stops_on_a_device_left_out(tmp_path):
    fp = floorplan(tmp_path)
    fp.place(fp.mos("xn1"), 0, 0)
    with pytest.raises(LayoutError, match="xn2 is drawn 0 times"):
        fp.write(tmp_path / "cell.gds")


def test_check_stops_on_a_device_drawn_twice(tmp_path):
    fp = floorplan(tmp_path)
    fp.place(fp.mos("xn1"), 0, 0)
    fp.place(fp.mos("xn1"), 5, 0)
    fp.place(fp.mos("xn2"), 10, 0)
    with pytest.raises(LayoutError, match="xn1 is drawn 2 times"):
        fp.write(tmp_path / "cell.gds")


def test_check_stops_on_a_wrong_width(tmp_path):
    fp = floorplan(tmp_path)
    wide = Device("xn1", "sg13_hv_nmos", ["A", "G", "B", "VSS"], {"w": 6e-6, "l": 0.6e-6, "ng": 2})
    fp.place(mos(fp.library, [wide]), 0, 0)
    fp.place(fp.mos("xn2"), 10, 0)
    with pytest.raises(LayoutError, match=r"xn1: drawn 2 x 3\.0/0\.6 um, schematic ng=2 w=4\.0"):
        fp.write(tmp_path / "cell.gds")


def test_check_stops_on_a_pmos_outside_its_well(tmp_path):
    fp = floorplan(tmp_path)
    fp.netlist["xp"] = Device("xp", "sg13_hv_pmos", ["A", "G", "B", "W"], {"w": 2e-6, "l": 0.5e-6})
    fp.place(fp.mos("xn1"), 0, 0)
    fp.place(fp.mos("xn2"), 10, 0)
    fp.place(fp.mos("xp"), 20, 0)
    assert fp.check_schematic() == ["xp: no n-well of W around it"]
    fp.well("W", 19, -1, 21, 1)
    assert fp.check_schematic() == []


def test_isolated_nmos_inside_a_turned_isolbox(tmp_path):
    fp = floorplan(tmp_path)
    fp.netlist["xq"] = Device("xq", "sg13_hv_nmos", ["A", "G", "B", "pw"], {"w": 2e-6, "l": 0.6e-6})
    fp.netlist["xiso"] = Device("xiso", "isolbox", ["pw", "A", "VSS"], {"w": 30e-6, "l": 12e-6})
    box = fp.isolbox("xiso", turned=True)
    assert box.box == (-1.05, -1.05, 28.95, 10.95)
    assert box.inside == (0, 0, 27.9, 9.9)
    fp.place(fp.mos("xn1"), 0, 0)
    fp.place(fp.mos("xn2"), 50, 0)
    fp.place(fp.mos("xq"), 40, 0)
    assert fp.check_schematic() == ["xq: bulk pw but drawn on the substrate", "xiso is drawn 0 times"]

    fp.groups.pop()
    placed = fp.place(box, 10, 20)
    fp.place(fp.mos("xq"), placed.inside[0] + 2, placed.inside[1] + 2)
    assert fp.check_schematic() == ["the ring of xiso carries no route of A"]

    # a ring that LVS cannot see must at least be wired to its net
    strip = next(rect for rect in placed.rects if rect.layer == "Metal3" and rect.net == "A")
    fp.wire("A", "Metal4", strip.x0, strip.y0, strip.x0 + 1, strip.y1 + 5)
    assert fp.check_schematic() == []


def test_check_finds_nets_too_close(tmp_path):
    fp = floorplan(tmp_path)
    fp.wire("A", "Metal3", 0, 0, 1, 1)
    fp.wire("B", "Metal3", 1.1, 0, 2, 1)
    fp.wire("A", "Metal3", 0, 2, 1, 3)
    assert fp.check_nets() == ["Metal3: A and B 0.100 um apart at (0.00, 0.00)"]


def test_free_x_keeps_clear_of_other_nets(tmp_path):
    fp = floorplan(tmp_path)
    fp.trunk("B", 1.0, 0, 5)
    x = fp.free_x("A", 0.0, 3.0, 0, 5, prefer=1.0)
    assert Rect("Metal4", x - 0.2, 0, x + 0.2, 5).gap(Rect("Metal4", 0.8, 0, 1.2, 5)) >= 0.24 - 1e-9
    with pytest.raises(LayoutError, match="no room"):
        fp.free_x("A", 0.6, 1.4, 0, 5)


# dressing on the kit's PCells, one small KLayout run

DRESS_CASE = """* dressing case
.subckt cell A B G VSS
XSHORT A G B VSS sg13_hv_nmos w=0.3u l=3u
XLEAN B G A VSS sg13_hv_nmos w=20u l=0.6u ng=4
.ends cell
"""


def test_dressing_of_short_and_lean_devices(tmp_path):
    ports, devices = read_cell("cell", cell_folder(tmp_path, DRESS_CASE))
    fp = Floorplan("cell", ports, devices, build=tmp_path / "build")
    short, lean = fp.mos("xshort"), fp.mos("xlean", bands=["A", "B"], lean=True)
    fp.realise([short, lean])

    # a finger too short for bands gets a pad below it for each stripe
    pads = [rect for rect in short.rects if rect.layer == "Metal3" and rect.y1 < 0]
    assert sorted(rect.net for rect in pads) == ["A", "B"]
    assert [rect.net for rect in short.rects if rect.layer == "Metal3" and rect.y0 > 0.3] == ["G"]

    # a lean stripe reaches Metal2 only under its own band
    bands = {rect.net: rect for rect in lean.rects if rect.layer == "Metal3" and rect.net in ("A", "B")}
    stripes = [rect for rect in lean.rects if rect.layer == "Metal2" and rect.net in ("A", "B")]
    assert len(stripes) == 5
    for stripe in stripes:
        band = bands[stripe.net]
        assert band.y0 - 1e-6 <= stripe.y0 and stripe.y1 <= band.y1 + 1e-6


def test_conditional_outside_the_drawn_cell_is_read(tmp_path):
    text = READER_CASE + """
.subckt spare A B
.if (1 == 1)
XA A B cap_cmim w=8u l=8u
.endif
.ends spare
"""
    ports, devices = read_cell("pair", cell_folder(tmp_path, text))
    assert len(devices) == 5
    with pytest.raises(SchematicError, match=".if inside .subckt spare"):
        read_cell("spare", tmp_path)


# planted layout fault

FAULTS = Path(__file__).resolve().parent / "faults"


@pytest.mark.parametrize("name", ["s3_gate_open"])
def test_planted_fault_applies_to_a_copy(tmp_path, name):
    patch = FAULTS / f"{name}.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    root = Path(__file__).resolve().parents[1]
    (tmp_path / "hamcap").mkdir()
    script = tmp_path / "hamcap" / "layout.py"
    script.write_text((root / "hamcap" / "layout.py").read_text())
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert script.read_text() != (root / "hamcap" / "layout.py").read_text()
    compile(script.read_text(), str(script), "exec")


# the whole core's generic placement

def test_left_edge_shares_levels_only_between_apart_spans():
    from hamcap.layout import left_edge
    levels, count = left_edge([("a", 0, 10), ("b", 5, 20), ("c", 11.5, 30), ("d", 21, 25)])
    assert count == 2
    assert levels["a"] == levels["c"] and levels["b"] == levels["d"] and levels["a"] != levels["b"]


ISOLATED_CASE = """* isolated case
.subckt inner A G RAIL VSS
XN A G RAIL RAIL sg13_hv_nmos w=2u l=0.6u
XISO RAIL VSS VSS isolbox w=12u l=10u
.ends inner

.subckt cell A B G RAIL VSS
X1 A G RAIL VSS inner
X2 B G RAIL VSS inner
XP A G B VSS sg13_hv_pmos w=2u l=0.5u
.ends cell
"""


def test_each_nmos_goes_to_the_isolbox_of_its_own_cell(tmp_path):
    from hamcap.layout import domains_of
    ports, devices = read_cell("cell", cell_folder(tmp_path, ISOLATED_CASE))
    fp = Floorplan("cell", ports, devices, build=tmp_path / "build")
    domains, caps = domains_of(fp, list(fp.netlist))
    assert domains[("iso", "x1.xiso")] == ["x1.xn"]
    assert domains[("iso", "x2.xiso")] == ["x2.xn"]
    assert domains[("well", "VSS", "sg13_hv_pmos")] == ["xp"]
    assert caps == []


def test_an_isolbox_drawn_larger_is_recorded_and_checked(tmp_path):
    ports, devices = read_cell("cell", cell_folder(tmp_path, ISOLATED_CASE))
    fp = Floorplan("cell", ports, devices, build=tmp_path / "build")
    with pytest.raises(LayoutError, match="smaller than the schematic"):
        fp.isolbox("x1.xiso", size=(10.0, 10.0))
    box = fp.isolbox("x1.xiso", size=(20.0, 10.0))
    assert fp.enlarged == {"x1.xiso": (20.0, 10.0)}
    fp.place(box, 0, 0)
    problems = fp.check_schematic()
    assert not any(problem.startswith("x1.xiso: drawn") for problem in problems)
    fp.enlarged.clear()
    assert any(problem.startswith("x1.xiso: drawn") for problem in fp.check_schematic())
