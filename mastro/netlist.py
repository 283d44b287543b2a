# ============================================================================
# netlist.py                        SPICE subcircuits from cell intent
# ============================================================================

import pathlib
import re

import jinja2

from mastro.cell import Device, Instance, Intent

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

_env = jinja2.Environment(
    loader=jinja2.PackageLoader("mastro", "templates"),
    trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
    undefined=jinja2.StrictUndefined)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _value_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    if not match:
        raise NetlistError(f"cannot read size {text!r}")
    value = float(match.group(1))
    return value * 1e-3 if match.group(2) == "n" else value


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(path):
    """Read every .subckt of a SPICE file into {name: Intent}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"no such schematic: {path}")
    subckts = {}
    current = None
    for line in _logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: nested .subckt {words[1]}")
            current = words[1]
            subckts[current] = Intent(ports=words[2:])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            params = {k: v for k, v in (w.split("=", 1) for w in words if "=" in w)}
            nodes = [w for w in words[1:] if "=" not in w]
            if nodes[-1] in MODELS:
                if len(nodes) != 5:
                    raise NetlistError(f"{path}: {words[0]} needs d g s b model")
                for key in ("w", "l"):
                    if key not in params:
                        raise NetlistError(f"{path}: {words[0]} has no {key}")
                subckts[current].devices.append(Device(
                    name=words[0], model=nodes[-1],
                    d=nodes[0], g=nodes[1], s=nodes[2], b=nodes[3],
                    w=_value_um(params["w"]), l=_value_um(params["l"]),
                    ng=int(params.get("ng", 1)), m=int(params.get("m", 1))))
            else:
                subckts[current].instances.append(
                    Instance(name=words[0], cell=nodes[-1], nets=nodes[:-1]))
        else:
            raise NetlistError(f"{path}: cannot read line {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return subckts


def read_leaf(path, name):
    subckts = read_subckts(path)
    if name not in subckts:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    return subckts[name]


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def subckt_text(name, intent):
    return _env.get_template("subckt.spice.j2").render(
        name=name, ports=intent.ports,
        devices=intent.devices, instances=intent.instances)


def write_cell(cell, directory):
    """Write one subcircuit for the cell into DIRECTORY/CELL.spice."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{cell.name}.spice"
    path.write_text(subckt_text(cell.name, cell.intent))
    return path


def hierarchy(top, sources):
    """TOP and every subcircuit below it, each once, leaves first.

    SOURCES maps a subcircuit name to the file that holds it.
    """
    order, seen = [], set()

    def visit(name):
        if name in seen:
            return
        if name not in sources:
            raise NetlistError(f"no file holds subcircuit {name}")
        seen.add(name)
        for instance in read_leaf(sources[name], name).instances:
            visit(instance.cell)
        order.append(name)

    visit(top)
    return order
