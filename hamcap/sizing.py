#!/usr/bin/env python3
"""gm/ID and switch Ron tables for Hamcap, simulated with ngspice on the IHP SG13G2 models."""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "sizing"
DOC = REPO / "doc" / "sizing.rst"

PARALLEL_RUNS = 2
PROBE_WIDTH_UM = 10.0
PROBE_FINGERS = 2
SWITCH_VDS = 0.05
SETTLE_TOLERANCE = 1e-3

# settling bound f = 1/(20 Ron Cs)
SETTLING_FREQUENCY = 5e6
FLYING_CAP = 200e-12

# load currents
TRANSFER_CURRENT = 200e-6
CHARGE_CURRENT = 600e-6
CONDUCTION_DUTY = 0.5

GMID_TARGETS = (15.0, 10.0, 5.0)
LV_SWEEP = (0.1, 1.5, 0.025)
HV_SWEEP = (0.1, 3.3, 0.05)


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temperature: float
    vin: float
    vdd: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 27.0, 1.0, 1.2),
    "ss_cold": Corner("ss_cold", "mos_ss", -40.0, 0.95, 1.08),
    "ff_hot": Corner("ff_hot", "mos_ff", 85.0, 1.05, 1.32),
}
GMID_CORNERS = ("tt", "ss_cold")
SWITCH_CORNERS = ("tt", "ss_cold", "ff_hot")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    length: float
    polarity: int
    sweep: tuple


GMID_DEVICES = (
    Device("lv_nmos_l013", "sg13_lv_nmos", 0.13, 1, LV_SWEEP),
    Device("lv_nmos_l050", "sg13_lv_nmos", 0.5, 1, LV_SWEEP),
    Device("lv_pmos_l013", "sg13_lv_pmos", 0.13, -1, LV_SWEEP),
    Device("lv_pmos_l050", "sg13_lv_pmos", 0.5, -1, LV_SWEEP),
    Device("hv_nmos_l060", "sg13_hv_nmos", 0.6, 1, HV_SWEEP),
    Device("hv_pmos_l050", "sg13_hv_pmos", 0.5, -1, HV_SWEEP),
)
GMID_FIELDS = ("ids", "gm", "cgg", "cgsol", "cgdol")


@dataclass(frozen=True)
class Bias:
    source: float
    gate: float
    bulk: float


def pmos_drive(corner):
    return -0.75 * (corner.vin + corner.vdd - 0.2)


@dataclass(frozen=True)
class Switch:
    name: str
    key: str
    model: str
    length: float
    nodes: str
    target: float | None
    frequency: float
    current: float
    bias: Callable[[Corner], Bias]
    width_from: str | None = None

    @property
    def polarity(self):
        return 1 if "nmos" in self.model else -1


SWITCHES = (
    Switch("S1", "s1", "sg13_hv_nmos", 0.6, "a1-VIN", 25.0, 10e6, CHARGE_CURRENT,
           lambda c: Bias(c.vin, 3 * c.vin - 0.45, 0.0)),
    Switch("S2", "s2", "sg13_hv_pmos", 0.5, "a2-VIN", 25.0, 10e6, CHARGE_CURRENT,
           lambda c: Bias(0.0, pmos_drive(c), 0.0)),
    Switch("S3", "s3", "sg13_hv_pmos", 0.5, "b1-VSS", 25.0, 10e6, CHARGE_CURRENT,
           lambda c: Bias(0.0, pmos_drive(c), 0.0)),
    Switch("S4", "s4", "sg13_hv_pmos", 0.5, "b2-VSS", 25.0, 10e6, CHARGE_CURRENT,
           lambda c: Bias(0.0, pmos_drive(c), 0.0)),
    Switch("S5", "s5", "sg13_hv_pmos", 0.5, "b2-VIN", 50.0, 5e6, CHARGE_CURRENT,
           lambda c: Bias(0.0, pmos_drive(c), 0.0)),
    Switch("S6 step-up", "s6up", "sg13_hv_pmos", 0.5, "a2-b1", 50.0, 10e6, CHARGE_CURRENT,
           lambda c: Bias(0.0, pmos_drive(c), 0.0)),
    Switch("S6 inverse", "s6inv", "sg13_hv_pmos", 0.5, "a2-b1", None, 10e6, CHARGE_CURRENT,
           lambda c: Bias(-c.vin, -2.6 * c.vin, 0.0), width_from="S6 step-up"),
    Switch("S7", "s7", "sg13_hv_pmos", 0.5, "a1-VGH", 50.0, 5e6, TRANSFER_CURRENT,
           lambda c: Bias(0.0, -(3 * c.vin - 0.45), 0.0)),
    Switch("S8", "s8", "sg13_hv_nmos", 0.6, "a1-VSS", 50.0, 5e6, CHARGE_CURRENT,
           lambda c: Bias(0.0, c.vin + c.vdd - 0.2, 0.0)),
    Switch("S9", "s9", "sg13_hv_pmos", 0.5, "b2-VGL", 200.0, 5e6, TRANSFER_CURRENT,
           lambda c: Bias(-(2 * c.vin - 0.3), -3.2, 0.0)),
)


