# ============================================================================
# runs.py                           one ngspice deck in its own folder
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

SPICEINIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# ngspice exits with 0 after a failed print or a stopped analysis, so its log is searched as well
FAULTS = re.compile(r"^\s*error\b|simulation interrupted|not available|doanalyses|"
                    r"timestep too small|singular matrix", re.I | re.M)


# 2 x 50 ohm load and the pads' 150 fF, as in the benches
LOAD = """RLP   outp  mid   50
RLN   mid   outn  50
CPP   outp  0     150f
CPN   outn  0     150f"""


class StudyError(Exception):
    pass


def run_deck(folder, text):
    """Run TEXT with one thread in an emptied FOLDER beside the kit's .spiceinit; returns the log."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode} in {folder}, see ngspice.log")
    fault = FAULTS.search(log)
    if fault:
        line = log[log.rfind("\n", 0, fault.start()) + 1:].splitlines()[0].strip()
        raise StudyError(f"ngspice reported '{line}' in {folder}, see ngspice.log")
    return log
