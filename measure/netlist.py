import re
from dataclasses import dataclass
from pathlib import Path

from .reader import MeasureError, read_text

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# cells of the kit model files, which are never read
KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap", "sg13_lv_nmos", "sg13_lv_pmos",
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str
    parameters: dict
    where: str


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: list


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nets: tuple
    w: float
    l: float


def spice_number(text, where):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasureError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def _tokens(line):
    # keep {expressions} and 'expressions' whole, and join key = value
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|\S)+", line)


def _statements(path, title, stack=()):
    """Yield (where, line) for every statement, with continuations joined and relative .include files read in."""
    path = Path(path)
    if path.resolve() in stack:
        raise MeasureError(f"{path}: includes itself")
    lines = read_text(path).splitlines()

    # join continuations
    statements = []
    for number, text in enumerate(lines[1:] if title else lines, 2 if title else 1):
        text = re.sub(r"(^|\s)\$.*", "", text).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise MeasureError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + text[1:]
        else:
            statements.append([f"{path}:{number}", text])

    for where, text in statements:
        words = text.split(None, 1)
        if not words[0].lower().startswith(".inc"):
            yield where, text
            continue
        if len(words) < 2:
            raise MeasureError(f"{where}: .include without a file")

        # kit model files are given by absolute path and are left out
        name = words[1].strip().strip("'\"")
        if not Path(name).is_absolute():
            yield from _statements(path.parent / name, False, stack + (path.resolve(),))


def read_netlist(path):
    """Return the subcircuits defined in a deck and its relative .include files, and the top-level instances."""
    subcircuits = {}
    top = []
    current = None
    control = False
    for where, text in _statements(path, True):
        tokens = [token.lower() for token in _tokens(text)]
        keyword = tokens[0]

        # control block
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
            continue
        if keyword == ".end":
            break

        # subcircuit definitions
        if keyword == ".subckt":
            if current:
                raise MeasureError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise MeasureError(f"{where}: .subckt without a name")
            if tokens[1] in subcircuits:
                raise MeasureError(f"{where}: subcircuit {tokens[1]} defined twice")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subcircuit(tokens[1], tuple(ports), [])
            subcircuits[current.name] = current
            continue
        if keyword == ".ends":
            if not current:
                raise MeasureError(f"{where}: .ends without .subckt")
            current = None
            continue

        # subcircuit instances
        if not keyword.startswith("x"):
            continue
        names = [token for token in tokens[1:] if "=" not in token and token != "params:"]
        if not names:
            raise MeasureError(f"{where}: instance {keyword} names no subcircuit")
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        instance = Instance(keyword, tuple(names[:-1]), names[-1], parameters, where)
        (current.instances if current else top).append(instance)

    if current:
        raise MeasureError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits, top


def _size(instance, key):
    if key not in instance.parameters:
        raise MeasureError(f"{instance.where}: {instance.name} has no {key}=")
    return spice_number(instance.parameters[key], f"{instance.where}: {key} of {instance.name}")


def _expand(instances, ports, prefix, subcircuits, stack, devices):
    for instance in instances:
        path = prefix + instance.name
        nets = tuple(net if net == "0" else ports.get(net, prefix + net) for net in instance.nets)

        if instance.cell in MOS_MODELS:
            if len(nets) != 4:
                raise MeasureError(f"{instance.where}: {path} has {len(nets)} terminals, a MOS device has 4")
            devices.append(Device(path, instance.cell, nets, _size(instance, "w"), _size(instance, "l")))
        elif instance.cell in subcircuits:
            cell = subcircuits[instance.cell]
            if cell.name in stack:
                raise MeasureError(f"{instance.where}: subcircuit {cell.name} instantiates itself")
            if len(nets) != len(cell.ports):
                raise MeasureError(f"{instance.where}: {path} connects {len(nets)} nets, "
                                   f"subcircuit {cell.name} has {len(cell.ports)} ports")
            _expand(cell.instances, dict(zip(cell.ports, nets)), path + ".", subcircuits, stack + (cell.name,),
                    devices)
        elif instance.cell not in KIT_CELLS:
            raise MeasureError(f"{instance.where}: subcircuit {instance.cell} of {path} is not defined")


def mos_devices(path):
    """Return every sg13_hv MOS device of a deck, with hierarchical lower-case names for its nets."""
    subcircuits, top = read_netlist(path)
    devices = []
    _expand(top, {}, "", subcircuits, (), devices)
    if not devices:
        raise MeasureError(f"{path}: no {' or '.join(MOS_MODELS)} devices")
    return devices
