# ----------------------------------------------------------------------------
# tobra_records.py    long settling and offset records of the model
# ----------------------------------------------------------------------------

import glob
import math
import os
import re
import sys

import numpy as np
from scipy import stats

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from tobra_model import Buffer, ModelError, load_parameters

LEVELS = {"1v0": 1.0, "1v15": 1.15, "1v3": 1.3}
LOW, HIGH = 1.0, 1.3
SETTLE_LIMIT_NS = 300
OFFSET_LIMIT_MV = 10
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
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    try:
        if arguments[:1] == ["settling"] and len(arguments) == 4:
            record_settling(arguments[1], int(arguments[2]), int(arguments[3]))
        elif arguments[:1] == ["offset"] and len(arguments) == 5:
            record_offset(arguments[1], arguments[2], int(arguments[3]), int(arguments[4]))
        else:
            print("usage: tobra_records.py settling RUN COUNT SEED\n"
                  "       tobra_records.py offset RUN MISMATCH COUNT SEED", file=sys.stderr)
            return 2
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
