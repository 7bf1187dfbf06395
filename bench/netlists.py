# ----------------------------------------------------------------------------
# netlists.py    devices of one subcircuit in a flat SPICE netlist
# ----------------------------------------------------------------------------

import re


def subcircuit_devices(path, cell, model=r"\S+"):
    """Subcircuit instances (X lines) in the cell's subcircuit whose line
    names a model that matches the pattern, or None if the netlist holds no
    subcircuit of that name."""
    text = path.read_text(errors="replace").replace("\n+", " ")
    body = re.search(rf"(?ms)^\.subckt {re.escape(cell)}\s.*?^\.ends", text)
    if not body:
        return None
    return len(re.findall(rf"(?m)^X\S*\s.*\b{model}\b", body[0]))
