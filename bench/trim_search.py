# ----------------------------------------------------------------------------
# trim_search.py    trim code search and residual offset of one sample
# ----------------------------------------------------------------------------

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from tobra_bench import bench_text, deck, read_conditions, run
from tobra_model import ModelError

# Trim conditions, once per die
TRIM_VDD = 1.8
TRIM_TEMP = 27.0

CODES = 128
MID_CODE = 64
WEIGHTS = [64, 32, 16, 8, 4, 2, 1]

# Sources of the fixture at vdd, beside vlight and the trim bits
SUPPLIES = ["vdd", "vbias", "vouten"]

# An offset this large means that the reference sat at zero current or that
# the loop is open, so the operating point counts as failed
FOLLOW_LIMIT_MV = 50


# ----------------------------------------------------------------------------
# Control section
# ----------------------------------------------------------------------------

def supply_lines(vdd, light, temp):
    lines = [f"option temp = {temp:g}", f"let supply = {vdd:g}"]
    lines += [f"alter {source} dc = {vdd:g}" for source in SUPPLIES]
    lines.append(f"alter vlight dc = {vdd * light:g}")
    return lines


def measure_lines(label, code):
    """Offset at the code held in the vector code, into the vector offset.

    A failed operating point leaves an empty plot, so the offset keeps its
    reset value of 1e9 and the point counts as failed.
    """
    return [
        "let weight = 1",
        "foreach bit 0 1 2 3 4 5 6",
        f"  let level = supply*(floor({code}/weight) - 2*floor({code}/(2*weight)))",
        "  alter vtrim$bit dc = $&level",
        "  let weight = 2*weight",
        "end",
        "set previous = $curplot",
        "op",
        "strcmp same $curplot $previous",
        "set fresh = $curplot",
        "let offset_now = 1e9",
        "let offset_now = (v(out) - v(inp))*1e3",
        "set offset_now = $&offset_now",
        "setplot const",
        "if $same ne 0",
        "  destroy $fresh",
        "end",
        "let offset = $offset_now",
        f"if abs(offset) < {FOLLOW_LIMIT_MV}",
        f"  echo \"measure {label} code $&{code} offset $offset_now\"",
        "else",
        f"  echo \"measure {label} code $&{code} failed\"",
        "  let offset = 1e9",
        "end",
    ]


def control(light, corner_vdd, corner_temp):
    lines = [".control", "save v(out) v(inp)"]

    # Successive approximation at the trim conditions, MSB first
    lines += supply_lines(TRIM_VDD, light, TRIM_TEMP)
    lines += ["let code = 0", "foreach step " + " ".join(str(w) for w in WEIGHTS),
              "  let trial = code + $step"]
    lines += ["  " + line for line in measure_lines("trial", "trial")]
    lines += ["  if offset < 0", "    let code = trial", "  end", "end"]

    # Nearer of the two codes that bracket zero
    lines += measure_lines("low", "code")
    lines += ["let low = offset", "let final = code",
              f"if low < 0 and code < {CODES - 1}", "  let upper = code + 1"]
    lines += ["  " + line for line in measure_lines("high", "upper")]
    lines += ["  if abs(offset) < abs(low)", "    let final = upper", "  end", "end"]
    lines += measure_lines("final", "final")

    # Same draw at the corner's own supply and temperature
    lines += supply_lines(corner_vdd, light, corner_temp)
    lines += measure_lines("corner", "final")
    lines += [f"let mid = {MID_CODE}"]
    lines += measure_lines("corner_mid", "mid")
    lines.append(".endc")
    return lines


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def read_measures(log):
    measures = []
    for label, code, value in re.findall(
            r"^measure (\w+) code (\d+) (?:offset )?(failed|\S+)\s*$", log, re.M):
        if value == "failed":
            raise ModelError(f"the operating point at code {code} ({label}) failed")
        measures.append((label, int(code), float(value)))
    return measures


def check_search(measures):
    """Replays the search from the logged offsets, so a slip in the control
    section or a missing point stops the bench."""
    labels = [label for label, _, _ in measures]
    expected_trials = ["trial"] * len(WEIGHTS)
    if labels[:len(WEIGHTS)] != expected_trials:
        raise ModelError(f"expected {len(WEIGHTS)} trials, found {labels}")

    code = 0
    for (_, trial, offset), weight in zip(measures, WEIGHTS):
        if trial != code + weight:
            raise ModelError(f"trial code {trial} after code {code} and weight {weight}")
        if offset < 0:
            code = trial
    rest = {label: (value_code, offset) for label, value_code, offset in measures[len(WEIGHTS):]}

    for label in ("low", "final", "corner", "corner_mid"):
        if label not in rest:
            raise ModelError(f"no {label} offset in the log")
    low_code, low = rest["low"]
    final = low_code
    if low_code != code:
        raise ModelError(f"the search ended on code {low_code}, the replay on {code}")
    if low < 0 and code < CODES - 1:
        if "high" not in rest:
            raise ModelError("no offset at the code above the search's")
        high_code, high = rest["high"]
        if abs(high) < abs(low):
            final = high_code
    if rest["final"][0] != final or rest["corner"][0] != final:
        raise ModelError(f"the search chose code {rest['final'][0]}, the replay {final}")
    return {"code": final, "residual": rest["final"][1],
            "corner_residual": rest["corner"][1], "mid": measures[0][2],
            "corner_mid": rest["corner_mid"][1]}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(arguments):
    conditions = read_conditions(arguments, os.environ)
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    light = int(conditions["light"])
    print(f"trim_light = {light}")
    print(f"trim_cload_pf = {conditions['cload'] * 1e12:.6g}")
    print(f"trim_rload_kohm = {conditions['rload'] / 1e3:.6g}")
    print(f"trimmed at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, "
          f"measured at {corner_temp:g} C and {corner_vdd:g} V")

    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise ModelError("SPICE_USERINIT_DIR is not set, so ngspice would miss signoff's settings")

    # The fixture's bits start at the mid code, which the search then alters
    body = bench_text("trim_fixture.spice") + control(light, corner_vdd, corner_temp)
    log = run("trim_search", deck("trim_search.sp    trim code search of one sample",
                                  body, {**conditions, "trim": MID_CODE}))
    result = check_search(read_measures(log))

    print(f"trim_code = {result['code']}")
    print(f"trim_residual_mv = {result['residual']:.6g}")
    print(f"trim_corner_residual_mv = {result['corner_residual']:.6g}")
    print(f"trim_mid_mv = {result['mid']:.6g}")
    print(f"trim_corner_mid_mv = {result['corner_mid']:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, OSError, KeyError, ValueError) as error:
        print(f"trim search: {error}", file=sys.stderr)
        sys.exit(1)
