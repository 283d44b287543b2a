#!/usr/bin/env python3
# ============================================================================
# range.py                          carrier cell's range against the top
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

FOLDER  = ROOT / "build" / "study" / "top" / "range"
CONFIG  = FOLDER / "range.toml"
DECK    = FOLDER / "tune_top.sp"
FIGURE  = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
LIMIT   = 0.02
COMPARED = ("f_low_ghz", "f_high_ghz", "f_op_ghz", "kvco_ghz_per_v")

# The top's extraction is flat, so the carrier's nets carry its instance name.
TOP_LINE = ("Xdut vdd 0 en vctrl 0 0 0 0 0 0 0 0 outp outn uwb_synth\n"
            "RLP outp mid 50\nRLN mid outn 50\nCPP outp 0 150f\nCPN outn 0 150f\n")
PROBES   = ("gp", "gn", "i", "ib")


def deck():
    """The tune bench with the whole top, code 0 and the pads' load, in place of the carrier."""
    text = (ROOT / "benches" / "tune.sp").read_text()
    carrier = "Xdut vdd 0 en vctrl lp ln carrier\n"
    if carrier not in text:
        raise SystemExit("benches/tune.sp no longer instantiates the carrier as expected")
    text = text.replace(carrier, TOP_LINE)
    text = re.sub(r"^Cl[pn] .*\n", "", text, flags=re.M)
    for probe in PROBES:
        text = text.replace(f"v(xdut.{probe})", f"v(xdut.xcarrier_{probe})")
    return text


def config():
    return "\n".join([
        'include = "signoff/uwb_synth.toml"',
        "",
        "[[bench]]",
        'name     = "tune_top"',
        f'deck     = "{DECK.relative_to(ROOT)}"',
        'post     = "python3 study/top/range.py post"',
        'may_fail = ["t_on", "t_rise", "t_fall"]',
        "",
    ])


def post():
    """Name the top's columns as the carrier's and hand the sweep to the tune bench's post."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in folder.glob("tune_*"):
        lines = path.read_text().split("\n", 1)
        for probe in PROBES:
            lines[0] = lines[0].replace(f"v(xdut.xcarrier_{probe})", f"v(xdut.{probe})")
        path.write_text("\n".join(lines))
    import tune_post
    return tune_post.main()


def figures(path):
    if not path.exists():
        raise SystemExit(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def compare(carrier, top):
    """Largest change of the range's ends and the channel point, and every figure's change."""
    worst, rows = 0.0, []
    for name in COMPARED:
        if name not in carrier or name not in top:
            raise SystemExit(f"{name} missing from a run")
        change = top[name] / carrier[name] - 1
        if name != "kvco_ghz_per_v":
            worst = max(worst, abs(change))
        rows.append((name, carrier[name], top[name], change))
    return worst, rows


def main():
    if sys.argv[1:] == ["post"]:
        return post()

    FOLDER.mkdir(parents=True, exist_ok=True)
    DECK.write_text(deck())
    CONFIG.write_text(config())
    for config_path, bench in (("signoff/uwb_synth.toml", "tune"), (str(CONFIG.relative_to(ROOT)), "tune_top")):
        subprocess.run(["signoff", "sim", config_path, bench, "--corner", "tt"], cwd=ROOT, check=True)

    carrier = figures(ROOT / "build" / "signoff" / "uwb_synth.sim.tune" / "spec" / "tune" / "tt" / "post.log")
    top = figures(ROOT / "build" / "signoff" / "range.sim.tune_top" / "spec" / "tune_top" / "tt" / "post.log")
    worst, rows = compare(carrier, top)
    print(f"{'figure':16s} {'carrier':>10s} {'top':>10s} {'change':>8s}")
    for name, value, other, change in rows:
        print(f"{name:16s} {value:10.4f} {other:10.4f} {change * 100:7.2f}%")
    verdict = "within" if worst <= LIMIT else "outside"
    print(f"range and channel point {verdict} {LIMIT:.0%} (worst {worst * 100:.2f} %)")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
