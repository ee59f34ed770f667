"""Draw a block of the Hamcap core from its netlist.

    python3 -m hamcap.layout core_trial build/gds/core_trial.gds
"""

import argparse
import math
import sys
from collections import defaultdict

from hamcap.artwork import WIDE_SPACE, Floorplan, LayoutError, Rect, common_centroid, pin, slots, snap, um
from hamcap.schematic import SchematicError, read_cell, write_drawn

# Vertical pitch of channel tracks, and the gaps that the well rules set.
# A well of 3 um or more gets a buried n-layer 1 um beyond it, which must
# keep 1 um from unrelated N+ (NBL.e), 0.5 um from unrelated P+ (NBL.f) and
# 3.2 um from another net's buried layer (NBL.c).
TRACK = 0.64
WELL_TO_NMOS = 2.0
WELL_TO_PTAP = 1.6
WELL_TO_WELL = 5.2
MIM_AREA = 5625.0  # MIM.g, largest plate of one device


def parts(fp, name):
    """Helpers for one instance: its device names, and the net on a terminal of one of its devices."""
    def part(local):
        return f"{name}.{local}"

    def net(local, terminal):
        return fp.device(part(local)).terminals[terminal]
    return part, net


def shifter_and_s8(fp, x, y, shifter="xhinv", switch="xs8"):
    """The VBST shifter driving S8: an nmos row with its gates up, a channel
    of four tracks, and a pmos row in the VBST well with its gates down.
    Columns pair each nmos with the pmos of the same stage."""
    part, net = parts(fp, shifter)
    own, own_net = parts(fp, switch)
    control, in_b, vss, vdd = net("xin", "g"), net("xin", "d"), net("xin", "s"), net("xip", "s")
    latch, latch_b, vbst = net("xln2", "d"), net("xln1", "d"), net("xlp1", "s")
    out_1, outb_1, out, outb = (net(local, "d") for local in ("xb1n", "xb3n", "xb2n", "xb4n"))
    gate, flying = own_net("xdn", "d"), own_net("xs", "d")
    columns = [
        (fp.mos(part("xin"), reach=0.6), [fp.mos(part("xip"), sides=["bottom"], bands=[in_b, vdd], reach=0.6)]),
        (fp.mos(part("xln1"), part("xln2"), gates=common_centroid(2),
                stripes=[latch_b, vss, latch, vss, latch_b],
                bands=[vss, latch_b, latch], reach=0.4),
         [fp.mos(part("xlp1"), sides=["bottom"], bands=[latch_b, vbst], reach=0.1),
          fp.mos(part("xlp2"), sides=["bottom"], bands=[latch, vbst], reach=0.1)]),
        (fp.mos(part("xb1n")), [fp.mos(part("xb1p"), sides=["bottom"], bands=[out_1, vbst])]),
        (fp.mos(part("xb3n")), [fp.mos(part("xb3p"), sides=["bottom"], bands=[outb_1, vbst])]),
        (fp.mos(part("xb2n")), [fp.mos(part("xb2p"), sides=["bottom"], bands=[out, vbst])]),
        (fp.mos(part("xb4n")), [fp.mos(part("xb4p"), sides=["bottom"], bands=[outb, vbst])]),
        (fp.mos(own("xdn")), [fp.mos(own("xdp"), sides=["bottom"], bands=[gate, vbst])]),
        (fp.mos(own("xs"), lean=True), []),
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
    fp.place(fp.tie("ptap1", end - x, 1.0, vss), x, y)
    fp.wire(vss, "Metal3", x, y - 3.0, end, y + 0.84)
    for group in nmos_row:
        band = pin(group, vss)
        if band.y0 == min(rect.y0 for rect in group.rects if rect.layer == "Metal3"):
            fp.wire(vss, "Metal3", band.x0, y + 0.5, band.x1, band.y0 + 0.1)

    # wells and their ties
    top = max(group.box[3] for groups in pmos_row for group in groups)
    inverter = pmos_row[0][0]
    vdd_tie = fp.place(fp.tie("ntap1", inverter.box[2] - inverter.box[0], 1.0, vdd), inverter.box[0], inverter.box[3] + 0.3)
    fp.well(vdd, inverter.box[0], well_bottom, inverter.box[2], vdd_tie.box[3])
    vbst_left = pmos_row[1][0].box[0]
    vbst_right = max(group.box[2] for groups in pmos_row for group in groups)
    vbst_tie = fp.place(fp.tie("ntap1", vbst_right - vbst_left, 1.0, vbst), vbst_left, top + 0.3)
    fp.well(vbst, vbst_left, well_bottom, vbst_right, vbst_tie.box[3])
    for groups in pmos_row:
        for group in groups:
            band = pin(group, group.bulk, -1)
            tie_pin = vdd_tie if group.bulk == vdd else vbst_tie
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
    run(control, 0, s0[0], s1[0])
    run(in_b, 1, s0[1], s1[1])
    run(latch, 2, min(p1a[1], p1b[0]), s2[0])
    run(latch_b, 3, min(p1a[0], p1b[1]), s3[0])
    run(out_1, 0, s2[1], s4[0])
    run(outb_1, 1, s3[1], s5[0])
    run(outb, 2, s5[1], s6[0])
    run(out, 3, s4[1], s4[1])
    run(gate, 0, s6[1], s7[0])

    fp.riser(control, s0[0])
    fp.riser(in_b, s0[1])
    fp.riser(control, s1[0])
    fp.riser(in_b, s1[1])
    fp.riser(vss, s1[2], high=nmos_top)
    fp.riser(latch_b, p1a[0])
    fp.riser(latch, p1a[1])
    fp.riser(latch_b, p1b[1])
    fp.riser(latch, p1b[0])
    for net_gate, net_out, (a, b) in ((latch, out_1, s2), (latch_b, outb_1, s3),
                                      (out_1, out, s4), (outb_1, outb, s5),
                                      (outb, gate, s6)):
        fp.riser(net_gate, a)
        fp.riser(net_out, b)
    fp.riser(gate, s7[0])

    # S8's drain: a thin strap over its band for the flying node
    s8 = n[7]
    band = pin(s8, flying)
    middle = (band.y0 + band.y1) / 2
    drain = fp.wire(flying, "Metal4", band.x0, middle - 0.3, band.x1, middle + 0.3)

    fp.label(control, "Metal3", track[control].x0 + 0.2, channel[0])
    fp.label(vdd, "Metal3", (vdd_tie.box[0] + vdd_tie.box[2]) / 2, (vdd_tie.box[1] + vdd_tie.box[3]) / 2)
    fp.label(vbst, "Metal3", vbst_tie.box[0] + 1, (vbst_tie.box[1] + vbst_tie.box[3]) / 2)
    fp.label(flying, "Metal4", (drain.x0 + drain.x1) / 2, (drain.y0 + drain.y1) / 2)
    fp.label(vss, "Metal3", x + 1, y - 1.5)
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
    switch = fp.mos("xs2", bands=["VIN", "A2"], lean=True)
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
    box = fp.isolbox("xqiso")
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


def s5_with_driver(fp, x, y, name="xs5"):
    """S5 and its static driver. The driver's nmos lie in the isolated p-well
    on VNDD, turned to run along the bottom; six channel tracks lie over its
    ring, and the pmos row and the 400 um switch share one n-well on VIN
    above them. The VDD input inverter stands at the left, its pmos in a
    well of its own."""
    part, net = parts(fp, name)
    vin, vndd, vdd, vss = net("xs", "s"), net("xln1", "s"), net("xip", "s"), net("xin", "s")
    out, gate = net("xs", "d"), net("xs", "g")
    latch, latch_b, drive = net("xln1", "d"), net("xln2", "d"), net("xb1n", "d")
    on, on_b = net("xin", "g"), net("xin", "d")

    box = fp.isolbox(part("xiso"), turned=True)
    nmos = [fp.mos(part("xln1")), fp.mos(part("xln2")),
            fp.mos(part("xb1n"), bands=[vndd, drive], reach=0.6), fp.mos(part("xb2n"), bands=[vndd, gate])]
    pmos = [fp.mos(part(local), sides=["bottom"], bands=[net(local, "d"), vin]) for local in ("xlp1", "xlp2", "xb1p", "xb2p")]
    inverter = [fp.mos(part("xin"), reach=0.6), fp.mos(part("xip"), sides=["bottom"], bands=[on_b, vdd], reach=0.6)]
    switch = fp.mos(part("xs"), sides=["bottom"], bands=[vin, out], lean=True)
    fp.realise(nmos + pmos + inverter + [switch])

    # the isolated well right of the inverter, nmos tops on one line
    iso = fp.place(box, x + inverter[0].width + WELL_TO_NMOS + 0.2, y)
    ix, iy, ix1, iy1 = iso.inside
    top = iy + 7.6
    vndd_tie = fp.place(fp.tie("ptap1", ix1 - ix - 1.4, 1.0, vndd), ix + 0.7, iy + 0.7)
    placed_n, left = [], ix + 1.2
    for group in nmos:
        placed_n.append(fp.put(group, left - group.box[0], top - group.layout["finger"]))
        left = placed_n[-1].box[2] + 1.0
    for group in placed_n:
        foot = pin(group, vndd)
        fp.wire(vndd, "Metal3", foot.x0, vndd_tie.box[1] + 0.5, foot.x1, foot.y0 + 0.1)

    # inverter column, its nmos on a substrate tie
    inverter_n = fp.put(inverter[0], x - inverter[0].box[0], top - inverter[0].layout["finger"])
    vss_tie = fp.place(fp.tie("ptap1", inverter_n.width, 1.0, vss), inverter_n.box[0], inverter_n.box[1] - 1.6)
    foot = pin(inverter_n, vss)
    fp.wire(vss, "Metal3", foot.x0, vss_tie.box[1] + 0.5, foot.x1, foot.y0 + 0.1)

    # pmos row one well gap above the isolated well's ring
    bottom = iso.box[3] + WELL_TO_WELL + 0.62
    inverter_p = fp.put(inverter[1], inverter_n.origin[0], bottom)
    placed_p, left = [], inverter_p.box[2] + WELL_TO_WELL
    for group in pmos:
        placed_p.append(fp.put(group, left - group.box[0], bottom))
        left = placed_p[-1].box[2] + 0.4
    row_top = max(group.box[3] for group in placed_p)
    vin_tie = fp.place(fp.tie("ntap1", placed_p[-1].box[2] - placed_p[0].box[0], 1.0, vin), placed_p[0].box[0], row_top + 0.3)
    for group in placed_p:
        band = pin(group, vin, -1)
        fp.wire(vin, "Metal3", band.x0, band.y1 - 0.1, band.x1, vin_tie.box[1] + 0.5)
    vdd_tie = fp.place(fp.tie("ntap1", inverter_p.width, 1.0, vdd), inverter_p.box[0], inverter_p.box[3] + 0.3)
    fp.well(vdd, inverter_p.box[0], bottom - 0.62, inverter_p.box[2], vdd_tie.box[3])
    band = pin(inverter_p, vdd, -1)
    fp.wire(vdd, "Metal3", band.x0, band.y1 - 0.1, band.x1, vdd_tie.box[1] + 0.5)

    # the switch over the tie, gate bar down, b2 band outermost
    big = fp.put(switch, placed_p[0].box[0] - switch.box[0], vin_tie.box[3] + 1.2)
    fp.well(vin, placed_p[0].box[0], bottom - 0.62, max(big.box[2], vin_tie.box[2]), big.box[3])

    # channel
    level = [top + 0.92 + i * TRACK for i in range(6)]
    n = dict(zip(("xln1", "xln2", "xb1n", "xb2n"), placed_n))
    p = dict(zip(("xlp1", "xlp2", "xb1p", "xb2p"), placed_p))

    def gate_bar(group, device):
        return pin(group, fp.device(part(device)).terminals["g"], -1 if group in placed_n + [inverter_n] else 0)

    fp.join(on, [gate_bar(inverter_n, "xin"), gate_bar(inverter_p, "xip")])
    fp.join(on_b, [pin(inverter_n, on_b), pin(inverter_p, on_b)])
    fp.join(on, [gate_bar(inverter_n, "xin"), gate_bar(p["xlp1"], "xlp1")], level[0])
    fp.join(on_b, [pin(inverter_n, on_b), gate_bar(p["xlp2"], "xlp2")], level[1])
    fp.join(latch, [pin(n["xln1"], latch), pin(p["xlp1"], latch), gate_bar(n["xln2"], "xln2"),
                    gate_bar(n["xb1n"], "xb1n"), gate_bar(p["xb1p"], "xb1p")], level[2])
    fp.join(latch_b, [pin(n["xln2"], latch_b), pin(p["xlp2"], latch_b), gate_bar(n["xln1"], "xln1")], level[3])
    fp.join(drive, [pin(n["xb1n"], drive), pin(p["xb1p"], drive), gate_bar(n["xb2n"], "xb2n"), gate_bar(p["xb2p"], "xb2p")], level[4])
    fp.join(gate, [pin(n["xb2n"], gate), pin(p["xb2p"], gate)], level[5])
    fp.join(gate, [pin(p["xb2p"], gate), pin(big, gate)])

    # the isolated well's ring to VIN round its right side
    if iso.ring_net != vin:
        raise LayoutError(f"{part('xiso')}: its ring is drawn on VIN, not on {iso.ring_net}")
    strip = pin(iso, vin)
    reach = fp.wire(vin, "Metal3", strip.x1 - 1.0, strip.y0, iso.box[2] + 2.5, strip.y1)
    fp.join(vin, [reach, pin(big, vin)], prefer=iso.box[2] + 1.5)

    # the switch's VIN band down to the tie, between the gate risers
    vin_band = pin(big, vin)
    for fraction in (0.1, 0.35, 0.65, 0.9):
        centre = vin_band.x0 + fraction * (vin_band.x1 - vin_band.x0)
        fp.join(vin, [metal3(vin_tie), vin_band], prefer=centre)

    out_band = pin(big, out)
    fp.label(out, "Metal3", (out_band.x0 + out_band.x1) / 2, (out_band.y0 + out_band.y1) / 2)
    bar = gate_bar(inverter_n, "xin")
    fp.label(on, "Metal3", (bar.x0 + bar.x1) / 2, (bar.y0 + bar.y1) / 2)
    for tie, supply in ((vin_tie, vin), (vndd_tie, vndd), (vdd_tie, vdd), (vss_tie, vss)):
        fp.label(supply, "Metal3", tie.box[0] + 1.0, (tie.box[1] + tie.box[3]) / 2)
    return dict(box=(x, vss_tie.box[1], big.box[2], big.box[3]), out=out_band)


def pin_of(fp, net, layer):
    """The first routed shape of a net on a layer."""
    return next(rect for rect in fp.rects if rect.net == net and rect.layer == layer)


def metal3(group):
    """The Metal3 of a tie or ring piece."""
    return next(rect for rect in group.rects if rect.layer == "Metal3")


def kicked_switch(fp, x, y, name="xs7", selector="xw7"):
    """A pmos switch kicked from VBST (switch_kick), in its own well with the
    well's selector. The switch, its keepers and the selector sit in one
    n-well inside an n-tap ring and a p-tap guard ring; the kick drivers
    stand right of the guard ring; a channel above both carries the kicked
    nets up to the three capacitors in a row on top."""
    part, net = parts(fp, name)
    near, far, well, gate = (net("xs", terminal) for terminal in "dsbg")
    keep_b, kick, kick_b = net("xpk1", "g"), net("xknp", "d"), net("xkpp", "d")
    vbst, vss = net("xknp", "s"), net("xknn", "s")

    switch = fp.mos(part("xs"), bands=[near, far], lean=True)
    upper = [fp.mos(f"{selector}.xpa", sides=["bottom"], bands=[near, well]),
             fp.mos(f"{selector}.xpb", sides=["bottom"], bands=[far, well]),
             fp.mos(part("xpk1"), sides=["bottom"], bands=[gate, well]),
             fp.mos(part("xpk2"), sides=["bottom"], bands=[keep_b, well], reach=0.6)]
    drivers_n = [fp.mos(part("xknn")), fp.mos(part("xkpn"))]
    drivers_p = [fp.mos(part(local), sides=["bottom"], bands=[net(local, "d"), vbst]) for local in ("xknp", "xkpp")]
    fp.realise([switch] + upper + drivers_n + drivers_p)

    # switch and upper row inside the rings
    ring = 1.0
    x0 = x + ring + WELL_TO_PTAP + 0.24 + ring + 0.62 + 0.62
    y0 = y + ring + WELL_TO_PTAP + 0.24 + ring + 0.62 + 0.62
    big = fp.put(switch, x0, y0)
    gate_bar = pin(big, gate)
    keep_track = gate_bar.y1 + 0.24 + 0.2
    row_bottom = keep_track + 0.2 + 0.24 + 0.48 + 0.1
    placed, left = [], x0 + 1.5
    for group in upper:
        placed.append(fp.put(group, left - group.box[0], row_bottom))
        left = placed[-1].box[2] + 0.4
    inside = (big.box[0], big.box[1], max(big.box[2], placed[-1].box[2]), max(group.box[3] for group in placed))
    well_ring = fp.ring("ntap1", inside, ring, well, gap=0.0)
    nwell = fp.well(well, well_ring[0] - 0.24, well_ring[1] - 0.24, well_ring[2] + 0.24, well_ring[3] + 0.24)
    guard = fp.ring("ptap1", (nwell.x0, nwell.y0, nwell.x1, nwell.y1), ring, vss, gap=WELL_TO_PTAP)
    for group in placed:
        band = pin(group, well, -1)
        fp.wire(well, "Metal3", band.x0, band.y1 - 0.1, band.x1, well_ring[3] - 0.5)

    # the terminals leave on thin Metal4 straps through the rings, near to
    # the left and far to the right
    near_band, far_band = pin(big, near), pin(big, far)
    middle = (near_band.y0 + near_band.y1) / 2
    near_exit = fp.wire(near, "Metal4", guard[0] - 2.0, middle - 0.3, near_band.x0 + 2.0, middle + 0.3)
    middle = (far_band.y0 + far_band.y1) / 2
    far_exit = fp.wire(far, "Metal4", far_band.x1 - 2.0, middle - 0.3, guard[2] + 2.0, middle + 0.3)

    # selector and keepers
    sa, sb, k1, k2 = placed
    fp.join(near, [near_band, pin(sa, near)])
    fp.join(near, [near_band, pin(sb, near)])
    fp.join(far, [far_band, pin(sb, far)])
    fp.join(far, [far_band, pin(sa, far)])
    fp.join(gate, [gate_bar, pin(k1, gate)])
    fp.join(gate, [gate_bar, pin(k2, gate)])
    fp.join(keep_b, [pin(k1, keep_b), pin(k2, keep_b)], keep_track)

    # kick drivers right of the guard ring: nmos row on a substrate tie, a
    # channel for CLOSE and CLOSEB, pmos row in a VBST well
    dx = guard[2] + 3.0
    tallest = max(group.layout["finger"] for group in drivers_n)
    n_top = guard[1] + 1.0 + 0.5 + 0.52 + tallest
    channel = [n_top + 0.92 + i * TRACK for i in range(4)]
    p_bottom = channel[-1] + 0.2 + 0.24 + 0.48
    if p_bottom - 0.62 < n_top + WELL_TO_NMOS:
        p_bottom = n_top + WELL_TO_NMOS + 0.62
    columns, left = [], dx
    for nmos, pmos in zip(drivers_n, drivers_p):
        placed_n = fp.put(nmos, left - nmos.box[0], n_top - nmos.layout["finger"])
        placed_p = fp.put(pmos, placed_n.origin[0], p_bottom)
        columns.append((placed_n, placed_p))
        left = max(placed_n.box[2], placed_p.box[2]) + 0.6
    d_right = max(group.box[2] for column in columns for group in column)
    vss_tie = fp.place(fp.tie("ptap1", d_right - dx, 1.0, vss), dx, guard[1])
    p_top = max(placed_p.box[3] for _, placed_p in columns)
    vbst_tie = fp.place(fp.tie("ntap1", d_right - dx, 1.0, vbst), dx, p_top + 0.3)
    fp.well(vbst, min(dx, columns[0][1].box[0]), p_bottom - 0.62, d_right, vbst_tie.box[3])
    for placed_n, placed_p in columns:
        foot = pin(placed_n, vss)
        fp.wire(vss, "Metal3", foot.x0, vss_tie.box[1] + 0.5, foot.x1, foot.y0 + 0.1)
        band = pin(placed_p, vbst, -1)
        fp.wire(vbst, "Metal3", band.x0, band.y1 - 0.1, band.x1, vbst_tie.box[1] + 0.5)
    for placed_n, placed_p in columns:
        control = placed_n.devices[0][0].terminals["g"]
        bar = pin(placed_n, control, -1)
        fp.join(control, [bar, pin(placed_p, control)])
        fp.label(control, "Metal3", bar.x1 - 0.2, (bar.y0 + bar.y1) / 2)

    # capacitors in a row above, each with its top plate's pad on the left
    bus = [max(guard[3], vbst_tie.box[3]) + 0.9 + i * TRACK for i in range(5)]
    caps = [fp.passive(part(local), flip=True) for local in ("xck", "xckb", "xckw")]
    cap_y, left, placed_caps = bus[-1] + 2.0, x + 0.5, []
    for group in caps:
        placed_caps.append(fp.place(group, left, cap_y))
        left = placed_caps[-1].box[2] + 1.5
    ck, ckb, ckw = placed_caps
    fp.join(gate, [gate_bar, pin(ck, gate)], bus[0], prefer=gate_bar.x0)
    fp.join(kick, [pin(columns[0][0], kick), pin(columns[0][1], kick), pin(ck, kick)], bus[1])
    fp.join(kick_b, [pin(columns[1][0], kick_b), pin(columns[1][1], kick_b), pin(ckb, kick_b)], bus[2])
    fp.join(keep_b, [pin(k1, keep_b), pin(ckb, keep_b), pin(ckw, keep_b)], bus[3])
    ring_top = Rect("Metal3", well_ring[0] + 1.2, well_ring[3] - 0.8, well_ring[2] - 1.2, well_ring[3] - 0.2, well)
    fp.join(well, [ring_top, pin(ckw, well)], bus[4], prefer=ring_top.x1)

    fp.label(near, "Metal4", near_exit.x0 + 0.3, (near_exit.y0 + near_exit.y1) / 2)
    fp.label(far, "Metal4", far_exit.x1 - 0.3, (far_exit.y0 + far_exit.y1) / 2)
    for tie, supply in ((vss_tie, vss), (vbst_tie, vbst)):
        fp.label(supply, "Metal3", tie.box[0] + 1.0, (tie.box[1] + tie.box[3]) / 2)
    fp.label(vss, "Metal3", guard[0] + 0.5, (guard[1] + guard[3]) / 2)
    top = max(group.box[3] for group in placed_caps)
    return dict(box=(x, y, max(d_right, ckw.box[2]), top), guard=guard, near=near_exit, far=far_exit)


def driver_devices(fp, part, high, low, latch):
    """The floating driver's devices by where they stand: nmos on its low
    side (the isolated p-well on F), the long ones apart, and pmos on its
    high side (the switch's n-well). Devices on the latch nodes come first,
    next to the coupling pair, to keep those nodes short."""
    prefix = part("xd") + "."
    devices = [device for name, device in fp.netlist.items() if name.startswith(prefix)]
    devices.sort(key=lambda device: not set(latch) & set(device.nets))
    nmos = [device.name for device in devices if device.model.endswith("nmos") and device.terminals["b"] == low]
    pmos = [device.name for device in devices if device.model.endswith("pmos") and device.terminals["b"] == high]
    long = [name for name in nmos if um(fp.device(name).params["l"]) > 5.0]
    return [name for name in nmos if name not in long], long, pmos


def channel_nets(fp, names, high, low, latch):
    """The nets of the driver's devices, one a track: F lowest but for an
    empty track over the gate bars, then each latch node with an empty
    track on either side, W highest."""
    nets = list(dict.fromkeys(fp.device(name).terminals[terminal] for name in names for terminal in "dgs"))
    inner = [net for net in nets if net not in (high, low, *latch)]
    return [None, low, None, latch[0], None, latch[1], None] + inner + [high]


def inverter_chain(fp, names, right=None, level=None, bottom=None, left=None):
    """Two VBST inverters in a chain, in two columns ending at x = right (or
    their well starting at x = left):
    nmos on a substrate tie, pmos in a VBST well above, gates and drains
    joined straight across a channel of two tracks at y = level and level +
    TRACK, or with the substrate tie's bottom at y = bottom. The first
    inverter's output runs on the lower track to the second's gate.
    Returns the box, the x of each output's riser and the placed columns."""
    nmos = [fp.mos(name) for name in names if fp.device(name).model.endswith("nmos")]
    pmos = [fp.mos(name, sides=["bottom"], bands=[fp.device(name).terminals["d"], fp.device(name).terminals["s"]])
            for name in names if fp.device(name).model.endswith("pmos")]
    fp.realise(nmos + pmos)
    gates = [group.devices[0][0].terminals["g"] for group in nmos]
    if gates != [group.devices[0][0].terminals["g"] for group in pmos] or len(gates) != 2:
        raise LayoutError(f"{names[0]}: the kick pair's nmos and pmos do not pair up")
    vss, vbst = nmos[0].devices[0][0].terminals["s"], pmos[0].devices[0][0].terminals["s"]
    if level is None:
        level = bottom + 1.6 + max(n.layout["finger"] - n.box[1] for n in nmos) + 0.92

    n_top = level - 0.92
    p_bottom = max(level + TRACK + 0.2 + 0.24 + 0.48, n_top + WELL_TO_NMOS + 0.62)
    x = left + 0.62 if right is None else right - 0.62 - sum(max(n.width, p.width) for n, p in zip(nmos, pmos)) - 1.0 * (len(nmos) - 1)
    columns, left = [], x
    for n, p in zip(nmos, pmos):
        placed_n = fp.put(n, left - n.box[0], n_top - n.layout["finger"])
        placed_p = fp.put(p, placed_n.origin[0], p_bottom)
        columns.append((placed_n, placed_p))
        left = max(placed_n.box[2], placed_p.box[2]) + 1.0
    right = max(group.box[2] for column in columns for group in column)
    vss_tie = fp.place(fp.tie("ptap1", right - x, 1.0, vss), x, min(group.box[1] for group, _ in columns) - 1.6)
    vbst_tie = fp.place(fp.tie("ntap1", right - x, 1.0, vbst), x, max(group.box[3] for _, group in columns) + 0.3)
    fp.well(vbst, x - 0.62, p_bottom - 0.62, right + 0.62, vbst_tie.box[3])

    risers, gate_risers = {}, []
    for track, (placed_n, placed_p) in zip((level, level + TRACK), columns):
        foot = pin(placed_n, vss)
        fp.wire(vss, "Metal3", foot.x0, vss_tie.box[1] + 0.5, foot.x1, foot.y0 + 0.1)
        band = pin(placed_p, vbst, -1)
        fp.wire(vbst, "Metal3", band.x0, band.y1 - 0.1, band.x1, vbst_tie.box[1] + 0.5)
        device = placed_n.devices[0][0]
        gate, out = device.terminals["g"], device.terminals["d"]
        bar = pin(placed_n, gate, -1)
        gate_risers += fp.join(gate, [bar, pin(placed_p, gate)], prefer=bar.x0)
        band = pin(placed_n, out)
        risers[out] = fp.join(out, [band, pin(placed_p, out)], track, prefer=band.x1)[0]
    first_out = columns[0][0].devices[0][0].terminals["d"]
    if first_out != gates[1]:
        raise LayoutError(f"{names[0]}: the first inverter does not drive the second")
    fp.track(first_out, level, risers[first_out] - 0.2, gate_risers[1] + 0.2)

    bar = pin(columns[0][0], gates[0], -1)
    fp.label(gates[0], "Metal3", (bar.x0 + bar.x1) / 2, (bar.y0 + bar.y1) / 2)
    fp.label(vss, "Metal3", vss_tie.box[0] + 1.0, (vss_tie.box[1] + vss_tie.box[3]) / 2)
    fp.label(vbst, "Metal3", vbst_tie.box[0] + 1.0, (vbst_tie.box[1] + vbst_tie.box[3]) / 2)
    outputs = [group.devices[0][0].terminals["d"] for group, _ in columns]
    return (x - 0.62, vss_tie.box[1], right + 0.62, vbst_tie.box[3]), {net: risers[net] for net in outputs}, columns


def matched_pair(fp, first, second, x, y, width):
    """Two equal MIM capacitors in two units each, stacked ABBA in one
    column, with each plate's units joined by a riser."""
    units = []
    for name, column in ((first, 0), (second, 1), (second, 1), (first, 0)):
        units.append(fp.place(fp.passive(name, units=2, column=column, width=width), x, y))
        y = units[-1].box[3] + 1.0
    for unit in units[:2]:
        for terminal in ("plus", "minus"):
            shape = pin(unit, unit.devices[0][0].terminals[terminal])
            fp.riser(shape.net, (shape.x0 + shape.x1) / 2)
    return units


def floating_switch(fp, left, y, name="xs3"):
    """A pmos switch on its floating driver (switch_float). The driver's nmos
    stand in the isolated p-well on F, the long leak in a row of its own
    above the tie; the refresh switch has its own p-well on the rail, right
    of it. A channel over the ring carries the driver's nets up to the pmos
    row, which shares one n-well on W with the switch and its well
    selector. The bootstrap capacitor lies above the switch, clear
    of the driver. The latch's coupling pair (ABBA), its store capacitor and
    the local kick pair stand at the left, the late tie and the floor
    follower on the substrate and the late tie's delay chain at the right."""
    part, net = parts(fp, name)
    t1, gate, t2, well = (net("xs", terminal) for terminal in "dgsb")
    low, rail = net("xd.xrf", "d"), net("xd.xrf", "s")
    vss = net("xt", "b")
    latch = part("xd.xl")
    first, second, store = f"{latch}.xcs", f"{latch}.xcr", f"{latch}.xcst"
    keep = fp.passive(store, flip=True)
    x = left + 1.6 + keep.width + 0.5
    nodes = [fp.device(first).terminals["plus"], fp.device(second).terminals["plus"]]
    nmos_names, long_names, pmos_names = driver_devices(fp, part, well, low, nodes)
    # The latch flips only if the kick reaches its nodes, so their risers
    # keep 0.4 um from other nets, as much as the single fingers allow.
    for node in nodes:
        fp.clearance[node] = 0.4
    nets = channel_nets(fp, nmos_names + long_names + pmos_names, well, low, nodes)

    # Single fingers take three risers, so their bands and gate bars reach
    # a micron past the stripes.
    def reach(n):
        return 1.0 if fp.device(n).params.get("ng", 1) == 1 else 0.0

    def short(n):
        return um(fp.device(n).params["w"] / fp.device(n).params.get("ng", 1)) < 0.9

    nmos = [fp.mos(n, reach=reach(n)) for n in nmos_names]
    long = [fp.mos(n, stripes=[fp.device(n).terminals[t] for t in ("d", "s") if fp.device(n).terminals[t] in nodes]
                   + [fp.device(n).terminals[t] for t in ("d", "s") if fp.device(n).terminals[t] not in nodes])
            for n in long_names]
    pmos = [fp.mos(n, bands=[fp.device(n).terminals["d"], fp.device(n).terminals["s"]],
                   sides=["top" if short(n) else "bottom"], reach=reach(n)) for n in pmos_names]
    refresh = fp.mos(part("xd.xrf"))
    switch = fp.mos(part("xs"), sides=["bottom"], bands=[t1, t2], lean=True)
    selectors = [fp.mos(part("xw.xpa"), bands=[well, t1]), fp.mos(part("xw.xpb"), bands=[well, t2])]
    vin = net("xf", "d")
    ties = [fp.mos(part("xt"), bands=[vss, well]), fp.mos(part("xf"), bands=[vin, well])]
    fp.realise(nmos + long + pmos + [refresh, switch] + selectors + ties)

    # isolated p-well on F: tie, leak, then the nmos row with its tops on one line
    iso = fp.place(fp.isolbox(part("xd.xiso"), turned=True), x, y)
    ix, iy, ix1, iy1 = iso.inside
    low_tie = fp.place(fp.tie("ptap1", ix1 - ix - 1.4, 1.0, low), ix + 0.7, iy + 0.7)
    floor, placed_long = iy + 1.7 + 0.5, []
    for group in long:
        placed_long.append(fp.put(group, ix + 1.2, floor - group.box[1]))
        floor = placed_long[-1].box[3] + 0.3
    top = floor + max(group.layout["finger"] - group.box[1] for group in nmos)
    placed_n, left = [], ix + 1.2
    for group in nmos:
        placed_n.append(fp.put(group, left - group.box[0], top - group.layout["finger"]))
        left = placed_n[-1].box[2] + 1.0
    right = max(group.box[2] for group in placed_n + placed_long)
    if right > ix1 - 1.2 or top + 2.3 > iy1:
        raise LayoutError(f"{iso.name}: the driver's nmos need {right + 1.2 - ix:.1f} by {top + 2.3 - iy:.1f} um "
                          f"inside, the isolbox gives {ix1 - ix:.1f} by {iy1 - iy:.1f}")
    for group in placed_long:
        foot = pin(group, low)
        fp.wire(low, "Metal3", foot.x0, low_tie.box[1] + 0.5, foot.x1, foot.y0 + 0.1)
    for group in placed_n:
        fp.join(low, [pin(group, low), metal3(low_tie)])

    # refresh switch in its own p-well on the rail, its tie at its right and
    # its top on the same line
    riso = fp.place(fp.isolbox(part("xd.xisr"), turned=True), iso.box[2] + WELL_TO_WELL,
                    top - refresh.layout["finger"] + refresh.box[1] - 0.7 - 1.05)
    rx, ry, rx1, ry1 = riso.inside
    need = (0.7 + 1.0 + 0.6 + refresh.width + 0.7, refresh.height + 1.4)
    if need[0] > rx1 - rx or need[1] > ry1 - ry:
        raise LayoutError(f"{riso.name}: the refresh switch needs {need[0]:.1f} by {need[1]:.1f} um inside, "
                          f"the isolbox gives {rx1 - rx:.1f} by {ry1 - ry:.1f}")
    rail_tie = fp.place(fp.tie("ptap1", 1.0, ry1 - ry - 1.4, rail), rx1 - 1.7, ry + 0.7)
    placed_r = fp.put(refresh, rx1 - 2.3 - refresh.box[2], top - refresh.layout["finger"])
    foot = pin(placed_r, rail)
    fp.wire(rail, "Metal3", foot.x1 - 0.1, foot.y0, rail_tie.box[0] + 0.5, foot.y1)
    if riso.ring_net != vss:
        raise LayoutError(f"{riso.name}: its ring is drawn on {vss}, not on {riso.ring_net}")

    # pmos row one well gap above the isolated well, its tie above it
    levels = [top + 0.92 + i * TRACK for i in range(len(nets))]
    bottom = max(iso.box[3] + WELL_TO_WELL + 0.62, levels[-1] + 0.2 + 0.24 + 1.1)
    placed_p, left = [], x + 1.0
    for group in pmos:
        placed_p.append(fp.put(group, left - group.box[0], bottom))
        left = placed_p[-1].box[2] + 1.0
    row_top = max(group.box[3] for group in placed_p)

    # switch row over the well's tie: switch, well selector
    big = fp.put(switch, x + 1.0 - switch.box[0], row_top + 2.5 - switch.box[1])
    placed_s, left = [], big.box[2] + 1.0
    for group in selectors:
        placed_s.append(fp.put(group, left - group.box[0], big.origin[1] + 1.0))
        left = placed_s[-1].box[2] + 1.0
    well_right = max(group.box[2] for group in placed_p + placed_s)
    well_tie = fp.place(fp.tie("ntap1", well_right - x - 1.0, 1.0, well), x + 1.0, row_top + 0.3)
    switch_top = max(group.box[3] for group in [big] + placed_s)
    fp.well(well, x + 0.38, min([bottom - 0.62] + [group.box[1] for group in placed_p]), well_right + 0.62, switch_top + 0.62)
    for drawn, group in zip(pmos, placed_p):
        if drawn.layout["sides"] == ["bottom"] and drawn.layout["bands"][-1] == well:
            band = pin(group, well, -1)
            fp.wire(well, "Metal3", band.x0, band.y1 - 0.1, band.x1, well_tie.box[1] + 0.5)
        elif well in drawn.layout["stripes"]:
            fp.join(well, [pin(group, well), metal3(well_tie)])
    for group in placed_s:
        band = pin(group, well)
        fp.wire(well, "Metal3", band.x0, well_tie.box[3] - 0.5, band.x1, band.y0 + 0.1)

    # The late tie's delay chain stands right of the well, above the well's
    # tie, with the late tie under its output; the floor follower is at its
    # right, its drain on VIN.
    tie_level = (well_tie.box[1] + well_tie.box[3]) / 2
    chain = [name for name in fp.netlist if name.startswith(part("xte"))]
    chain_box, _, chain_columns = inverter_chain(fp, chain, left=well_right + 0.62 + WELL_TO_WELL, bottom=tie_level + 0.8)
    late = chain_columns[1][0]
    tie_on = late.devices[0][0].terminals["d"]
    ties.sort(key=lambda group: group.devices[0][0].terminals["g"] != tie_on)
    placed_t = [fp.put(ties[0], pin(late, tie_on).x1 + 0.6 - ties[0].box[2],
                       well_tie.box[1] - 0.6 - ties[0].box[3])]
    placed_t.append(fp.put(ties[1], placed_t[0].box[2] + 1.0 - ties[1].box[0],
                           well_tie.box[1] - 0.6 - ties[1].box[3]))
    if placed_t[0].box[0] < well_right + 0.62 + WELL_TO_NMOS:
        raise LayoutError(f"{name}: the well ties reach into the well")
    vss_tie = fp.place(fp.tie("ptap1", placed_t[-1].box[2] - placed_t[0].box[0], 1.0, vss),
                       placed_t[0].box[0], min(group.box[1] for group in placed_t) - 1.6)
    for group in placed_t:
        if net_of(group, "d") == vin:
            foot = pin(group, vin)
            fp.label(vin, "Metal3", (foot.x0 + foot.x1) / 2, (foot.y0 + foot.y1) / 2)
        else:
            foot = pin(group, vss)
            fp.wire(vss, "Metal3", foot.x0, vss_tie.box[1] + 0.5, foot.x1, foot.y0 + 0.1)
        bar = pin(group, group.devices[0][0].terminals["g"])
        if bar.net in fp.ports:
            fp.label(bar.net, "Metal3", (bar.x0 + bar.x1) / 2, (bar.y0 + bar.y1) / 2)
    bar = pin(placed_t[0], tie_on)
    fp.join(tie_on, [bar, pin(late, tie_on)], prefer=bar.x0)

    # the refresh switch's ring to the ties' substrate tie, along its own strip
    strip = pin(riso, vss)
    bus(fp, vss, [(strip, strip.x1 - 0.3), (metal3(vss_tie), None)], (strip.y0 + strip.y1) / 2)

    # switch terminals up to two tracks over the switch row, four risers on each band
    upper = [switch_top + 0.45 + i * TRACK for i in range(2)]
    a, b = placed_s
    for terminal, level, others in ((t1, upper[0], [pin(a, t1), pin(b, t1)]),
                                    (t2, upper[1], [pin(a, t2), pin(b, t2)])):
        band = pin(big, terminal)
        places = bus(fp, terminal, [(band, band.x0 + fraction * (band.x1 - band.x0)) for fraction in (0.1, 0.37, 0.63, 0.9)]
                     + [(shape, None) for shape in others], level)
        fp.label(terminal, "Metal3", min(places), level)

    # coupling pair below the channel and store capacitor above it, close
    # to the latch
    area = um(fp.device(first).params["w"]) * um(fp.device(first).params["l"])
    width = snap(math.sqrt(area / 2))
    unit = fp.passive(first, units=2, column=1, width=width)
    pair_y = levels[1] - 1.0 - 4 * unit.height - 3.0
    pair = matched_pair(fp, first, second, x - 0.5 - unit.width, pair_y, width)
    keep = fp.place(keep, x - 0.5 - keep.width, levels[-1] + 1.5)

    # the local kick pair left of the coupling pair, its outputs on two
    # tracks through the gap between the pair's middle units
    kick, kick_b = (fp.device(name).terminals["minus"] for name in (first, second))
    kick_level = pin(pair[1], kick_b).y1 + 0.6
    kickers = [name for name in fp.netlist if name.startswith(part("xd.xk"))]
    kick_box, kick_risers, _ = inverter_chain(fp, kickers, pair[0].box[0] - 2.0, kick_level)
    for net, unit, level in ((kick_b, pair[1], kick_level), (kick, pair[0], kick_level + TRACK)):
        plate = pin(unit, net)
        fp.track(net, level, kick_risers[net] - 0.2, (plate.x0 + plate.x1) / 2 + 0.2)

    # Bootstrap capacitor above the switch, clear of the driver. Drawn over
    # the driver, its bottom plate (F) added 15 fF to one latch node and
    # 5 fF to the other. Its bottom plate's pad lies left of everything,
    # its top plate's right of everything.
    cap_left = min(kick_box[0], keep.box[0]) - 1.6
    content = max(riso.box[2], vss_tie.box[2], well_right, chain_box[2])
    boot = fp.device(part("xd.xcb"))
    plate = content + 0.3 - (cap_left + 0.6) - 1.3
    units = math.ceil(um(boot.params["w"]) * um(boot.params["l"]) / MIM_AREA)
    bootstrap, bottom_y = [], upper[-1] + 0.7
    for _ in range(units):
        bootstrap.append(fp.place(fp.passive(boot.name, units=units, width=plate), cap_left, bottom_y))
        bottom_y = bootstrap[-1].box[3] + 1.0

    # channel: one track a net
    pins = {signal: [] for signal in nets if signal}
    for group in placed_n + placed_long + placed_p:
        device = group.devices[0][0]
        for terminal in "dgs":
            signal = device.terminals[terminal]
            if signal == low and group not in placed_p or signal == well and group in placed_p:
                continue
            if (pin(group, signal), None) not in pins[signal]:
                pins[signal].append((pin(group, signal), None))
    pins[low] += [(metal3(low_tie), ix1 - 1.0), (pin(placed_r, low), None)] + [(pin(unit, low), None) for unit in bootstrap]
    ring = pin(iso, well)
    pins[well] += [(metal3(well_tie), None), (pin(keep, well), None), (ring, ring.x1 - 0.3)]
    pins[gate].append((pin(big, gate), None))
    for unit, capacitor in ((pair[3], first), (pair[2], second), (keep, store)):
        plate = fp.device(capacitor).terminals["plus"]
        pins[plate].append((pin(unit, plate), None))
    channel(fp, [(signal, level, pins[signal]) for signal, level in zip(nets, levels) if signal])

    # the ties' drains and the top plate along the well's tie
    bus(fp, well, [(metal3(well_tie), well_right)] + [(pin(group, well), None) for group in placed_t]
        + [(pin(unit, well), None) for unit in bootstrap], tie_level)

    bar = pin(placed_r, net_of(placed_r, "g"))
    fp.label(bar.net, "Metal3", (bar.x0 + bar.x1) / 2, (bar.y0 + bar.y1) / 2)
    for tie, supply in ((rail_tie, rail), (vss_tie, vss)):
        strip = metal3(tie)
        fp.label(supply, "Metal3", (strip.x0 + strip.x1) / 2, (strip.y0 + strip.y1) / 2)
    return dict(box=(cap_left, min(pair[0].box[1], y), content + 0.3, bootstrap[-1].box[3]),
                driver=(cap_left, min(pair[0].box[1], y), content + 0.3, upper[-1] + 0.2))


def bus(fp, net, pins, level):
    """A track at y = level joined by a riser to each (shape, preferred x) of the net."""
    places = []
    for shape, prefer in pins:
        places += fp.join(net, [shape], level, prefer=prefer)
    fp.track(net, level, min(places) - 0.2, max(places) + 0.2)
    return places


def channel(fp, buses, first=()):
    """Tracks for (net, level, [(shape, preferred x)]). The risers of pads
    under a micron go first, then those of the shapes in first (by id),
    then the rest from the narrowest, since they have the least choice."""
    risers = sorted(((shape.x1 - shape.x0 > 1.0, id(shape) not in first, shape.x1 - shape.x0, index, net, level, shape, prefer)
                     for index, (net, level, pins) in enumerate(buses) for shape, prefer in pins),
                    key=lambda item: item[:4])
    risers = [item[2:] for item in risers]
    places = {}
    for _, _, net, level, shape, prefer in risers:
        try:
            found = fp.join(net, [shape], level, prefer=prefer)
        except LayoutError:
            found = widened(fp, net, shape, level)
        places.setdefault((net, level), []).extend(found)
    for (net, level), xs in places.items():
        fp.track(net, level, min(xs) - 0.2, max(xs) + 0.2)


def widened(fp, net, shape, level):
    """A riser for a pin whose own width has no room left: the pin is
    lengthened on its own metal, as far as the other nets allow, and the
    riser takes the first place that the longer pin gives."""
    for extra in (0.8, 1.6, 2.4, 3.2, 4.0):
        stub = Rect("Metal3", snap(shape.x0 - extra), shape.y0, snap(shape.x1 + extra), shape.y1, net)
        if any(stub.gap(other) < WIDE_SPACE + 1e-6 and other.net != net for other in fp.layer_rects("Metal3")
               if other.x1 > stub.x0 - 1 and other.x0 < stub.x1 + 1 and other.y1 > stub.y0 - 1 and other.y0 < stub.y1 + 1):
            continue
        try:
            x = fp.free_x(net, stub.x0, stub.x1, min(stub.y0, level - 0.2), max(stub.y1, level + 0.2))
        except LayoutError:
            continue
        fp.wire(net, "Metal3", stub.x0, stub.y0, stub.x1, stub.y1)
        return fp.join(net, [stub], level, prefer=x)
    raise LayoutError(f"no room for a riser of {net} from ({shape.x0:.2f}, {shape.y0:.2f}) to y = {level:.2f}")


def net_of(group, terminal):
    return group.devices[0][0].terminals[terminal]


def core_trial(fp):
    # shifter and S8 at the bottom with S7 beyond the coupling pair, the
    # guarded pmos above with the isolated nmos to its right on the VIN
    # strap, and S5 on top
    block, track = shifter_and_s8(fp, 3.0, 0.0)
    units = coupling_pair(fp, block[2] + 3.0, 1.0, track)
    s7 = kicked_switch(fp, max(unit.box[2] for unit in units) + 4.0, -3.0)
    guard, vin_strap = switch_in_guarded_well(fp, 0.0, block[3] + 2.6)
    iso = isolated_nmos(fp, guard[2] + WELL_TO_WELL, vin_strap.y0 - 0.05)
    s5 = s5_with_driver(fp, 0.0, max(guard[3], iso.box[3]) + 3.0)
    s3 = floating_switch(fp, s7["box"][2] + 4.0, 4.0)
    fp.blocks.update({"S8 and its VBST shifter": block,
                      "coupling pair": (units[0].box[0], units[0].box[1], units[-1].box[2], units[-1].box[3]),
                      "S7 with its well, drivers and capacitors": s7["box"],
                      "S7 switch well inside its guard ring": s7["guard"],
                      "400 um pmos in its guard ring": guard, "isolated nmos": iso.box,
                      "S5 with its static driver": s5["box"],
                      "S3 with its floating driver": s3["box"],
                      "S3's driver and switch, below its bootstrap capacitor": s3["driver"]})

    # a1 from S8's drain under the coupling pair to S7, thin and on the
    # upper metals
    drain = pin_of(fp, "A1", "Metal4")
    low = -0.6
    fp.wire("A1", "Metal4", drain.x1 - 0.6, low - 0.3, drain.x1, drain.y1)
    fp.wire("A1", "Metal5", drain.x1 - 0.6, low - 0.3, s7["near"].x0 + 0.6, low + 0.3)
    fp.wire("A1", "Metal4", s7["near"].x0, low - 0.3, s7["near"].x0 + 0.6, s7["near"].y1)

    # VSS from the rail under the shifter up the guard ring's left side
    fp.wire("VSS", "Metal3", guard[0], -3.0, 3.5, 0.84)
    fp.riser("VSS", guard[0] + 0.5, width=0.6)

    # the isolated well's n-ring to VIN
    ring = pin(iso, "VIN")
    fp.wire("VIN", "Metal4", vin_strap.x1 - 1.0, vin_strap.y0, ring.x0 + 3.0, ring.y1)



# The whole core: every block a cluster of domains in one row, one shared
# channel above the row and the capacitors above the channel.

# Top-level instances in five bands, each switch with the drivers that
# serve it alone beside it. The switches on a1 (S8, S7, S1) share the first
# band, S5 and S9 on b2 the fourth. The shifters into VNDD, VNEG and VG9
# have pmos of 30 um fingers and stand in a band of their own, so that the
# risers from the switches' latches stay short.
CORE_BANDS = [[["xs8", "xhinv"], ["xs7", "xw7", "xhup"], ["xs1"]],
              [["xs2"], ["xs6", "xhtie6", "xhinvl", "xf6"]],
              [["xs3", "xf34"], ["xs4"]],
              [["xs5"], ["xs9"], ["xclamp"]],
              [["xhchg", "xhlate", "xlndd"], ["xlneg", "xindd", "xineg", "xig9", "xjndd", "xjneg", "xjg9"]]]
DOMAIN_GAP = WELL_TO_WELL
ROW_GAP = 1.0
LEAN_FROM = 100.0      # um of switch width from which stripes rise only under their own band
TIE_ROOM = 1.3         # a free column left of each row for the tie's riser
PADS_BELOW = 1.7       # active edge above the tie's top, room for the pads of short fingers


def mos_group(fp, name, nodes=()):
    """A device in a row of its own fingers. A single finger on a latch node
    has that node's stripe on the side that faces the rest of the latch:
    the right in an n-well, the left in a p-well."""
    device = fp.device(name)
    fingers = int(device.params.get("ng", 1))
    reach = {1: 1.6, 2: 1.0}.get(fingers, 0.0)
    stripes = None
    drain, source = device.terminals["d"], device.terminals["s"]
    if fingers == 1 and (drain in nodes) != (source in nodes):
        stripes = [drain, source] if (drain in nodes) == device.model.endswith("nmos") else [source, drain]
    return fp.mos(name, reach=reach, lean=um(device.params["w"]) >= LEAN_FROM, stripes=stripes)


def domains_of(fp, names):
    """Devices by the well they stand in: ('sub', model) on the substrate,
    ('iso', isolbox) in an isolated p-well, ('well', net, model) in an n-well,
    and the capacitors apart."""
    boxes = defaultdict(list)
    for name in names:
        device = fp.device(name)
        if device.model == "isolbox":
            boxes[device.terminals["isosub"]].append(name)

    def shared(a, b):
        count = 0
        for x, y in zip(a.split("."), b.split(".")):
            if x != y:
                break
            count += 1
        return count
    domains, caps = {}, []
    for name in names:
        device = fp.device(name)
        if device.model == "isolbox":
            domains.setdefault(("iso", name), [])
        elif device.model == "cap_cmim":
            caps.append(name)
        elif device.model.endswith("nmos"):
            bulk = device.terminals["b"]
            if bulk == "VSS":
                key = ("sub", device.model)
            elif bulk in boxes:
                # the isolbox of the nearest cell up the hierarchy
                key = ("iso", max(boxes[bulk], key=lambda box: shared(box, name)))
            else:
                raise LayoutError(f"{name}: no isolbox on its bulk {bulk} in its block")
            domains.setdefault(key, []).append(name)
        elif device.model.endswith("pmos"):
            domains.setdefault(("well", device.terminals["b"], device.model), []).append(name)
        else:
            raise LayoutError(f"{name}: {device.model} is not drawn in the core")
    return domains, caps


def row_width(groups):
    return sum(group.width for group in groups) + ROW_GAP * max(len(groups) - 1, 0)


def put_row(fp, groups, left, bottom):
    placed = []
    for group in groups:
        placed.append(fp.put(group, left - group.box[0], bottom))
        left = placed[-1].box[2] + ROW_GAP
    return placed


def draw_domain(fp, key, groups, x, y):
    """One domain with its lower left corner at (x, y): a tie
    along the bottom, then one row of devices, gates up. Returns the box,
    the placed shapes that carry pins, and the tie."""
    width = row_width(groups)
    top = max((group.box[3] for group in groups), default=0.0)
    if key[0] == "iso":
        device = fp.device(key[1])
        # Devices of 5 um length or more take a row of their own on the
        # tie, the rest a row above them, as a leak of 40 um would
        # otherwise set the width of the well alone.
        long = [group for group in groups if group.devices[0][0].params["l"] >= 5e-6]
        short = [group for group in groups if group not in long]
        rows = [long, short] if long and short else [groups]
        bottoms, level = [], 0.7 + 1.0 + PADS_BELOW
        for row in rows:
            bottoms.append(level)
            level += max(group.box[3] for group in row) + PADS_BELOW + 0.6
        width = max(row_width(row) for row in rows)
        need_x = TIE_ROOM + 0.7 + width + 1.2
        need_y = level - PADS_BELOW - 0.6 + 1.2
        w, l = um(device.params["w"]), um(device.params["l"])
        # lying (l along x) or turned (w along x), whichever grows least
        options = []
        for turned in (False, True):
            across, up = (w, l) if turned else (l, w)
            across, up = max(across, snap(math.ceil((need_x + 2.1) * 10) / 10)), max(up, snap(math.ceil((need_y + 2.1) * 10) / 10))
            size = (across, up) if turned else (up, across)
            options.append((size[0] * size[1], turned, size))
        _, turned, size = min(options)
        placed = fp.place(fp.isolbox(key[1], turned=turned, size=size), x, y)
        ix, iy, ix1, iy1 = placed.inside
        tie = fp.place(fp.tie("ptap1", ix1 - ix - 1.4, 1.0, placed.isosub), ix + 0.7, iy + 0.7)
        placed_rows = []
        for row, bottom in zip(rows, bottoms):
            placed_rows += put_row(fp, row, ix + 0.7 + TIE_ROOM, iy + bottom)
        strip = pin(placed, placed.ring_net)
        return placed.box, placed_rows, [tie, strip]

    bulk = "VSS" if key[0] == "sub" else key[1]
    margin = 0.62 if key[0] == "well" else 0.0
    kind = "ntap1" if key[0] == "well" else "ptap1"
    tie_x = x + margin + 0.24
    row = put_row(fp, groups, tie_x + TIE_ROOM, y + 1.0 + 1.0 + PADS_BELOW)
    right = max(group.box[2] for group in row)
    tie = fp.place(fp.tie(kind, snap(right - tie_x), 1.0, bulk), tie_x, y + 1.0)
    top = max([group.box[3] for group in row] + [tie.box[3]])
    ties = [tie]
    # LU.a: no p+ in a well more than 20 um from its tie, so a tall row
    # gets a second tie along its top
    if key[0] == "well" and top - tie.box[3] > 18.0:
        ties.append(fp.place(fp.tie(kind, snap(right - tie_x), 1.0, bulk), tie_x, top + 0.6))
        top = ties[-1].box[3]
    box = (x, y, right + margin, top + margin)
    if key[0] == "well":
        fp.well(bulk, x, y + 1.0 - 0.24 - 0.62, box[2], box[3])
    return box, row, ties


def pins_of(shape_or_group):
    if isinstance(shape_or_group, Rect):
        return [shape_or_group]
    return [rect for rect in shape_or_group.rects if rect.layer == "Metal3" and rect.net]


def left_edge(intervals, gap=1.0):
    """Levels for (net, x0, x1), so that no two on one level come within gap."""
    ends, levels = [], {}
    for net, x0, x1 in sorted(intervals, key=lambda item: (item[1], item[2])):
        for level, end in enumerate(ends):
            if end + gap <= x0:
                ends[level] = x1
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(x1)
    return levels, len(ends)


def latch_nets(fp, members):
    """The nodes of each floating latch in a block and the kicks into them."""
    nodes, kicks = set(), set()
    for name in members:
        if name.endswith(".xl.xcs") or name.endswith(".xl.xcr"):
            device = fp.device(name)
            nodes.add(device.terminals["plus"])
            kicks.add(device.terminals["minus"])
    return nodes, kicks


def arrange(groups, nodes, kicks):
    """Domains in order, and each domain's devices in order. The latch is
    kept small: the domains that hold its devices meet in the middle, with
    those devices at the ends that face each other, since wiring on a latch
    node takes from the kick that flips it (the extracted trial needed a
    90 fF kick against 26 fF of wiring)."""
    def count(key, nets):
        return sum(1 for group in groups[key] if set(group.devices[0][0].nets) & nets)

    def facing(key, nets, right):
        inside = sorted((group for group in groups[key] if set(group.devices[0][0].nets) & nets), key=lambda group: group.width)
        outside = [group for group in groups[key] if group not in inside]
        return outside + inside[::-1] if right else inside + outside

    plain = sorted((key for key in groups if not count(key, nodes | kicks)),
                   key=lambda key: ({"sub": 0, "well": 1, "iso": 2}[key[0]], -row_width(groups[key])))
    kick = [key for key in groups if count(key, kicks) and not count(key, nodes)]
    high = [key for key in groups if count(key, nodes) and key[0] == "well"]
    low = sorted((key for key in groups if count(key, nodes) and key[0] != "well"), key=lambda key: -count(key, nodes))
    rows = {key: groups[key] for key in plain}
    rows.update({key: facing(key, nodes | kicks, True) for key in kick})
    rows.update({key: facing(key, nodes | kicks, False) for key in low})
    # The high side's well is cut in two, the switch and the rest on the
    # left of the kick drivers and the latch's own devices on their right,
    # so that the kicks reach the coupling pair in a few microns.
    ahead, latch = [], []
    for key in high:
        inside = [group for group in groups[key] if set(group.devices[0][0].nets) & (nodes | kicks)]
        outside = [group for group in groups[key] if group not in inside]
        if outside:
            rows[key] = outside
            ahead.append(key)
        rows[key + ("latch",)] = sorted(inside, key=lambda group: group.width)[::-1]
        latch.append(key + ("latch",))
    order = plain + ahead + kick + latch + low
    return [(key, rows[key]) for key in order]


def draw_band(fp, clusters, y):
    """One band from y: the clusters' domains in a row, then the capacitors'
    plates laid out in x above where the channel will be, each near the
    devices on its nets. Returns the pins, the plates (group, x) and the
    row's top."""
    x, pins, wanted, spans = 0.0, [], [], []
    for cluster, groups, caps in clusters:
        start = x
        nodes, kicks = latch_nets(fp, caps)
        for key, row in arrange(groups, nodes, kicks):
            box, placed, extra = draw_domain(fp, key, row, x, y)
            pins += [rect for group in placed for rect in pins_of(group)]
            pins += [rect for shape in extra for rect in pins_of(shape)]
            x = box[2] + DOMAIN_GAP
        spans.append((" ".join(cluster), start, x - DOMAIN_GAP))
        for name in caps:
            device = fp.device(name)
            units = math.ceil(um(device.params["w"]) * um(device.params["l"]) / MIM_AREA)
            for _ in range(units):
                wanted.append((fp.passive(name, units=units), start))

    # capacitors cut into plates of at most MIM_AREA, each centred over the
    # pins of its nets where the plates before it leave room
    centre = defaultdict(list)
    for rect in pins:
        centre[rect.net].append((rect.x0 + rect.x1) / 2)
    # smallest first, so that a coupling pair lands over its latch and the
    # bootstrap plates take what is left
    wanted.sort(key=lambda item: item[0].width * item[0].height)
    placed, taken = [], []
    for group, start in wanted:
        device = group.devices[0][0]
        # a coupling capacitor sits over its latch node, a bootstrap
        # capacitor between its two plates' nets
        terminals = ("plus",) if device.name.endswith((".xl.xcs", ".xl.xcr")) else ("plus", "minus")
        xs = [value for terminal in terminals for value in centre.get(device.terminals[terminal], [])]
        target = max((sum(xs) / len(xs) if xs else start) - group.width / 2, 0.0)
        places = [target] + [end + 1.5 for _, end in taken] + [begin - 1.5 - group.width for begin, _ in taken]
        places = [x for x in places if x >= 0.0 and all(x + group.width + 1.5 <= begin or x >= end + 1.5 for begin, end in taken)]
        x = snap(min(places, key=lambda x: abs(x - target)))
        taken.append((x, x + group.width))
        placed.append((group, x))

    top = max(rect.y1 for rect in fp.rects if rect.y0 >= y - 1e-6)
    top = max([top] + [group.box[3] + dy for group, dx, dy in fp.groups if group.box[1] + dy >= y - 1e-6])
    for name, x0, x1 in spans:
        fp.blocks[name] = (x0, y, x1, top)
    return pins, placed, top


def core(fp):
    names = list(fp.netlist)
    order = [instance for band in CORE_BANDS for cluster in band for instance in cluster]
    stray = sorted({name.split(".")[0] for name in names} - set(order))
    if stray:
        raise LayoutError(f"instances with no place in the core: {', '.join(stray)}")

    # devices of every cluster, drawn in one KLayout run
    bands = []
    for band in CORE_BANDS:
        clusters = []
        for cluster in band:
            members = [name for name in names if name.split(".")[0] in cluster]
            domains, caps = domains_of(fp, members)
            nodes = latch_nets(fp, caps)[0]
            groups = {key: [mos_group(fp, name, nodes) for name in found] for key, found in domains.items()}
            clusters.append((cluster, groups, caps))
        bands.append(clusters)
    fp.realise([group for clusters in bands for _, groups, _ in clusters for row in groups.values() for group in row])

    # latch nodes keep their risers apart
    for name, device in fp.netlist.items():
        if name.endswith(".xl.xcs") or name.endswith(".xl.xcr"):
            fp.clearance[device.terminals["plus"]] = 0.4

    # Nets with pins in more than one band run on a spine of Metal4 trunks
    # left of the bands, and on their own tracks out to it in each band.
    band_nets = []
    for clusters in bands:
        found = set()
        for _, groups, caps in clusters:
            for row in groups.values():
                for group in row:
                    found |= {rect.net for rect in pins_of(group)}
            found |= {fp.device(name).terminals[terminal] for name in caps for terminal in ("plus", "minus")}
            found |= {fp.device(key[1]).terminals[terminal] for key in groups if key[0] == "iso" for terminal in ("isosub", "nwell")}
            found |= {"VSS"} | {key[1] for key in groups if key[0] == "well"}
        band_nets.append(found)
    spine = sorted({net for i, a in enumerate(band_nets) for b in band_nets[i + 1:] for net in a & b},
                   key=lambda net: (net not in fp.ports, net))
    # a free pitch between trunks, since the phases run side by side the
    # whole height of the core
    spine_x = {net: -2.0 - 2 * index * TRACK for index, net in enumerate(spine)}

    y, levels, tracks = 0.0, {}, defaultdict(list)
    for clusters in bands:
        pins, plates, row_top = draw_band(fp, clusters, y)

        # levels: capacitor nets at the top of the channel, the rest below
        reach = defaultdict(list)
        for rect in pins:
            reach[rect.net].append((rect.x0, rect.x1))
        for group, gx in plates:
            for rect in pins_of(group):
                reach[rect.net].append((rect.x0 - group.box[0] + gx, rect.x1 - group.box[0] + gx))
        cap_nets = {rect.net for group, _ in plates for rect in pins_of(group)}
        spans = {net: (spine_x[net] - 0.5 if net in spine_x else min(a for a, _ in xs), max(b for _, b in xs))
                 for net, xs in reach.items()}
        # Each latch's nodes run on two tracks of their own just over the
        # latch, below the channel, since every micron of riser up to the
        # channel takes from the kick. The coupling pair comes down to them.
        # The kicks come down to tracks of their own beside them, each
        # next to the node that it kicks: INB, its kick, IN's kick, IN.
        local = {}
        for _, _, caps in clusters:
            pairs = [(fp.device(name).terminals["plus"], fp.device(name).terminals["minus"])
                     for name in sorted(caps) if name.endswith((".xl.xcr", ".xl.xcs"))]
            if len(pairs) != 2:
                continue
            (node_b, kick_b), (node, kick) = pairs
            for found in ([node_b, kick_b, kick, node], [node_b, node]):
                own = [rect for rect in pins if rect.net in found]
                own += [Rect("Metal3", rect.x0 - group.box[0] + gx, 0, rect.x1 - group.box[0] + gx, 0, rect.net)
                        for group, gx in plates for rect in pins_of(group) if rect.net in found]
                x0, x1 = min(rect.x0 for rect in own) - 0.5, max(rect.x1 for rect in own) + 0.5
                below = max(rect.y1 for rect in fp.layer_rects("Metal3")
                            if rect.x1 > x0 - 0.3 and rect.x0 < x1 + 0.3 and y - 1e-6 <= rect.y0 and rect.y1 <= row_top + 1e-6)
                levels_here = [below + 0.7 + 2 * index * TRACK for index in range(len(found))]
                if levels_here[-1] + 0.7 < row_top + 1.2:
                    local.update(zip(found, levels_here))
                    break
        nodes = set()
        for _, _, caps in clusters:
            nodes |= latch_nets(fp, caps)[0]
        nodes -= set(local)
        classes = [{net for net in spans if net in nodes},
                   {net for net in spans if net not in nodes and net not in cap_nets and net not in local},
                   {net for net in spans if net not in nodes and net in cap_nets and net not in local}]
        # A latch node's track keeps an empty track on either side, since
        # what couples it to the other node or to the switch's gate takes
        # from the kick.
        base, level, count = row_top + 1.2, {}, 0
        for members in classes:
            found, used = left_edge([(net, *spans[net]) for net in members], gap=2.0 if members is classes[0] else 1.0)
            step = 2 if members is classes[0] else 1
            level.update({net: base + 0.3 + (count + step * index) * TRACK for net, index in found.items()})
            count += step * used
        channel_top = base + 0.3 + count * TRACK + 1.0
        level.update(local)

        # The capacitors' risers come down only to the upper tracks, so they
        # go first and the risers from below pass them.
        cap_top, first = channel_top, set()
        for group, gx in plates:
            placed = fp.place(group, gx, channel_top + 1.5)
            pins += pins_of(placed)
            first |= {id(rect) for rect in pins_of(placed)}
            cap_top = max(cap_top, placed.box[3])

        # risers from every pin to its net's track; four on a long band
        buses = defaultdict(list)
        for rect in pins:
            if rect.x1 - rect.x0 > 20.0:
                buses[rect.net] += [(rect, rect.x0 + fraction * (rect.x1 - rect.x0)) for fraction in (0.1, 0.37, 0.63, 0.9)]
            else:
                buses[rect.net].append((rect, None))
        channel(fp, [(net, level[net], shapes) for net, shapes in buses.items()], first)
        for net in level:
            if net in spine_x:
                fp.track(net, level[net], spine_x[net] - 0.2, spans[net][1])
                tracks[net].append(level[net])
        levels.update({net: value for net, value in level.items() if net not in levels})
        fp.blocks[f"channel at y = {base:.0f}"] = (0.0, base, max(rect.x1 for rect in pins), channel_top)
        y = cap_top + 3.0

    # the spine
    for net, found in tracks.items():
        if len(found) > 1:
            fp.trunk(net, spine_x[net], min(found) - 0.2, max(found) + 0.2)

    for port in fp.ports:
        if port not in levels:
            raise LayoutError(f"port {port} has no pin in the core")
        track = max((rect for rect in fp.layer_rects("Metal3") if rect.net == port and rect.route
                     and abs((rect.y0 + rect.y1) / 2 - levels[port]) < 1e-6), key=lambda rect: rect.x1 - rect.x0)
        fp.label(port, "Metal3", (track.x0 + track.x1) / 2, levels[port])


BLOCKS = {"core_trial": core_trial, "core": core}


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
    except (LayoutError, SchematicError) as error:
        sys.exit(f"layout: {error}")
    x0, y0, x1, y1 = fp.area()
    print(f"{args.cell}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {len(fp.netlist)} devices")
    for name, (x0, y0, x1, y1) in fp.blocks.items():
        print(f"  {name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    for name, (w, l) in sorted(fp.enlarged.items()):
        device = fp.device(name)
        print(f"  {name} drawn w={w:g}u l={l:g}u for its devices, schematic w={um(device.params['w']):g}u l={um(device.params['l']):g}u")


if __name__ == "__main__":
    main()
