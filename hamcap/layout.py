"""Draw a block of the Hamcap core from its netlist.

    python3 -m hamcap.layout core_trial build/gds/core_trial.gds
"""

import argparse
import sys

from hamcap.artwork import Floorplan, LayoutError, common_centroid, pin, slots
from hamcap.schematic import read_cell, write_drawn

# Vertical pitch of channel tracks, and the gaps that the well rules set.
# A well of 3 um or more gets a buried n-layer 1 um beyond it, which must
# keep 1 um from unrelated N+ (NBL.e), 0.5 um from unrelated P+ (NBL.f) and
# 3.2 um from another net's buried layer (NBL.c).
TRACK = 0.64
WELL_TO_NMOS = 2.0
WELL_TO_PTAP = 1.6
WELL_TO_WELL = 5.2


def shifter_and_s8(fp, x, y):
    """The VBST shifter driving S8: an nmos row with its gates up, a channel
    of four tracks, and a pmos row in the VBST well with its gates down.
    Columns pair each nmos with the pmos of the same stage."""
    columns = [
        (fp.mos("xhinv.xin", reach=0.6), [fp.mos("xhinv.xip", sides=["bottom"], bands=["xhinv.in_b", "VDD"], reach=0.6)]),
        (fp.mos("xhinv.xln1", "xhinv.xln2", gates=common_centroid(2),
                stripes=["xhinv.latch_b", "VSS", "xhinv.latch", "VSS", "xhinv.latch_b"],
                bands=["VSS", "xhinv.latch_b", "xhinv.latch"], reach=0.4),
         [fp.mos("xhinv.xlp1", sides=["bottom"], bands=["xhinv.latch_b", "VBST"], reach=0.1),
          fp.mos("xhinv.xlp2", sides=["bottom"], bands=["xhinv.latch", "VBST"], reach=0.1)]),
        (fp.mos("xhinv.xb1n"), [fp.mos("xhinv.xb1p", sides=["bottom"], bands=["xhinv.out_1", "VBST"])]),
        (fp.mos("xhinv.xb3n"), [fp.mos("xhinv.xb3p", sides=["bottom"], bands=["xhinv.outb_1", "VBST"])]),
        (fp.mos("xhinv.xb2n"), [fp.mos("xhinv.xb2p", sides=["bottom"], bands=["inv_h", "VBST"])]),
        (fp.mos("xhinv.xb4n"), [fp.mos("xhinv.xb4p", sides=["bottom"], bands=["inv_hb", "VBST"])]),
        (fp.mos("xs8.xdn"), [fp.mos("xs8.xdp", sides=["bottom"], bands=["gate_8", "VBST"])]),
        (fp.mos("xs8.xs"), []),
    ]
    fp.realise([group for nmos, pmos in columns for group in [nmos, *pmos]])

    # rows: nmos tops on one line, pmos bottoms on another
    tallest = max(nmos.layout["finger"] for nmos, _ in columns)
    nmos_top = y + 1.0 + 0.5 + 0.52 + tallest
    channel = [nmos_top + 0.48 + 0.24 + 0.2 + i * TRACK for i in range(4)]
    pmos_bottom = channel[-1] + 0.2 + 0.24 + 0.48
    well_bottom = pmos_bottom - 0.62
    assert well_bottom >= nmos_top + WELL_TO_NMOS

    nmos_row, pmos_row = [], []
    left = x
    for index, (nmos, pmos) in enumerate(columns):
        placed_n = fp.put(nmos, left - nmos.box[0], nmos_top - nmos.layout["finger"])
        # Each pmos sits on its nmos's origin, so that risers cross both. The
        # latch's pmos pair sits right of the three risers that only reach
        # the nmos pair (INV, in_b, VSS).
        origin = placed_n.origin[0]
        placed_p = []
        for offset, group in zip([0.0] if len(pmos) == 1 else [1.65, 1.65 + 1.57], pmos):
            placed_p.append(fp.put(group, origin + offset, pmos_bottom))
        nmos_row.append(placed_n)
        pmos_row.append(placed_p)
        right = max([placed_n.box[2]] + [group.box[2] for group in placed_p])
        # the VDD well of the input inverter keeps clear of the VBST well
        left = right + (WELL_TO_WELL if index == 0 else 0.4)

    # substrate ties and the VSS rail under the nmos row
    end = max(group.box[2] for group in nmos_row)
    fp.place(fp.tie("ptap1", end - x, 1.0, "VSS"), x, y)
    fp.wire("VSS", "Metal3", x, y - 3.0, end, y + 0.84)
    for group in nmos_row:
        band = pin(group, "VSS")
        if band.y0 == min(rect.y0 for rect in group.rects if rect.layer == "Metal3"):
            fp.wire("VSS", "Metal3", band.x0, y + 0.5, band.x1, band.y0 + 0.1)

    # wells and their ties
    top = max(group.box[3] for groups in pmos_row for group in groups)
    vdd = pmos_row[0][0]
    vdd_tie = fp.place(fp.tie("ntap1", vdd.box[2] - vdd.box[0], 1.0, "VDD"), vdd.box[0], vdd.box[3] + 0.3)
    fp.well("VDD", vdd.box[0], well_bottom, vdd.box[2], vdd_tie.box[3])
    vbst_left = pmos_row[1][0].box[0]
    vbst_right = max(group.box[2] for groups in pmos_row for group in groups)
    vbst_tie = fp.place(fp.tie("ntap1", vbst_right - vbst_left, 1.0, "VBST"), vbst_left, top + 0.3)
    fp.well("VBST", vbst_left, well_bottom, vbst_right, vbst_tie.box[3])
    for groups in pmos_row:
        for group in groups:
            band = pin(group, group.bulk, -1)
            tie_pin = vdd_tie if group.bulk == "VDD" else vbst_tie
            fp.wire(group.bulk, "Metal3", band.x0, band.y1 - 0.1, band.x1, tie_pin.box[1] + 0.5)

    # channel tracks, then risers
    n, p = nmos_row, pmos_row
    track = {}

    def run(net, level, x0, x1):
        track[net] = fp.track(net, channel[level], x0 - 0.2, x1 + 0.2)

    s0, s1 = slots([n[0], p[0][0]], 2), slots([n[1]], 3, spread=False)
    p1a, p1b = slots(p[1][:1], 2), slots(p[1][1:], 2)
    s2, s3, s4, s5, s6 = (slots([n[i], p[i][0]], 2) for i in range(2, 7))
    s7 = slots([n[7]], 1)
    run("INV", 0, s0[0], s1[0])
    run("xhinv.in_b", 1, s0[1], s1[1])
    run("xhinv.latch", 2, min(p1a[1], p1b[0]), s2[0])
    run("xhinv.latch_b", 3, min(p1a[0], p1b[1]), s3[0])
    run("xhinv.out_1", 0, s2[1], s4[0])
    run("xhinv.outb_1", 1, s3[1], s5[0])
    run("inv_hb", 2, s5[1], s6[0])
    run("inv_h", 3, s4[1], s4[1])
    run("gate_8", 0, s6[1], s7[0])

    fp.riser("INV", s0[0])
    fp.riser("xhinv.in_b", s0[1])
    fp.riser("INV", s1[0])
    fp.riser("xhinv.in_b", s1[1])
    fp.riser("VSS", s1[2], high=nmos_top)
    fp.riser("xhinv.latch_b", p1a[0])
    fp.riser("xhinv.latch", p1a[1])
    fp.riser("xhinv.latch_b", p1b[1])
    fp.riser("xhinv.latch", p1b[0])
    for net_gate, net_out, (a, b) in (("xhinv.latch", "xhinv.out_1", s2), ("xhinv.latch_b", "xhinv.outb_1", s3),
                                      ("xhinv.out_1", "inv_h", s4), ("xhinv.outb_1", "inv_hb", s5),
                                      ("inv_hb", "gate_8", s6)):
        fp.riser(net_gate, a)
        fp.riser(net_out, b)
    fp.riser("gate_8", s7[0])

    # S8's drain: a wide pad over its band for the flying node
    s8 = n[7]
    drain = pin(s8, "A1")
    fp.wire("A1", "Metal4", drain.x0, drain.y0, drain.x1, drain.y1)

    fp.label("INV", "Metal3", track["INV"].x0 + 0.2, channel[0])
    fp.label("VDD", "Metal3", (vdd_tie.box[0] + vdd_tie.box[2]) / 2, (vdd_tie.box[1] + vdd_tie.box[3]) / 2)
    fp.label("VBST", "Metal3", vbst_tie.box[0] + 1, (vbst_tie.box[1] + vbst_tie.box[3]) / 2)
    fp.label("A1", "Metal4", (drain.x0 + drain.x1) / 2, (drain.y0 + drain.y1) / 2)
    fp.label("VSS", "Metal3", x + 1, y - 1.5)
    return (x, y - 3.0, end, vbst_tie.box[3]), track