# sizing arithmetic

def settling_resistance(frequency, capacitance):
    return 1.0 / (20.0 * frequency * capacitance)


def rms_current(average, duty=CONDUCTION_DUTY):
    if not 0.0 < duty <= 1.0:
        raise SizingError(f"conduction duty {duty} outside (0, 1]")
    return average / math.sqrt(duty)


def width_for_ron(ron_width, target, grid=1.0):
    """Smallest width on the grid (um) whose Ron is at most target (ohm)."""
    if not (ron_width > 0 and target > 0 and math.isfinite(ron_width)):
        raise SizingError(f"cannot size from Ron*W {ron_width} and target {target}")
    return math.ceil(ron_width / target / grid - 1e-9) * grid


def balance_width(current_rms, ron_width, charge_width, drive, frequency):
    """Width (um) minimising I^2 Ron(W) + Qg(W) V f with Ron = RonW/W and Qg = QgW W."""
    terms = (current_rms, ron_width, charge_width, drive, frequency)
    if not all(math.isfinite(term) and term > 0 for term in terms):
        raise SizingError(f"balance width needs positive finite terms, got {terms}")
    return current_rms * math.sqrt(ron_width / (charge_width * drive * frequency))


def switch_loss(width, current_rms, ron_width, charge_width, drive, frequency):
    return current_rms ** 2 * ron_width / width + charge_width * width * drive * frequency


# ngspice output parsing

