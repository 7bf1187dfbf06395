# ----------------------------------------------------------------------------
# magic_batch.py    one batch run of Magic with the kit's setup
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


class MagicError(Exception):
    pass


def run(script, folder, name, minutes=30):
    """Run the Tcl script as folder/NAME.tcl, keep NAME.log, return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(script)
    try:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"{name}.tcl"],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            timeout=minutes * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MagicError(f"magic did not run: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MagicError(f"magic exited with {result.returncode}, see {folder / name}.log")
    return log