def coupling_pair(fp, x, y, track):
    """The matched coupling capacitors, two units each, stacked ABBA in one
    column. Each capacitor's pads sit in its own column, so its two risers
    pass the other's units, and the shifter's channel tracks run out to them."""
    units = []
    for name, column in (("xck", 0), ("xckb", 1), ("xckb", 1), ("xck", 0)):
        units.append(fp.place(fp.passive(name, units=2, column=column), x, y))
        y = units[-1].box[3] + 1.0
    a, b = units[0], units[1]
    for net, unit in (("inv_h", a), ("inv_hb", b)):
        left = pin(unit, net)
        centre = (left.x0 + left.x1) / 2
        fp.track(net, (track[net].y0 + track[net].y1) / 2, track[net].x1 - 0.4, centre + 0.2)
        fp.riser(net, centre)
    for net, unit in (("K", a), ("KB", b)):
        right = pin(unit, net)
        fp.riser(net, (right.x0 + right.x1) / 2)
        fp.label(net, "Metal3", (right.x0 + right.x1) / 2, (right.y0 + right.y1) / 2)
    return units


def switch_in_guarded_well(fp, x, y):
    """The 400 um pmos with its well selector in one n-well, inside an n-tap
    ring on the well and a p-tap ring on VSS."""
    switch = fp.mos("xs2", bands=["VIN", "A2"])
    select_a = fp.mos("xw2.xpa", sides=["bottom"], bands=["A2", "well_2"])
    select_b = fp.mos("xw2.xpb", sides=["bottom"], bands=["VIN", "well_2"])
    fp.realise([switch, select_a, select_b])

    # inside the rings, from the switch's active corner at (x0, y0)
    ring = 1.0
    x0 = x + ring + WELL_TO_PTAP + 0.24 + ring + 0.62 + 0.62
    y0 = y + ring + WELL_TO_PTAP + 0.24 + ring + 0.62 + 0.62
    big = fp.put(switch, x0, y0)
    vin_track = y0 + 10.48 + 0.24 + 0.2
    selectors_y = vin_track + 0.2 + 0.24 + 0.48 + 0.1
    sa = fp.put(select_a, x0 + 2.0, selectors_y)
    sb = fp.put(select_b, sa.box[2] + 1.0 - select_b.box[0], selectors_y)

    inside = (big.box[0], big.box[1], big.box[2], max(sa.box[3], sb.box[3]))
    well_ring = fp.ring("ntap1", inside, ring, "well_2", gap=0.0)
    well = fp.well("well_2", well_ring[0] - 0.24, well_ring[1] - 0.24, well_ring[2] + 0.24, well_ring[3] + 0.24)
    guard = fp.ring("ptap1", (well.x0, well.y0, well.x1, well.y1), ring, "VSS", gap=WELL_TO_PTAP)

    # A2 and VIN straps over the switch's bands
    a2, vin = pin(big, "A2"), pin(big, "VIN")
    a2_strap = fp.wire("A2", "Metal4", a2.x0, a2.y0, a2.x1 - 5.0, a2.y1)
    vin_strap = fp.wire("VIN", "Metal4", vin.x0, vin.y0, guard[2] + 3.0, vin.y1)

    # selectors: A2 and VIN to their pins, the drains to the well ring
    xa, xb = slots([sa], 2), slots([sb], 2)
    edge = a2.x1 - 2.0
    fp.track("VIN", vin_track, xa[1] - 0.2, edge + 0.2)
    fp.riser("VIN", edge, low=vin.y0)
    fp.riser("A2", xa[0], low=a2.y0)
    fp.riser("VIN", xa[1], low=vin_track - 0.2)
    fp.riser("A2", xb[1], low=a2.y0)
    fp.riser("VIN", xb[0], low=vin_track - 0.2)
    for group in (sa, sb):
        band = pin(group, "well_2")
        fp.wire("well_2", "Metal3", band.x0, band.y1 - 0.1, band.x1, well_ring[3] - 0.5)

    fp.label("A2", "Metal4", (a2_strap.x0 + a2_strap.x1) / 2, (a2_strap.y0 + a2_strap.y1) / 2)
    fp.label("VIN", "Metal4", vin_strap.x0 + 5.0, (vin_strap.y0 + vin_strap.y1) / 2)
    gate = pin(big, "G2")
    fp.label("G2", "Metal3", gate.x0 + 1.0, (gate.y0 + gate.y1) / 2)
    return guard, vin_strap


