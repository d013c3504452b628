# ----------------------------------------------------------------------------
# draws.py  Per-instance netlist with threshold mismatch draws
# ----------------------------------------------------------------------------
import hashlib
import math
import re

import numpy as np

SIGMA_V = 0.020     # threshold sigma of a one-fin device, divided by sqrt(nfin)

# the fixed mismatch sample of every seeded bench
SEEDS   = ("alder", "birch", "cedar", "hazel", "larch", "maple", "rowan", "spruce", "willow", "yew")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DrawError(Exception):
    pass


class Cell:
    def __init__(self, name, ports, params, lines):
        self.name = name
        self.ports = ports
        self.params = params
        self.lines = lines


# ----------------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    joined = []
    for raw in text.split("\n"):
        line = re.split(r"\s;|\s\$ ", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise DrawError(f"continuation with nothing to continue: '{raw[:60]}'")
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def split_params(words):
    """(plain words, {name: value}) of a line's words, name=value pairs last."""
    plain, params = [], {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise DrawError(f"garbled parameter '{word}'")
            params[name.lower()] = value
        elif params:
            raise DrawError(f"word '{word}' after the parameters")
        else:
            plain.append(word)
    return plain, params


def parse(text):
    """Subcircuits of a netlist by lower-case name. A cell repeated word for word is kept once."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DrawError(f".subckt {words[1] if len(words) > 1 else ''} inside .subckt {current.name}")
            plain, params = split_params(words[1:])
            if not plain:
                raise DrawError("a .subckt line without a name")
            current = Cell(plain[0].lower(), plain[1:], params, [])
        elif keyword == ".ends":
            if current is None:
                raise DrawError(".ends without .subckt")
            known = cells.get(current.name)
            if known is not None and (known.ports, known.params, known.lines) != \
                    (current.ports, current.params, current.lines):
                raise DrawError(f"two different definitions of {current.name}")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise DrawError(f".subckt {current.name} has no .ends")
    if not cells:
        raise DrawError("the netlist holds no subcircuit")
    return cells


def number(value, params):
    """A SPICE number, or {name} of a parameter in params."""
    text = value.strip().lower()
    braced = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if braced:
        if braced[1] not in params:
            raise DrawError(f"parameter {braced[1]} is not defined")
        return number(str(params[braced[1]]), params)
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text)
    if not match:
        raise DrawError(f"'{value}' is neither a number nor a parameter")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


# ----------------------------------------------------------------------------
# draws
# ----------------------------------------------------------------------------
def draw(seed, path, fins):
    """Threshold shift of one device, fixed by the seed name and the device path alone, so a device keeps
    its draw when others are added."""
    if fins <= 0 or not math.isfinite(fins):
        raise DrawError(f"{path}: fin count {fins} is not positive")
    digest = hashlib.sha256(f"{seed}/{path}".encode()).digest()
    generator = np.random.default_rng(int.from_bytes(digest[:8], "little"))
    return float(generator.standard_normal()) * SIGMA_V / math.sqrt(fins)


def copy_cell(cells, name, params, path, seed, out, record):
    """Writes a copy of cell name for the instance at path, with its parameters resolved and every device
    given its own delvtrand (none when seed is None); returns the copy's name."""
    cell = cells.get(name.lower())
    if cell is None:
        raise DrawError(f"{path}: no subcircuit {name} in the netlist")
    values = dict(cell.params)
    for key, value in params.items():
        if key not in values:
            raise DrawError(f"{path}: {name} has no parameter {key}")
        values[key] = value
    resolved = {key: number(value, {}) for key, value in values.items()}
    copy = f"{cell.name}__{path.replace('.', '__')}"

    body = []
    for line in cell.lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "n":
            plain, device = split_params(words)
            if len(plain) != 6:
                raise DrawError(f"{path}: device line '{line[:60]}' does not hold four nodes and a model")
            if "delvtrand" in device:
                raise DrawError(f"{path}: {plain[0]} already sets delvtrand")
            if "nfin" not in device:
                raise DrawError(f"{path}: {plain[0]} has no nfin")
            device = {key: value for key, value in device.items()}
            fins = number(device["nfin"], resolved)
            device["nfin"] = f"{fins:g}"
            for key in list(device):
                if "{" in device[key] and key != "nfin":
                    device[key] = f"{number(device[key], resolved):g}"
            device_path = f"{path}.{plain[0].lower()}"
            if seed is not None:
                shift = draw(seed, device_path, fins)
                device["delvtrand"] = f"{shift:.6g}"
                record.append((device_path, plain[5].lower(), fins, shift))
            body.append(" ".join(plain + [f"{key}={value}" for key, value in device.items()]))
        elif kind == "x":
            plain, child = split_params(words)
            if len(plain) < 2:
                raise DrawError(f"{path}: instance line '{line[:60]}' has no subcircuit")
            child = {key: f"{number(value, resolved):g}" for key, value in child.items()}
            inner = copy_cell(cells, plain[-1], child, f"{path}.{plain[0].lower()}", seed, out, record)
            body.append(" ".join(plain[:-1] + [inner]))
        else:
            body.append(line)

    header = " ".join([".subckt", copy] + cell.ports + [f"{key}={value:g}" for key, value in resolved.items()])
    out.append("\n".join([header] + body + [f".ends {copy}"]))
    return copy


def write(text, instances, seed):
    """Netlist of one copy of each (instance, cell) with its own draws: (text, {instance: copy name}, draws),
    draws being (device path, model, nfin, delvtrand) of every transistor."""
    cells = parse(text)
    out, record, names = [], [], {}
    for instance, cell in instances:
        names[instance] = copy_cell(cells, cell, {}, instance.lower(), seed, out, record)
    title = f"* per-instance copies, seed {seed}" if seed is not None else "* per-instance copies, no draws"
    return title + "\n\n" + "\n\n".join(out) + "\n", names, record
