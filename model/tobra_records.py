# ----------------------------------------------------------------------------
# tobra_records.py    long settling, offset and trim records of the model
# ----------------------------------------------------------------------------

import glob
import math
import os
import re
import sys

import numpy as np
from scipy import stats

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tobra_model import (TRIM_MID, Buffer, ModelError, Trim, load_parameters,
                         read_sweep)

LEVELS = {"1v0": 1.0, "1v15": 1.15, "1v3": 1.3}
LOW, HIGH = 1.0, 1.3
SETTLE_LIMIT_NS = 300
OFFSET_LIMIT_MV = 10
TRIM_LIMIT_MV = 0.1
CORNER_LIMIT_MV = 1.0
TRIM_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CHUNK = 500


def buffers(run_directory):
    return {level: Buffer(load_parameters(
                os.path.join(run_directory, f"parameters_{name}.toml")))
            for name, level in LEVELS.items()}


# ----------------------------------------------------------------------------
# Settling over random steps
# ----------------------------------------------------------------------------

def record_settling(run_directory, count, seed):
    models = buffers(run_directory)
    generator = np.random.default_rng(seed)
    start = generator.uniform(LOW, HIGH, count)
    stop = generator.uniform(LOW, HIGH, count)

    # Each step settles on the parameters of the level nearest its end
    levels = np.array(list(models))
    nearest = levels[np.argmin(np.abs(stop[:, None] - levels[None, :]), axis=1)]
    settle = np.empty(count)
    for level, model in models.items():
        chosen = np.nonzero(nearest == level)[0]
        for first in range(0, len(chosen), CHUNK):
            part = chosen[first:first + CHUNK]
            settle[part] = model.settling(start[part], stop[part])
    settle_ns = settle * 1e9

    print(f"Settling record of the model, {count} steps within {LOW} to {HIGH} V, seed {seed}")
    print(f"parameters: {run_directory}")
    rising = stop > start
    for name, chosen in [("all", np.ones(count, bool)), ("rising", rising),
                         ("falling", ~rising)]:
        values = settle_ns[chosen]
        print(f"{name:8} steps {chosen.sum():6d}  mean {values.mean():7.2f} ns  "
              f"median {np.median(values):7.2f} ns  p95 {np.percentile(values, 95):7.2f} ns  "
              f"max {values.max():7.2f} ns")
    for low, high in [(0, 0.001), (0.001, 0.05), (0.05, 0.1), (0.1, 0.2), (0.2, 0.3)]:
        size = np.abs(stop - start)
        chosen = (size >= low) & (size < high)
        if chosen.any():
            values = settle_ns[chosen]
            print(f"size {low * 1e3:5.0f} to {high * 1e3:3.0f} mV  steps {chosen.sum():6d}  "
                  f"mean {values.mean():7.2f} ns  max {values.max():7.2f} ns")
    worst = int(np.argmax(settle_ns))
    print(f"worst step: {start[worst]:.4f} V to {stop[worst]:.4f} V, {settle_ns[worst]:.2f} ns")
    failures = int(np.sum(~np.isfinite(settle_ns) | (settle_ns > SETTLE_LIMIT_NS)))
    print(f"steps over {SETTLE_LIMIT_NS} ns or unsettled: {failures}")
    return failures


# ----------------------------------------------------------------------------
# Offset over mismatch samples
# ----------------------------------------------------------------------------

def transistor_offsets(mismatch_directory):
    offsets = []
    for log in sorted(glob.glob(os.path.join(mismatch_directory, "*_sample_*", "run.log"))):
        with open(log) as handle:
            match = re.search(r"^offset_mv = (\S+)\s*$", handle.read(), re.M)
        if not match:
            raise ModelError(f"no offset_mv in {log}")
        offsets.append(float(match.group(1)))
    if not offsets:
        raise ModelError(f"no mismatch samples under {mismatch_directory}")
    return np.array(offsets)


def record_offset(run_directory, mismatch_directory, count, seed):
    model = buffers(run_directory)[1.15]
    offsets_mv = model.offset_samples(count, seed) * 1e3
    sigma = offsets_mv.std(ddof=1)
    print(f"Offset record of the model, {count} mismatch samples at 1.15 V, seed {seed}")
    print(f"parameters: {run_directory}")
    for name, sigma_group in model.offset_sigmas().items():
        print(f"{name:4} threshold sigma of the group {sigma_group * 1e3:.4f} mV")
    print(f"model: mean {offsets_mv.mean():.4f} mV  sigma {sigma:.4f} mV  "
          f"(analytic {model.offset_sigma() * 1e3:.4f} mV)  3 sigma {3 * sigma:.3f} mV  "
          f"largest {np.abs(offsets_mv).max():.3f} mV")
    outside = int(np.sum(np.abs(offsets_mv) > OFFSET_LIMIT_MV))
    print(f"model: samples beyond {OFFSET_LIMIT_MV} mV: {outside}")

    transistors = transistor_offsets(mismatch_directory)
    samples = len(transistors)
    measured = transistors.std(ddof=1)
    # Two-sided 95 % interval of a sigma estimated from this many samples
    low = measured * math.sqrt((samples - 1) / stats.chi2.ppf(0.975, samples - 1))
    high = measured * math.sqrt((samples - 1) / stats.chi2.ppf(0.025, samples - 1))
    print(f"transistors: {samples} samples  mean {transistors.mean():.4f} mV  "
          f"sigma {measured:.4f} mV  95 % interval {low:.4f} to {high:.4f} mV")
    inside = low <= sigma <= high
    print(f"model sigma / transistor sigma = {sigma / measured:.3f}, "
          f"{'inside' if inside else 'outside'} the interval")
    return outside