def isolated_nmos(fp, x, y):
    """An nmos in the kit's isolated p-well, whose well follows the lower of
    its terminals through two small selectors, with a p-tap on that node."""
    box = fp.isolbox(length=13.0, width=12.0, isosub="q_well", nwell="VIN")
    switch = fp.mos("xq", bands=["QB", "QA"])
    select_1 = fp.mos("xqw1", bands=["q_well", "QB"])
    select_2 = fp.mos("xqw2", bands=["q_well", "QA"])
    fp.realise([switch, select_1, select_2])

    placed = fp.place(box, x, y)
    ix, iy = placed.inside[:2]
    # Every active area inside keeps 1.24 um inside the buried layer (nmosi.b)
    fp.place(fp.tie("ptap1", placed.inside[2] - ix - 1.4, 1.0, "q_well"), ix + 0.7, iy + 0.7)
    top = iy + 7.6
    q = fp.put(switch, ix + 1.2, top - 5.0)
    q1 = fp.put(select_1, ix + 6.1, top - 2.0)
    q2 = fp.put(select_2, q1.box[2] + 0.3 - select_2.box[0], top - 2.0)
    for group in (q1, q2):
        band = pin(group, "q_well")
        fp.wire("q_well", "Metal3", band.x0, iy + 1.2, band.x1, band.y0 + 0.1)

    tracks = {"QA": top + 0.48 + 0.24 + 0.2, "QB": top + 0.48 + 0.24 + 0.2 + TRACK}
    sq, s1, s2 = slots([q], 2), slots([q1], 2), slots([q2], 2)
    fp.track("QA", tracks["QA"], sq[1] - 0.2, s2[1] + 0.2)
    fp.track("QB", tracks["QB"], sq[0] - 0.2, s2[0] + 0.2)
    fp.riser("QA", sq[1])
    fp.riser("QB", sq[0])
    fp.riser("QA", s1[0])
    fp.riser("QB", s1[1])
    fp.riser("QB", s2[0])
    fp.riser("QA", s2[1])

    fp.label("QA", "Metal3", sq[1], tracks["QA"])
    fp.label("QB", "Metal3", sq[0], tracks["QB"])
    gate = pin(q, "QG")
    fp.label("QG", "Metal3", (gate.x0 + gate.x1) / 2, (gate.y0 + gate.y1) / 2)
    return placed


