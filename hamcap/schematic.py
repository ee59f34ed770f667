"""Read a cell's SPICE hierarchy into a flat list of kit devices."""

import dataclasses
import math
import re
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
FUNCTIONS = {name: getattr(math, name) for name in ("sqrt", "exp", "log", "sin", "cos", "pi", "floor", "ceil")}
FUNCTIONS.update(min=min, max=max, abs=abs, int=int)

# Kit devices that are drawn, and the wire loads that extraction replaces
DRAWN = re.compile(r"sg13_(lv|hv)_(nmos|pmos)|cap_cmim|rppd|rhigh|rsil|isolbox", re.I)
WIRE_LOADS = {"cparasitic", "ptap1", "ntap1"}
TERMINALS = {"nmos": 4, "pmos": 4, "cap_cmim": 2, "rppd": 2, "rhigh": 2, "rsil": 2, "isolbox": 3}


class SchematicError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict

    @property
    def terminals(self):
        """Nets by terminal name: d g s b for MOS, plus and minus for the rest."""
        if self.model.startswith("sg13_"):
            return dict(zip("dgsb", self.nets))
        if self.model == "isolbox":
            return dict(zip(("isosub", "nwell", "bn"), self.nets))
        return dict(zip(("plus", "minus", "bulk"), self.nets))


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    lines: list
    conditional: str = None


def value(text, scope=None):
    """A SPICE number or {expression}, with SI suffixes, in SI units."""
    text = text.strip().strip("{}'\"")
    python = NUMBER.sub(lambda m: repr(float(m[1]) * SCALE.get((m[2] or "").lower(), 1.0)), text)
    try:
        return float(eval(python, {"__builtins__": {}}, {**FUNCTIONS, **(scope or {})}))
    except Exception as error:
        raise SchematicError(f"cannot evaluate '{text}': {error}") from None


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def words_of(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\S)+", line)


def read_library(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = words_of(line)
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = Subcircuit(words[1].lower(), ports, defaults, [])
            elif keyword == ".ends":
                if current:
                    subcircuits[current.name] = current
                current = None
            elif keyword in (".if", ".elseif", ".else", ".endif") and current:
                current.conditional = current.conditional or f"{path}: {keyword} inside .subckt {current.name}"
            elif current and not keyword.startswith("."):
                current.lines.append(words)
        if current:
            raise SchematicError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def flatten(subcircuits, top):
    """Every drawn kit device under the subcircuit top, with nets named from the top level.

    Inner nets are named PATH.NET after the instance path (xhinv.latch)."""
    if top.lower() not in subcircuits:
        raise SchematicError(f"no .subckt {top}")
    devices = []

    def walk(cell, prefix, nets, overrides):
        # signoff's LVS takes the devices of every branch, so a cell that is
        # drawn must choose its devices without .if.
        if cell.conditional:
            raise SchematicError(f"{cell.conditional}; signoff's LVS reads every branch")
        scope = {}
        for key, text in {**cell.defaults, **overrides}.items():
            scope[key.lower()] = value(text, scope) if not isinstance(text, float) else text

        def net(name):
            if name.lower() in ("0", "gnd"):
                return "VSS"
            return nets.get(name.lower(), prefix + name)

        for words in cell.lines:
            name = words[0]
            plain = [word for word in words[1:] if "=" not in word]
            params = {key.lower(): value(text, scope) for key, text in (word.split("=", 1) for word in words[1:] if "=" in word)}
            path = prefix + name.lower()
            if not plain:
                raise SchematicError(f"{path}: no nets or model")
            model = plain[-1].lower()
            if model in WIRE_LOADS:
                continue
            if DRAWN.fullmatch(model):
                if len(plain) - 1 != TERMINALS[model.split("_")[-1] if model.startswith("sg13_") else model]:
                    raise SchematicError(f"{path}: {model} with {len(plain) - 1} nets")
                devices.append(Device(path, model, [net(node) for node in plain[:-1]], params))
            elif model in subcircuits:
                inner = subcircuits[model]
                if len(inner.ports) != len(plain) - 1:
                    raise SchematicError(f"{path}: {model} has {len(inner.ports)} ports, {len(plain) - 1} given")
                walk(inner, path + ".", dict(zip(map(str.lower, inner.ports), map(net, plain[:-1]))), params)
            else:
                raise SchematicError(f"{path}: unknown model {model}")

    walk(subcircuits[top.lower()], "", {port.lower(): port for port in subcircuits[top.lower()].ports}, {})
    return devices


def read_cell(top, folder="cells"):
    cell = read_library(sorted(Path(folder).glob("*.sp")))
    if top.lower() not in cell:
        raise SchematicError(f"no .subckt {top} in {folder}")
    return cell[top.lower()].ports, flatten(cell, top)


# Left out of the schematic that signoff compares. Extraction replaces the
# wire loads. signoff's LVS cannot read an isolbox, which Magic extracts as
# nothing, so the generator's own check holds each one to the schematic.
NOT_COMPARED = {"cparasitic", "isolbox"}


def write_drawn(top, out, folder="cells"):
    """The cell's schematic as drawn: its subcircuits without the devices of NOT_COMPARED."""
    blocks, order = {}, []
    for path in sorted(Path(folder).glob("*.sp")):
        current = None
        for line in logical_lines(path):
            words = words_of(line)
            if words[0].lower() == ".subckt":
                current = [line]
                blocks[words[1].lower()] = current
            elif current is not None:
                model = [word for word in words[1:] if "=" not in word][-1:]
                if words[0].startswith(".") or not set(model) & NOT_COMPARED:
                    current.append(line)
                if words[0].lower() == ".ends":
                    current = None

    def visit(name):
        if name in order or name not in blocks:
            return
        order.append(name)
        for line in blocks[name][1:]:
            plain = [word for word in words_of(line)[1:] if "=" not in word]
            if plain:
                visit(plain[-1].lower())

    visit(top.lower())
    text = [f"* {top} as drawn, without wire loads and isolboxes"]
    for name in order:
        text += blocks[name] + [""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(text))
