# ============================================================================
# bench.py                          dca8 deck parts shared by the studies
# ============================================================================

import os
import subprocess
from pathlib import Path

VDD   = 1.2
PORTS = " ".join([f"c{bit}" for bit in range(8)] + [f"cb{bit}" for bit in range(8)]
                 + ["lp", "ln", "outp", "outn", "vdd", "0"])


def code_sources(code):
    """DC sources on the true and complement lines of CODE."""
    lines = []
    for bit in range(8):
        on = (code >> bit) & 1
        lines.append(f"Vc{bit}  c{bit}  0 {VDD if on else 0}")
        lines.append(f"Vcb{bit} cb{bit} 0 {0 if on else VDD}")
    return "\n".join(lines)


def run(folder, deck):
    """Run DECK with one ngspice thread in FOLDER beside the kit's .spiceinit; returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder}, see ngspice.log")
    return result.stdout