def core_trial(fp):
    # shifter and S8 at the bottom, the guarded pmos above, the isolated
    # nmos to its right on the VIN strap
    block, track = shifter_and_s8(fp, 3.0, 0.0)
    coupling_pair(fp, block[2] + 3.0, 1.0, track)
    guard, vin_strap = switch_in_guarded_well(fp, 0.0, block[3] + 2.6)
    iso = isolated_nmos(fp, guard[2] + WELL_TO_WELL, vin_strap.y0 - 0.05)

    # VSS from the rail under the shifter up the guard ring's left side
    fp.wire("VSS", "Metal3", guard[0], -3.0, 3.5, 0.84)
    fp.riser("VSS", guard[0] + 0.5, width=0.6)

    # the isolated well's n-ring to VIN
    ring = pin(iso, "VIN")
    fp.wire("VIN", "Metal4", vin_strap.x1 - 1.0, vin_strap.y0, ring.x0 + 3.0, ring.y1)


BLOCKS = {"core_trial": core_trial}


def draw(cell, out):
    ports, devices = read_cell(cell)
    fp = Floorplan(cell, ports, devices)
    BLOCKS[cell](fp)
    fp.stitch()
    fp.write(out)
    write_drawn(cell, str(out).rsplit(".", 1)[0] + ".sp")
    return fp


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell", choices=sorted(BLOCKS))
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        fp = draw(args.cell, args.out)
    except LayoutError as error:
        sys.exit(f"layout: {error}")
    x0, y0, x1, y1 = fp.area()
    print(f"{args.cell}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(fp.netlist)} devices")


if __name__ == "__main__":
    main()