# ----------------------------------------------------------------------------
# Trimmed offset over mismatch samples
# ----------------------------------------------------------------------------

def search_figures(directory):
    """Figures of each transistor sample of the trim search, by name."""
    names = ["trim_code", "trim_residual_mv", "trim_corner_residual_mv",
             "trim_mid_mv", "trim_corner_mid_mv"]
    samples = []
    for log in sorted(glob.glob(os.path.join(directory, "search_*.log"))):
        with open(log) as handle:
            text = handle.read()
        values = {}
        for name in names:
            match = re.search(rf"^{name} = (\S+)\s*$", text, re.M)
            if not match:
                raise ModelError(f"no {name} in {log}")
            values[name] = float(match.group(1))
        samples.append(values)
    if not samples:
        raise ModelError(f"no trim search samples under {directory}")
    return {name: np.array([sample[name] for sample in samples]) for name in names}


def spread(values):
    return (f"mean {values.mean():8.4f}  sigma {values.std(ddof=1):7.4f}  "
            f"largest {np.abs(values).max():7.4f} mV")


def record_trim_corner(directory, corner, count, seed):
    trim = Trim(read_sweep(os.path.join(directory, "sweep_trim.log")),
                read_sweep(os.path.join(directory, "sweep_corner.log")))
    at_trim = Buffer(load_parameters(os.path.join(directory, "parameters_trim.toml")))
    at_corner = Buffer(load_parameters(os.path.join(directory, "parameters_corner.toml")))
    transistors = search_figures(directory)

    # One draw of threshold shifts, referred to the input at both
    shifts = at_trim.threshold_shifts(count, seed)
    untrimmed = at_trim.offset_from_shifts(shifts)
    codes, residual, corner_residual = trim.trimmed(untrimmed,
                                                    at_corner.offset_from_shifts(shifts))
    untrimmed_mv = (untrimmed + trim.at_trim[TRIM_MID]) * 1e3
    residual_mv, corner_mv = residual * 1e3, corner_residual * 1e3

    print(f"corner {corner}")
    for name, at_corner_too in (("trim conditions", False), ("corner", True)):
        steps = trim.steps(at_corner_too) * 1e3
        correction = trim.correction(at_corner_too) * 1e3
        offsets = trim.at_corner if at_corner_too else trim.at_trim
        print(f"  sweep at the {name:15}  step mean {trim.step(at_corner_too) * 1e3:.4f}  "
              f"min {steps.min():.4f}  max {steps.max():.4f} mV  "
              f"range {correction[0]:.3f} to {correction[-1]:.3f} mV  "
              f"mid code {offsets[TRIM_MID] * 1e3:.4f} mV")
    print(f"  step at the corner over the step at the trim conditions {trim.drift():.3f}")

    print(f"  model: codes {codes.min()} to {codes.max()}")
    print(f"  model: untrimmed at the trim conditions      {spread(untrimmed_mv)}")
    print(f"  model: residual at the trim conditions       {spread(residual_mv)}")
    print(f"  model: residual at the corner                {spread(corner_mv)}")
    beyond_trim = int(np.sum(np.abs(residual_mv) > TRIM_LIMIT_MV))
    beyond_corner = int(np.sum(np.abs(corner_mv) > CORNER_LIMIT_MV))
    print(f"  model: beyond {TRIM_LIMIT_MV} mV at the trim conditions {beyond_trim}, "
          f"beyond {CORNER_LIMIT_MV} mV at the corner {beyond_corner}")

    samples = len(transistors["trim_code"])
    print(f"  transistors: {samples} samples, codes "
          f"{transistors['trim_code'].min():.0f} to {transistors['trim_code'].max():.0f}")
    print(f"  transistors: untrimmed at the trim conditions {spread(transistors['trim_mid_mv'])}")
    print(f"  transistors: residual at the trim conditions  "
          f"{spread(transistors['trim_residual_mv'])}")
    print(f"  transistors: residual at the corner           "
          f"{spread(transistors['trim_corner_residual_mv'])}")
    return beyond_trim + beyond_corner


def record_trim(record_directory, count, seed):
    print(f"Trim record of the model, {count} mismatch samples at 1.15 V, seed {seed}")
    print(f"sweeps, parameters and searches: {record_directory}")
    failures = 0
    for corner in TRIM_CORNERS:
        failures += record_trim_corner(os.path.join(record_directory, corner),
                                       corner, count, seed)
    return failures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    try:
        if arguments[:1] == ["settling"] and len(arguments) == 4:
            record_settling(arguments[1], int(arguments[2]), int(arguments[3]))
        elif arguments[:1] == ["offset"] and len(arguments) == 5:
            record_offset(arguments[1], arguments[2], int(arguments[3]), int(arguments[4]))
        elif arguments[:1] == ["trim"] and len(arguments) == 4:
            record_trim(arguments[1], int(arguments[2]), int(arguments[3]))
        else:
            print("usage: tobra_records.py settling RUN COUNT SEED\n"
                  "       tobra_records.py offset RUN MISMATCH COUNT SEED\n"
                  "       tobra_records.py trim RECORD COUNT SEED", file=sys.stderr)
            return 2
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