def read_columns(path, names):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing ngspice output {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SizingError(f"{path} holds no data rows")
    header = lines[0]
    if len(header) != len(names) + 1 or header[1:] != list(names):
        raise SizingError(f"{path} header {header} does not match {list(names)}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SizingError(f"{path} has a non-numeric entry: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SizingError(f"{path} has ragged rows")
    if not np.all(np.isfinite(data)):
        raise SizingError(f"{path} has non-finite values")
    columns = {name: data[:, index + 1] for index, name in enumerate(names)}
    columns["scale"] = data[:, 0]
    return columns


def read_measures(path, keys):
    """Read 'key value' lines echoed by the deck, every key exactly once."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing ngspice output {path}")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SizingError(f"{path}: garbled line {line!r}")
        key, text = fields
        if key in found:
            raise SizingError(f"{path}: {key} appears twice")
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"{path}: {key} has no number ({text!r})") from None
        if not math.isfinite(value):
            raise SizingError(f"{path}: {key} is {value}")
        found[key] = value
    missing = [key for key in keys if key not in found]
    if missing:
        raise SizingError(f"{path}: no value for {', '.join(missing)}")
    return found


# decks

def model_libraries(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} {corner.section}",
        f".lib {models / 'cornerMOShv.lib'} {corner.section}",
        f".lib {models / 'cornerRES.lib'} res_typ",
    ]


def device_parameters(model, length):
    return f"{model} w={PROBE_WIDTH_UM:g}u l={length:g}u ng={PROBE_FINGERS}"


def gmid_vector(device, field):
    return f"{device.name}_{field}"


def gmid_deck(corner):
    lines = [f"gm/ID sweeps {corner.name}", *model_libraries(corner), f".temp {corner.temperature:g}", ""]
    vds = corner.vdd / 2

    lines += ["* gate and drain rails", "vlv glvn 0 0", "vhv ghvn 0 0",
              "elvp glvp 0 glvn 0 -1", "ehvp ghvp 0 ghvn 0 -1",
              f"vdn dn 0 {vds:g}", f"vdp dp 0 {-vds:g}", ""]

    lines.append("* probes")
    for device in GMID_DEVICES:
        family = "lv" if device.model.startswith("sg13_lv") else "hv"
        gate = f"g{family}{'n' if device.polarity > 0 else 'p'}"
        drain = "dn" if device.polarity > 0 else "dp"
        lines.append(f"x{device.name} {drain} {gate} 0 0 {device_parameters(device.model, device.length)}")

    saves = []
    for device in GMID_DEVICES:
        for field in GMID_FIELDS:
            saves.append(f"@n.x{device.name}.n{device.model}[{field}]")
    lines += ["", ".save " + " ".join(saves), "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]

    for family, source in (("lv", "vlv"), ("hv", "vhv")):
        members = [d for d in GMID_DEVICES if d.model.startswith(f"sg13_{family}")]
        start, stop, step = members[0].sweep
        lines.append(f"dc {source} {start:g} {stop:g} {step:g}")
        vectors = []
        for device in members:
            for field in GMID_FIELDS:
                name = gmid_vector(device, field)
                lines.append(f"let {name} = @n.x{device.name}.n{device.model}[{field}]")
                vectors.append(name)
        lines.append(f"wrdata gmid_{family}.dat {' '.join(vectors)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def switch_keys(switch):
    return [f"{quantity}_{switch.key}" for quantity in ("id", "qg", "vg")]


def switch_deck(corner):
    lines = [f"switch Ron and gate charge {corner.name}", *model_libraries(corner),
             f".temp {corner.temperature:g}", ""]
    stop = 4e-9

    for switch in SWITCHES:
        bias = switch.bias(corner)
        drain = bias.source + switch.polarity * SWITCH_VDS
        key = switch.key
        lines += [
            f"* {switch.name}",
            f"vs_{key} s_{key} 0 {bias.source:g}",
            f"vd_{key} d_{key} 0 {drain:g}",
            f"vb_{key} b_{key} 0 {bias.bulk:g}",
            f"vp_{key} p_{key} 0 pulse({bias.source:g} {bias.gate:g} 200p 100p 100p 1 2)",
            f"xr_{key} p_{key} q_{key} 0 rppd w=0.5u l=2u",
            f"vq_{key} q_{key} g_{key} 0",
            f"xm_{key} d_{key} g_{key} s_{key} b_{key} {device_parameters(switch.model, switch.length)}",
            "",
        ]

    lines += [".control", "set num_threads=1", "option numdgt=8", f"tran 2p {stop:g}"]
    for switch in SWITCHES:
        key = switch.key
        lines += [
            f"meas tran id_{key} find i(vd_{key}) at={stop:g}",
            f"meas tran qg_{key} integ i(vq_{key}) from=0 to={stop:g}",
            f"meas tran vg_{key} find v(g_{key}) at={stop:g}",
        ]
    redirect = ">"
    for switch in SWITCHES:
        for name in switch_keys(switch):
            lines.append(f'echo "{name} $&{name}" {redirect} switches.txt')
            redirect = ">>"
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# running

def run_deck(name, text):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.cir").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed in {folder} (exit {result.returncode}), see ngspice.log")
    return folder


def run_all():
    if "PDK_ROOT" not in os.environ:
        raise SizingError("PDK_ROOT is not set")
    jobs = [(f"gmid_{name}", gmid_deck(CORNERS[name])) for name in GMID_CORNERS]
    jobs += [(f"switch_{name}", switch_deck(CORNERS[name])) for name in SWITCH_CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        folders = list(pool.map(lambda job: run_deck(*job), jobs))
    return dict(zip((name for name, _ in jobs), folders))


# gm/ID tables

def gmid_table(columns, device):
    ids = np.abs(columns[gmid_vector(device, "ids")])
    gm = columns[gmid_vector(device, "gm")]
    cgg = sum(columns[gmid_vector(device, field)] for field in ("cgg", "cgsol", "cgdol"))
    if np.any(ids <= 0) or np.any(cgg <= 0):
        raise SizingError(f"{device.name}: non-positive drain current or gate capacitance")
    return {
        "vgs": columns["scale"],
        "gm_id": gm / ids,
        "id_w": ids / PROBE_WIDTH_UM * 1e6,
        "gm_cgg": gm / cgg * 1e-9,
    }


def write_gmid_csv(path, table):
    rows = np.column_stack([table["vgs"], table["gm_id"], table["id_w"], table["gm_cgg"]])
    header = "vgs_abs_v,gm_id_per_v,id_w_ua_per_um,gm_cgg_grad_per_s"
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")


def at_gmid(table, target):
    """Interpolate |Vgs|, ID/W and gm/Cgg where gm/ID falls through target above its peak."""
    peak = int(np.argmax(table["gm_id"]))
    gm_id = table["gm_id"][peak:]
    if not gm_id[-1] <= target <= gm_id[0]:
        return None
    order = np.argsort(gm_id)
    return {name: float(np.interp(target, gm_id[order], table[name][peak:][order]))
            for name in ("vgs", "id_w", "gm_cgg")}


def collect_gmid(folders):
    tables = {}
    for corner in GMID_CORNERS:
        for family in ("lv", "hv"):
            members = [d for d in GMID_DEVICES if d.model.startswith(f"sg13_{family}")]
            names = [gmid_vector(d, field) for d in members for field in GMID_FIELDS]
            columns = read_columns(folders[f"gmid_{corner}"] / f"gmid_{family}.dat", names)
            for device in members:
                table = gmid_table(columns, device)
                write_gmid_csv(BUILD / f"gmid_{device.name}_{corner}.csv", table)
                tables[device.name, corner] = table
    return tables


# switch tables

@dataclass
class SwitchResult:
    switch: Switch
    vgs: dict
    ron_width: dict
    charge_width: dict
    width: float = 0.0
    balance: float = 0.0


def collect_switches(folders):
    results = []
    measures = {}
    for corner in SWITCH_CORNERS:
        keys = [key for switch in SWITCHES for key in switch_keys(switch)]
        measures[corner] = read_measures(folders[f"switch_{corner}"] / "switches.txt", keys)

    for switch in SWITCHES:
        vgs, ron_width, charge_width = {}, {}, {}
        for corner in SWITCH_CORNERS:
            values = measures[corner]
            bias = switch.bias(CORNERS[corner])
            current = values[f"id_{switch.key}"]
            if abs(values[f"vg_{switch.key}"] - bias.gate) > SETTLE_TOLERANCE:
                raise SizingError(f"{switch.name} {corner}: gate did not settle")
            # ngspice counts source current into the + node, so an nmos drain source sinks negative
            if current * switch.polarity >= 0:
                raise SizingError(f"{switch.name} {corner}: drain current {current:g} has the wrong sign")
            charge = values[f"qg_{switch.key}"] * switch.polarity
            if charge <= 0:
                raise SizingError(f"{switch.name} {corner}: gate charge {charge:g} is not positive")
            vgs[corner] = bias.gate - bias.source
            ron_width[corner] = SWITCH_VDS / abs(current) * PROBE_WIDTH_UM
            charge_width[corner] = charge / PROBE_WIDTH_UM
        results.append(SwitchResult(switch, vgs, ron_width, charge_width))

    by_name = {result.switch.name: result for result in results}
    for result in results:
        switch = result.switch
        if switch.target is not None:
            result.width = width_for_ron(result.ron_width["ss_cold"], switch.target)
        else:
            result.width = by_name[switch.width_from].width
        result.balance = balance_width(rms_current(switch.current), result.ron_width["tt"],
                                       result.charge_width["tt"], abs(result.vgs["tt"]),
                                       switch.frequency)
    return results


# reports

def rst_table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *[line(row) for row in cells[1:]], rule]


def device_label(model, length):
    return f"{model.removeprefix('sg13_')} L{length:g}"


def per_width_rows(results):
    rows = []
    for result in results:
        rows.append([
            result.switch.name, device_label(result.switch.model, result.switch.length),
            result.switch.nodes,
            f"{result.vgs['tt']:.3f}", f"{result.vgs['ss_cold']:.3f}",
            *[f"{result.ron_width[corner]:.0f}" for corner in SWITCH_CORNERS],
            f"{result.charge_width['tt'] * 1e15:.2f}",
        ])
    return rows


def width_rows(results):
    rows = []
    for result in results:
        switch = result.switch
        rows.append([
            switch.name, device_label(switch.model, switch.length),
            f"{switch.target:g}" if switch.target else "report",
            f"{result.width:.0f}",
            *[f"{result.ron_width[corner] / result.width:.1f}" for corner in SWITCH_CORNERS],
            f"{result.charge_width['tt'] * result.width * 1e12:.3f}",
            f"{switch.frequency / 1e6:g}",
            f"{result.balance:.0f}",
        ])
    return rows


def gmid_rows(tables):
    rows = []
    for device in GMID_DEVICES:
        for target in GMID_TARGETS:
            typical = at_gmid(tables[device.name, "tt"], target)
            slow = at_gmid(tables[device.name, "ss_cold"], target)
            if typical is None:
                continue
            rows.append([
                device.model.removeprefix("sg13_"), f"{device.length:g}", f"{target:g}",
                f"{typical['vgs']:.3f}", f"{typical['id_w']:.3g}",
                f"{slow['id_w']:.3g}" if slow else "-",
                f"{typical['gm_cgg']:.3g}",
            ])
    return rows


PER_WIDTH_HEADER = ["switch", "device", "nodes", "Vgs tt (V)", "Vgs ss_cold (V)",
                    "RonW tt", "RonW ss_cold", "RonW ff_hot", "QgW tt (fC/um)"]
WIDTH_HEADER = ["switch", "device", "target (ohm)", "W (um)", "Ron tt", "Ron ss_cold",
                "Ron ff_hot", "Qg tt (pC)", "f (MHz)", "W balance (um)"]
GMID_HEADER = ["device", "L (um)", "gm/ID (1/V)", "abs Vgs tt (V)", "ID/W tt (uA/um)",
               "ID/W ss_cold (uA/um)", "gm/Cgg tt (Grad/s)"]


def corner_caveat(results):
    missed = [result.switch.name for result in results
              if result.switch.target is not None
              and max(result.ron_width.values()) / result.width > result.switch.target * 1.005]
    if not missed:
        return []
    names = missed[0] if len(missed) == 1 else ", ".join(missed[:-1]) + " and " + missed[-1]
    return [
        "",
        f"Note that {names} miss the target at tt or ff_hot although they meet it at ss_cold.",
        "With a large gate overdrive the higher mobility at -40 C outweighs the slow threshold,",
        "so ss_cold is not the worst case there.",
    ]


def write_document(results, tables):
    settling = settling_resistance(SETTLING_FREQUENCY, FLYING_CAP)
    corners = "\n".join(
        f"- {c.name}: {c.section}, {c.temperature:g} C, VIN {c.vin:g} V, VDD {c.vdd:g} V"
        for c in CORNERS.values())
    text = [
        ".. Written by hamcap/sizing.py. Change the script and run `make sizing` rather than editing this file.",
        "",
        "Switch sizing",
        "=============",
        "",
        "The switch targets start from the settling bound f = 1/(20 Ron Cs) of Zheng et al.,",
        "\"An area-saving and high power efficiency charge pump built in a TFT-LCD driver IC\",",
        f"section 4.1, which gives {settling:.0f} ohm at {SETTLING_FREQUENCY / 1e6:g} MHz "
        f"with a {FLYING_CAP * 1e12:g} pF flying capacitor.",
        "Every number below was simulated with ngspice on the PDK's PSP models at these corners:",
        "",
        corners,
        "",
        "Ron per width",
        "-------------",
        "",
        f"Each switch is simulated at its closed operating point with {SWITCH_VDS * 1e3:g} mV across it",
        f"on a {PROBE_WIDTH_UM:g} um device with {PROBE_FINGERS} fingers.",
        "The gate is driven through an rppd resistor from the source level (open) to the closed level,",
        "and the gate charge is the integral of the current into the gate pin.",
        "Note that the open level is taken as Vgs = 0, so the gate charge and the drive voltage",
        "below use the closed Vgs as the whole swing.",
        "RonW is in ohm*um.",
        "",
        *rst_table(PER_WIDTH_HEADER, per_width_rows(results)),
        "",
        "Widths",
        "------",
        "",
        "The width is the smallest whole micrometre that meets the target at ss_cold.",
        "S6 inverse uses the S6 step-up width and is reported only.",
        "Ron is in ohm.",
        *corner_caveat(results),
        "",
        "The balance width minimises I_rms^2 Ron(W) + Qg(W) V f (Zheng et al., section 5), with V the",
        "closed gate swing and tt values, so W = I_rms sqrt(RonW / (QgW V f)).",
        f"We take every switch current as a flat pulse over {CONDUCTION_DUTY:.0%} of its period, so",
        f"I_rms = I_avg/sqrt({CONDUCTION_DUTY:g}), with I_avg = {TRANSFER_CURRENT * 1e6:.0f} uA for the",
        f"transfer switches S7 and S9 (the same load assumed on VGL as on VGH) and",
        f"{CHARGE_CURRENT * 1e6:.0f} uA for the other switches.",
        "",
        *rst_table(WIDTH_HEADER, width_rows(results)),
        "",
        "gm/ID",
        "-----",
        "",
        "The level shifters are sized from gm/ID sweeps with the source and bulk tied and",
        "abs(Vds) = VDD/2. Cgg includes the overlap capacitance.",
        "The full tables are written to build/sizing/gmid_<device>_<corner>.csv.",
        "",
        *rst_table(GMID_HEADER, gmid_rows(tables)),
        "",
    ]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(text))


def write_switch_csv(results):
    header = ["switch", "device", "width_um", "balance_width_um"]
    for corner in SWITCH_CORNERS:
        header += [f"vgs_{corner}_v", f"ron_width_{corner}_ohm_um", f"qg_width_{corner}_fc_per_um"]
    lines = [",".join(header)]
    for result in results:
        row = [result.switch.name, device_label(result.switch.model, result.switch.length),
               f"{result.width:g}", f"{result.balance:.1f}"]
        for corner in SWITCH_CORNERS:
            row += [f"{result.vgs[corner]:.4f}", f"{result.ron_width[corner]:.1f}",
                    f"{result.charge_width[corner] * 1e15:.3f}"]
        lines.append(",".join(row))
    (BUILD / "switches.csv").write_text("\n".join(lines) + "\n")


def print_summary(results):
    header = f"{'switch':<11} {'device':<13} {'W um':>6} {'Ron tt':>7} {'Ron ss':>7} {'Ron ff':>7} " \
             f"{'RonW tt':>8} {'QgW fC/um':>9} {'Qg pC':>7} {'Wbal um':>8}"
    print(header)
    for result in results:
        width = result.width
        print(f"{result.switch.name:<11} {device_label(result.switch.model, result.switch.length):<13} "
              f"{width:>6.0f} "
              + " ".join(f"{result.ron_width[c] / width:>7.1f}" for c in SWITCH_CORNERS)
              + f" {result.ron_width['tt']:>8.0f} {result.charge_width['tt'] * 1e15:>9.2f}"
              f" {result.charge_width['tt'] * width * 1e12:>7.3f} {result.balance:>8.0f}")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    folders = run_all()
    tables = collect_gmid(folders)
    results = collect_switches(folders)
    write_switch_csv(results)
    write_document(results, tables)
    print_summary(results)
    print(f"wrote {DOC.relative_to(REPO)} and {BUILD.relative_to(REPO)}/*.csv")


if __name__ == "__main__":
    try:
        main()
    except SizingError as error:
        sys.exit(f"sizing: {error}")
