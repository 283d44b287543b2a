# ============================================================================
# pex.py                            merge parallel fingers of an extraction
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# diffusion parameters, each with its name for a finger drawn the other way round
MIRROR = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([munpf]?)")


class PexError(Exception):
    pass


def _number(name, text):
    match = VALUE.fullmatch(text.lower())
    if match is None:
        raise PexError(f"cannot read {name}={text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def _device(line):
    fields = line.split()
    nodes = [f for f in fields[1:] if "=" not in f]
    params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
    if len(nodes) != 5 or nodes[4] not in MODELS:
        raise PexError(f"cannot read device line {line!r}")
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise PexError(f"{fields[0]} has no {key}")
    return nodes, params


def merge(text):
    """Join the extraction's one-finger devices that share all four nets, W and L.

    Magic writes every finger as a device of its own. A group becomes one
    device with m equal to its count and the group's mean diffusion areas and
    perimeters, which keeps every total and halves the simulation time.
    """
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not any(line.lower().startswith(".subckt") for line in lines) or len(ends) != 1:
        raise PexError("the netlist must hold exactly one subcircuit")

    groups, order, kept = {}, [], []
    for line in lines[:ends[0]]:
        if not line[:1].lower() == "x":
            kept.append(line)
            continue
        (d, g, s, b, model), params = _device(line)
        if int(params.get("m", "1")) != 1:
            raise PexError(f"{line.split()[0]} already has m={params['m']}")
        key = (tuple(sorted((d, s))), g, b, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((d, s, params))
    if not groups:
        raise PexError("the netlist holds no devices")

    devices = []
    for index, key in enumerate(order):
        members = groups[key]
        drain, source, first = members[0]
        _, gate, bulk, model, w, l = key
        values = {}
        for name, mirror in MIRROR.items():
            keys = [(name if d == drain else mirror, p) for d, _, p in members]
            values[name] = sum(_number(key, p[key]) for key, p in keys) / len(members)
        extra = " ".join(f"{k}={v}" for k, v in first.items()
                         if k not in ("w", "l", "m", "ad", "as", "pd", "ps"))
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} w={w} l={l} "
                       f"m={len(members)} ad={values['ad']:.6g} as={values['as']:.6g} "
                       f"pd={values['pd']:.6g} ps={values['ps']:.6g} {extra}".rstrip())
    return "\n".join(kept + devices + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mastro.pex")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    source = Path(args.netlist)
    try:
        if not source.is_file():
            raise PexError(f"{source}: no such file")
        text = merge(source.read_text())
    except PexError as error:
        print(f"pex: ERROR {error}", file=sys.stderr)
        return 2
    Path(args.output).write_text(f"* merged by python -m mastro.pex from {source}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
