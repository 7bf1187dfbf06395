# ----------------------------------------------------------------------------
# antenna_wire.py    kit nfet gate on a met1 wire, for the antenna check
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from primitives import box, start  # noqa: E402

# A 0.42/0.15 nfet has 0.063 um2 of gate, so at met1's sidewall ratio of 400
# and 0.36 um of thickness a floating wire trips the rule beyond about 35 um
LENGTHS = {"long": 500.0, "short": 5.0}


def draw(path, length):
    canvas = start(path.stem)

    # Transistor, source and drain left open
    box("diff", -0.6, 0.0, 0.6, 0.42)
    box("nsdm", -0.75, -0.15, 0.75, 0.57)
    box("poly", -0.075, -0.15, 0.075, 1.0)

    # Gate contact up to met1
    box("poly", -0.25, 0.9, 0.25, 1.4)
    box("npc", -0.3, 0.85, 0.3, 1.45)
    box("licon", -0.085, 1.065, 0.085, 1.235)
    box("li", -0.17, 0.985, 0.17, 1.315)
    box("mcon", -0.085, 1.065, 0.085, 1.235)

    # Wire, from the contact
    box("m1", -0.2, 1.0, length, 1.3)

    canvas.write(str(path))


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in LENGTHS:
        sys.exit(f"usage: antenna_wire.py {'|'.join(LENGTHS)} OUT.gds")
    draw(Path(sys.argv[2]), LENGTHS[sys.argv[1]])


if __name__ == "__main__":
    main()
