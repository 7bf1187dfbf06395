# ----------------------------------------------------------------------------
# implant_tap.py    an n-tap butting p-diffusion, for the implant check
# ----------------------------------------------------------------------------
#
# Variants: "clean" encloses both by 0.125 um but on their butting edge;
# "flush" ends the nsdm on the tap's top edge, so that edge has none; "bare"
# adds a diffusion under no implant; "empty" draws metal alone.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from primitives import box, start  # noqa: E402

VARIANTS = ("clean", "flush", "bare", "empty")


def draw(path, variant):
    canvas = start(path.stem)

    box("m1", 0.0, 0.0, 2.0, 0.5)
    if variant == "empty":
        canvas.write(str(path))
        return

    # n-tap from x 0 to 1 butting p-diffusion from x 1 to 2; the implants
    # meet on the butting edge at x 1
    box("tap", 0.0, 0.0, 1.0, 0.5)
    box("diff", 1.0, 0.0, 2.0, 0.5)
    box("nsdm", -0.125, -0.125, 1.0, 0.5 if variant == "flush" else 0.625)
    box("psdm", 1.0, -0.125, 2.125, 0.625)
    if variant == "bare":
        box("diff", 3.0, 0.0, 4.0, 0.5)
    canvas.write(str(path))


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in VARIANTS:
        sys.exit(f"usage: implant_tap.py {'|'.join(VARIANTS)} OUT.gds")
    draw(Path(sys.argv[2]), sys.argv[1])


if __name__ == "__main__":
    main()
