# ----------------------------------------------------------------------------
# antenna.py    Magic's antenna check on a drawn layout
# ----------------------------------------------------------------------------

import functools
import os
import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import magic_batch  # noqa: E402
from netlists import subcircuit_devices  # noqa: E402

VIOLATION = re.compile(r"^Antenna violation detected at plane (\S+)( contact)?\s*\n"
                       r"Effective antenna ratio (\S+) > limit (\S+)\s*$", re.M)


def fail(message):
    print(f"antenna: {message}", file=sys.stderr)
    sys.exit(1)


def magic_script(gds, cell):
    # Magic prints each violation only in its debug mode; otherwise it leaves
    # feedback areas alone, which also hold the extraction's warnings
    return "\n".join([
        "crashbackups stop",
        "drc off",
        f"gds read {gds.resolve()}",
        f"load {cell} -dereference",
        "select top cell",
        "expand",
        "extract do local",
        "extract no all",
        "extract all",
        "antennacheck debug",
        "antennacheck",
        "puts \"antenna check done\"",
        "quit -noprompt",
    ]) + "\n"


def flat_devices(folder, cell):
    """Devices of the cell with every use expanded, from Magic's .ext files."""
    files = {path.stem: path.read_text(errors="replace").splitlines()
             for path in folder.glob("*.ext")}

    @functools.lru_cache(maxsize=None)
    def count(name):
        if name not in files:
            fail(f"Magic wrote no extraction of {name}")
        total = 0
        for line in files[name]:
            words = line.split()
            if words[:1] == ["device"]:
                total += 1
            elif words[:1] == ["use"]:
                copies = 1
                for low, high in re.findall(r"\[(-?\d+):(-?\d+):-?\d+\]", words[2]):
                    copies *= abs(int(high) - int(low)) + 1
                total += copies * count(words[1])
        return total

    return count(cell)


def netlist_devices(path, cell):
    devices = subcircuit_devices(path, cell)
    if devices is None:
        fail(f"{path} holds no subcircuit {cell}")
    return devices


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: antenna.py CELL.gds [CELL]")
    gds = Path(sys.argv[1])
    cell = sys.argv[2] if len(sys.argv) == 3 else gds.stem
    if not gds.exists():
        fail(f"no layout {gds}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or Path("build/antenna") / cell)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.ext"):
        old.unlink()

    try:
        log = magic_batch.run(magic_script(gds, cell), folder, "antenna")
    except magic_batch.MagicError as error:
        fail(str(error))

    # The run reached the check, on a cell with devices
    if not re.search(rf'(?m)^Reading "{re.escape(cell)}"', log):
        fail(f"{gds} holds no cell {cell}")
    for marker in ("Running antenna checks.", "antennacheck finished.", "antenna check done"):
        if log.count(marker) != 1:
            fail(f"'{marker}' appears {log.count(marker)} times in the log, not once")
    devices = flat_devices(folder, cell)
    if devices == 0:
        fail(f"the extraction of {cell} holds no device, so no gate was checked")

    # The layout checked is the circuit that signoff extracted
    if os.environ.get("SIGNOFF_NETLIST"):
        extracted = netlist_devices(Path(os.environ["SIGNOFF_NETLIST"]), cell)
        if extracted != devices:
            fail(f"Magic checked {devices} devices, but the extracted {cell} holds {extracted}")

    # Violations, every one parsed
    found = VIOLATION.findall(log)
    flagged = len(re.findall(r"(?m)^Antenna violation", log))
    if flagged != len(found):
        fail(f"{flagged} violation lines but {len(found)} parsed, see {folder / 'antenna.log'}")
    for plane, contact, ratio, limit in found:
        print(f"{plane}{contact}: ratio {float(ratio):g} over {float(limit):g}")
    for plane, count in sorted(Counter(plane for plane, *_ in found).items()):
        print(f"{cell} on {plane}: {count}")
    print(f"{cell}: {devices} devices checked")
    print(f"violations = {len(found)}")


if __name__ == "__main__":
    main()
