# ----------------------------------------------------------------------------
# characteristics.py    buffer characteristics in both load ranges
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/tobra_drive.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
WORK = Path("build/characteristics")

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# ----------------------------------------------------------------------------
# Conditions and figures
# ----------------------------------------------------------------------------

# Name, light, cload, rload, benches
CONDITIONS = [
    ("full",  "0", "50p", "20k",  ["step", "closed", "loop"]),
    ("light", "1", "10p", "100k", ["step", "closed", "loop"]),
    ("wrong", "1", "50p", "20k",  ["loop", "step"]),
]

RANGE_TITLES = {
    "full":  "full range, 50 pF and 20 kOhm",
    "light": "light range, 10 pF and 100 kOhm",
    "wrong": "light range with 50 pF and 20 kOhm (wrong range)",
}

# Bench, figure, characteristic, unit
CHARACTERISTICS = [
    ("step",   "slew_rise_vus",  "Slew rate, rising, 20 % to 80 %",          "V/us"),
    ("step",   "slew_fall_vus",  "Slew rate, falling, 80 % to 20 %",         "V/us"),
    ("closed", "bw_3db_mhz",     "Closed-loop -3 dB bandwidth",              "MHz"),
    ("closed", "peaking_db",     "Closed-loop peaking",                      "dB"),
    ("closed", "psrr_dc_db",     "PSRR at DC (1 Hz)",                        "dB"),
    ("closed", "psrr_100k_db",   "PSRR at 100 kHz",                          "dB"),
    ("closed", "psrr_1m_db",     "PSRR at 1 MHz",                            "dB"),
    ("closed", "zout_1m_ohm",    "Closed-loop output impedance at 1 MHz",    "Ohm"),
    ("loop",   "offset_mv_1v0",  "Output error at 1.0 V input",              "mV"),
    ("loop",   "offset_mv_1v3",  "Output error at 1.3 V input",              "mV"),
]

WRONG_RANGE = [
    ("loop",   "pm_deg",         "Phase margin, worst of 1.0, 1.15, 1.3 V",  "deg"),
    ("loop",   "ugb_mhz",        "Unity-gain bandwidth, worst of three",     "MHz"),
    ("step",   "settle_rise_ns", "Settling to 1 mV, 1.0 V to 1.3 V",         "ns"),
    ("step",   "settle_fall_ns", "Settling to 1 mV, 1.3 V to 1.0 V",         "ns"),
]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_bench(bench, corner, condition, schematic):
    """One signoff sim run, one at a time on one core; its printed figures,
    or None when the run left no log or ngspice stopped on an error."""
    name, light, cload, rload, _ = condition
    out = WORK / name / corner / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--at", f"light={light}", "--at", f"cload={cload}",
               "--at", f"rload={rload}", "--out", str(out)]
    if schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)

    # A stale run must not stand in for one that failed
    shutil.rmtree(out, ignore_errors=True)

    # signoff exits non-zero when a row of the bench is missed, which is no
    # failure of the run here, so the log itself is checked
    result = subprocess.run(command, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(result.stdout + result.stderr)
    logs = sorted((out / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        print(f"  {bench} at {corner} ({name}) left {len(logs)} run logs", flush=True)
        return None
    text = logs[0].read_text()
    if re.search(r"^\s*error", text, re.I | re.M):
        print(f"  ngspice stopped on an error, see {logs[0]}", flush=True)
        return None

    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def number(value):
    # Peaking of a flat response prints as rounding noise (1e-10 dB)
    if abs(value) < 5e-4:
        return "0.000"
    return f"{value:.4g}"


def cell(runs, key, figure):
    figures = runs.get(key)
    if figures is None or figure not in figures:
        return None
    return figures[figure]


def table(runs, schematic):
    if schematic:
        view, command = "schematic of both blocks", "make characteristics SCHEMATIC=1"
    else:
        view, command = "both blocks extracted", "make characteristics"
    lines = [f"Characteristics at 1.15 V input unless stated, {view}, "
             f"from `{command}`.", "",
             "| Characteristic | Range | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    missing = []
    for name, *_ in CONDITIONS:
        rows = WRONG_RANGE if name == "wrong" else CHARACTERISTICS
        for bench, figure, title, unit in rows:
            values = []
            for corner in CORNERS:
                value = cell(runs, (name, corner, bench), figure)
                if value is None:
                    missing.append(f"{bench}.{figure} at {corner} ({name})")
                    values.append("failed")
                else:
                    values.append(number(value))
            lines.append(f"| {title} | {RANGE_TITLES[name]} | {unit} | "
                         + " | ".join(values) + " |")
    return "\n".join(lines) + "\n", missing


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic of both blocks")
    arguments = parser.parse_args()
    if not Path(CONFIG).is_file():
        sys.exit("run from the project's root")
    WORK.mkdir(parents=True, exist_ok=True)

    runs = {}
    for condition in CONDITIONS:
        for corner in CORNERS:
            for bench in condition[4]:
                runs[(condition[0], corner, bench)] = run_bench(
                    bench, corner, condition, arguments.schematic)

    text, missing = table(runs, arguments.schematic)
    path = WORK / "table.md"
    path.write_text(text)
    print()
    print(text)
    print(f"wrote {path}")
    if missing:
        sys.exit("no figure for " + ", ".join(missing))


if __name__ == "__main__":
    main()
