# ----------------------------------------------------------------------------
# tobra_model.py    small-signal and slew model of the buffer
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
import tomllib

import numpy as np
from scipy import linalg

BOLTZMANN = 1.380649e-23

GROUPS = ["m1", "m2", "m3", "m4", "tail", "m5", "header", "m6"]
GROUP_KEYS = ["gm", "gds", "gmbs", "id", "cgs", "cgd", "cgb", "cdg", "cdb",
              "csb", "fingers", "width", "length"]
PASSIVES = ["cc", "cf", "rz", "rb", "cl", "rl"]
OPERATING = ["level", "vdd", "temp"]
NOISE = ["flicker_coefficient", "flicker_exponent", "white_fit", "gamma_pair",
         "gamma_mirror"]

# Nodes of the model. The mirror node is kept because its pole, near 3.5
# times the unity-gain frequency, costs several degrees of phase margin and
# shapes the ringing that sets the last millivolt. The tail carries the
# pair's common mode, which the input drives in unity gain and the loop
# does not, so the closed loop departs from T/(1+T) near the crossing.
NODES = ["a", "g", "zc", "out", "mirror", "tail"]

# Nets whose stray capacitance is kept. inp is the input, every other net
# is taken as an AC ground.
STRAY_NODES = NODES + ["inp"]

# Drain, gate and source of each group as the model sees them (inn is out)
GROUP_TERMINALS = {
    "m1":     ("mirror", "out",    "tail"),
    "m2":     ("a",      "inp",    "tail"),
    "m3":     ("mirror", "mirror", "vdd"),
    "m4":     ("a",      "mirror", "vdd"),
    "tail":   ("tail",   "vbn",    "vss"),
    "m5":     ("out",    "a",      "hsrc"),
    "header": ("hsrc",   "en_n",   "vdd"),
    "m6":     ("out",    "g",      "vss"),
}

# Fixture of the step testbench
EDGE = 2e-9
WINDOW = 7e-6
FINAL_AT = 6.99e-6
ERROR_BAND = 1e-3

# Integration steps. The fine step covers the slew and the ringing, and
# the rest of the window is propagated exactly once the pair is linear.
FINE_STEP = 0.1e-9
FINE_SPAN = 2e-6
LATE_POINTS = 1000


class ModelError(Exception):
    pass


def stray_keys():
    keys = list(STRAY_NODES)
    for first in range(len(STRAY_NODES)):
        for second in range(first + 1, len(STRAY_NODES)):
            keys.append(f"{STRAY_NODES[first]}_{STRAY_NODES[second]}")
    return keys


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def load_parameters(path):
    try:
        with open(path, "rb") as handle:
            parameters = tomllib.load(handle)
    except FileNotFoundError:
        raise ModelError(f"no parameter file {path}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"garbled parameter file {path}: {error}")

    required = [(group, GROUP_KEYS) for group in GROUPS]
    required += [("passive", PASSIVES), ("stray", stray_keys()),
                 ("operating", OPERATING)]
    for section, keys in required:
        values = parameters.get(section)
        if not isinstance(values, dict):
            raise ModelError(f"{path}: no section [{section}]")
        for key in keys:
            value = values.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{path}: [{section}] {key} missing or not a number")
            if not math.isfinite(value):
                raise ModelError(f"{path}: [{section}] {key} is not finite")
    for group in GROUPS:
        if parameters[group]["gm"] <= 0 or parameters[group]["fingers"] < 1:
            raise ModelError(f"{path}: group {group} has no gm")
    if "noise" in parameters:
        for key in NOISE:
            value = parameters["noise"].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ModelError(f"{path}: [noise] {key} missing or not a number")
            if not math.isfinite(value):
                raise ModelError(f"{path}: [noise] {key} is not finite")
        for key in ("gamma_pair", "gamma_mirror"):
            if parameters["noise"][key] <= 0:
                raise ModelError(f"{path}: [noise] {key} is not positive")
    return parameters


# ----------------------------------------------------------------------------
# Linear network with one nonlinear transconductor
# ----------------------------------------------------------------------------

class Network:
    """C x' = -G x + E (i(vd) + t vd') + b vin + f x[out] + Bd vin',
    with vd = vin - x[out].

    i(vd) = i_max tanh(gm vd / i_max) is the input pair, whose linear part
    gm vd is folded into the matrices. t is the pair's transcapacitance. b
    and f carry the pair's common mode from the input and from the
    feedback wire.
    """

    def __init__(self, capacitance, conductance, injection, gm, i_max,
                 input_coupling, output, transcapacitance=0.0,
                 input_conductance=None, feedback_conductance=None):
        self.capacitance = np.asarray(capacitance, float)
        self.conductance = np.asarray(conductance, float)
        self.injection = np.asarray(injection, float)
        self.gm = gm
        self.i_max = i_max
        self.transcapacitance = transcapacitance
        self.input_coupling = np.asarray(input_coupling, float)
        self.output = output

        size = len(self.injection)
        self.input_conductance = (np.zeros(size) if input_conductance is None
                                  else np.asarray(input_conductance, float))
        self.feedback_conductance = (np.zeros(size) if feedback_conductance is None
                                     else np.asarray(feedback_conductance, float))
        select = np.zeros(size)
        select[output] = 1.0
        self.closed = (self.conductance
                       + np.outer(gm * self.injection - self.feedback_conductance, select))
        self.closed_capacitance = (self.capacitance + transcapacitance
                                   * np.outer(self.injection, select))
        inverse = linalg.inv(self.closed_capacitance)
        self.state = -inverse @ self.closed
        self.drive = inverse @ (gm * self.injection + self.input_conductance)
        self.drive_slope = inverse @ (self.input_coupling
                                      + transcapacitance * self.injection)
        self.drive_residual = inverse @ self.injection

    # Small signal
    def loop_gain(self, frequency):
        gains = []
        for f in np.atleast_1d(frequency):
            s = 2j * math.pi * f
            matrix = s * self.capacitance + self.conductance
            nodes = linalg.solve(matrix, (self.gm + s * self.transcapacitance)
                                 * self.injection - self.feedback_conductance)
            gains.append(nodes[self.output])
        return np.array(gains)

    def closed_loop_poles(self):
        return linalg.eigvals(-self.closed, self.closed_capacitance)

    def loop_poles(self):
        return linalg.eigvals(-self.conductance, self.capacitance)

    def loop_zeros(self):
        size = len(self.injection)
        pencil_a = np.zeros((size + 1, size + 1))
        pencil_b = np.zeros((size + 1, size + 1))
        pencil_a[:size, :size] = -self.conductance
        pencil_a[:size, size] = self.gm * self.injection - self.feedback_conductance
        pencil_a[size, self.output] = 1.0
        pencil_b[:size, :size] = self.capacitance
        pencil_b[:size, size] = -self.transcapacitance * self.injection
        zeros = linalg.eigvals(pencil_a, pencil_b)
        return zeros[np.isfinite(zeros)]

    def steady_state(self, vin):
        source = self.gm * self.injection + self.input_conductance
        return linalg.solve(self.closed, np.outer(vin, source).T).T

    # Large signal
    def residual(self, vd):
        linear = self.gm * vd
        return self.i_max * np.tanh(linear / self.i_max) - linear

    def propagators(self, step):
        """Exact steps of the linear part, with the pair's residual taken
        linear in time across each step (predictor and corrector)."""
        size = len(self.injection)
        block = np.zeros((3 * size, 3 * size))
        block[:size, :size] = self.state * step
        block[:size, size:2 * size] = np.eye(size) * step
        block[size:2 * size, 2 * size:] = np.eye(size) * step
        exponential = linalg.expm(block)
        return (exponential[:size, :size], exponential[:size, size:2 * size],
                exponential[:size, 2 * size:] / step)

    def step_responses(self, start, stop, edge=EDGE):
        """Output against time for steps from start to stop (arrays, volts).

        Returns the time axis and the output, one row per step. Levels are
        deviations from the operating point of the network.
        """
        if edge < FINE_STEP:
            raise ModelError("the input edge is shorter than the integration step")
        start = np.atleast_1d(np.asarray(start, float))
        stop = np.atleast_1d(np.asarray(stop, float))
        transition, integral, ramp_integral = self.propagators(FINE_STEP)
        state = self.steady_state(start)

        def vin_at(time):
            ramp = min(time / edge, 1.0)
            return start + (stop - start) * ramp

        # Slew and ringing, fine steps
        count = int(round(FINE_SPAN / FINE_STEP))
        times = np.arange(count + 1) * FINE_STEP
        outputs = np.empty((len(start), count + 1))
        outputs[:, 0] = state[:, self.output]
        slope = (stop - start) / edge
        residual = self.residual(vin_at(0.0) - state[:, self.output])
        for index in range(count):
            middle = (index + 0.5) * FINE_STEP
            vin_slope = slope if middle < edge else np.zeros_like(start)
            forcing = (np.outer(vin_at(middle), self.drive)
                       + np.outer(vin_slope, self.drive_slope)
                       + np.outer(residual, self.drive_residual))
            predicted = state @ transition.T + forcing @ integral.T
            vin_end = vin_at((index + 1) * FINE_STEP)
            residual_end = self.residual(vin_end - predicted[:, self.output])
            state = predicted + np.outer(residual_end - residual,
                                         self.drive_residual) @ ramp_integral.T
            residual = self.residual(vin_end - state[:, self.output])
            outputs[:, index + 1] = state[:, self.output]

        # Linear from here, so the rest of the window is exact
        vd = stop - state[:, self.output]
        if np.any(np.abs(self.residual(vd)) > 1e-6 * self.i_max):
            raise ModelError("the input pair is still slewing at the end of the fine span")
        final = self.steady_state(stop)
        late_times = np.linspace(FINE_SPAN, WINDOW, LATE_POINTS + 1)[1:]
        values, vectors = linalg.eig(self.state)
        weights = linalg.solve(vectors, (state - final).T)
        decay = np.exp(np.outer(values, late_times - FINE_SPAN))
        late = (vectors[self.output][:, None] * weights)[:, :, None] * decay[:, None, :]
        late_outputs = final[:, self.output][:, None] + late.sum(axis=0).real

        return (np.concatenate([times, late_times]),
                np.concatenate([outputs, late_outputs], axis=1))


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def settling_times(times, outputs, band=ERROR_BAND, final_at=FINAL_AT):
    """Last crossing of the error band, as the step testbench measures it."""
    final_index = np.searchsorted(times, final_at)
    final = np.array([np.interp(final_at, times, row) for row in outputs])
    result = []
    for row, target in zip(outputs, final):
        error = np.abs(row[:final_index] - target)
        outside = np.nonzero(error > band)[0]
        if len(outside) == 0:
            result.append(0.0)
            continue
        last = outside[-1]
        if last + 1 >= final_index:
            result.append(math.inf)
            continue
        fraction = (error[last] - band) / (error[last] - error[last + 1])
        result.append(times[last] + fraction * (times[last + 1] - times[last]))
    return np.array(result)


def worst_settling(cases):
    """Worst of (name, settling time) pairs, whatever their order."""
    return max(cases, key=lambda case: case[1])


def settle_error_pct(model, transistor):
    """Larger disagreement of the rising and falling step, in percent."""
    errors = [abs(model[key] - transistor[key]) / transistor[key] * 100
              for key in ("rise", "fall")]
    return max(errors)


def noise_error_pct(model, transistor):
    """Signed disagreement of the input noise, in percent of .noise."""
    if transistor <= 0:
        raise ModelError("the transistors' noise is not positive")
    return (model - transistor) / transistor * 100


# ----------------------------------------------------------------------------
# The buffer
# ----------------------------------------------------------------------------

class Buffer:
    def __init__(self, parameters):
        self.parameters = parameters
        self.level = parameters["operating"]["level"]
        self.network = self.build()

    def group(self, name):
        return self.parameters[name]

    @property
    def gm_pair(self):
        return (self.group("m1")["gm"] + self.group("m2")["gm"]) / 2

    @property
    def tail_current(self):
        return self.group("tail")["id"]

    @property
    def gm5_effective(self):
        return self.group("m5")["gm"] / (1 + self.header_degeneration)

    @property
    def header_degeneration(self):
        m5 = self.group("m5")
        return (m5["gm"] + m5["gmbs"] + m5["gds"]) / self.group("header")["gds"]

    def build(self):
        index = {node: position for position, node in enumerate(NODES)}
        size = len(NODES)
        capacitance = np.zeros((size, size))
        conductance = np.zeros((size, size))
        input_coupling = np.zeros(size)

        def stamp(matrix, first, second, value):
            ends = [index.get(first), index.get(second)]
            for end in ends:
                if end is not None:
                    matrix[end, end] += value
            if None not in ends:
                matrix[ends[0], ends[1]] -= value
                matrix[ends[1], ends[0]] -= value
            return ends

        def capacitor(first, second, farad):
            if first == second:
                return
            ends = stamp(capacitance, first, second, farad)
            if "inp" in (first, second) and ends.count(None) == 1:
                other = ends[0] if ends[0] is not None else ends[1]
                input_coupling[other] += farad

        def conductor(first, second, siemens):
            stamp(conductance, first, second, siemens)

        def transconductor(into, control, siemens):
            # siemens * v(control) drawn out of node into
            conductance[index[into], index[control]] += siemens

        # Device capacitances of every group
        for name, (drain, gate, source) in GROUP_TERMINALS.items():
            values = self.group(name)
            capacitor(gate, source, values["cgs"])
            capacitor(gate, drain, values["cgd"])
            capacitor(gate, "bulk", values["cgb"])
            capacitor(drain, "bulk", values["cdb"])
            capacitor(source, "bulk", values["csb"])

        # Drain charge driven by the gate, outside the input pair
        for name in ("m3", "m4", "m5", "m6"):
            drain, gate, _ = GROUP_TERMINALS[name]
            capacitance[index[drain], index[gate]] += self.group(name)["cdg"]

        # Extracted wiring and devices outside the groups
        stray = self.parameters["stray"]
        for key in stray_keys():
            nets = key.split("_")
            capacitor(nets[0], nets[1] if len(nets) > 1 else "ground", stray[key])

        # Passives and load
        passive = self.parameters["passive"]
        capacitor("zc", "out", passive["cc"])
        capacitor("a", "g", passive["cf"])
        capacitor("out", "ground", passive["cl"])
        conductor("a", "zc", 1 / passive["rz"])
        conductor("g", "ground", 1 / passive["rb"])
        conductor("out", "ground", 1 / passive["rl"])

        # First stage: mirror diode, mirror output, pair drains
        m1, m2, m3, m4 = (self.group(name) for name in ("m1", "m2", "m3", "m4"))
        conductor("mirror", "ground", m3["gm"] + m3["gds"] + m1["gds"])
        conductor("a", "ground", m2["gds"] + m4["gds"])
        transconductor("a", "mirror", m4["gm"])

        # Pair sources on the tail. Each drain current is gm (vcm - vt)
        # - (gmbs + gds) vt + gds vd beside its share of gm vd, with vcm
        # half of vin and half of out.
        input_conductance = np.zeros(size)
        feedback_conductance = np.zeros(size)
        for device, drain in ((m2, "a"), (m1, "mirror")):
            source_conductance = device["gm"] + device["gmbs"] + device["gds"]
            transconductor(drain, "tail", -source_conductance)
            transconductor("tail", "tail", source_conductance)
            transconductor("tail", drain, -device["gds"])
            for into, sign in ((drain, -1.0), ("tail", 1.0)):
                input_conductance[index[into]] += sign * device["gm"] / 2
                feedback_conductance[index[into]] += sign * device["gm"] / 2
        conductor("tail", "ground", self.group("tail")["gds"])

        # Output stage, M5 degenerated by the header
        degeneration = 1 + self.header_degeneration
        conductor("out", "ground", self.group("m5")["gds"] / degeneration
                  + self.group("m6")["gds"])
        transconductor("out", "a", self.gm5_effective)
        transconductor("out", "g", self.group("m6")["gm"])

        # Each side of the pair carries half the differential current
        injection = np.zeros(size)
        injection[index["a"]] = -1.0
        injection[index["mirror"]] = 1.0
        transcapacitance = (self.group("m1")["cdg"] + self.group("m2")["cdg"]) / 2
        return Network(capacitance, conductance, injection,
                       gm=self.gm_pair / 2, i_max=self.tail_current / 2,
                       input_coupling=input_coupling, output=index["out"],
                       transcapacitance=transcapacitance / 2,
                       input_conductance=input_conductance,
                       feedback_conductance=feedback_conductance)

    # Loop
    def loop(self, low=1e3, high=1e9, points_per_decade=200):
        frequency = np.logspace(math.log10(low), math.log10(high),
                                int(points_per_decade * math.log10(high / low)) + 1)
        gain = self.network.loop_gain(frequency)
        magnitude = 20 * np.log10(np.abs(gain))
        phase = np.unwrap(np.angle(gain)) * 180 / math.pi
        below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
        if len(below) == 0:
            raise ModelError("the loop gain never falls through 0 dB")
        first = below[0]
        fraction = magnitude[first] / (magnitude[first] - magnitude[first + 1])
        log_ugb = (math.log10(frequency[first]) + fraction
                   * (math.log10(frequency[first + 1]) - math.log10(frequency[first])))
        ugb = 10 ** log_ugb
        phase_at = phase[first] + fraction * (phase[first + 1] - phase[first])
        # The loop gain starts at 0 deg, so the margin is 180 deg plus its phase
        return {"ugb_hz": ugb, "pm_deg": 180 + phase_at, "gain_db": magnitude[0]}

    def poles_and_zeros(self):
        return {
            "closed_loop_poles_hz": np.sort_complex(self.network.closed_loop_poles() / (2 * math.pi)),
            "loop_poles_hz": np.sort_complex(self.network.loop_poles() / (2 * math.pi)),
            "loop_zeros_hz": np.sort_complex(self.network.loop_zeros() / (2 * math.pi)),
        }

    # Step
    def settling(self, start, stop, edge=EDGE):
        times, outputs = self.network.step_responses(
            np.atleast_1d(start) - self.level, np.atleast_1d(stop) - self.level, edge)
        return settling_times(times, outputs)

    # Noise
    def thermal_noise(self):
        """First-stage thermal noise, V^2/Hz at the input.

        Each pair device adds 4kT gamma_pair / gm1 and each mirror device
        4kT gamma_mirror gm3 / gm1^2. The gammas are the kit's channel noise
        over 4kT gm at each group's own operating point, well above the 2/3
        of strong inversion for this pair in moderate inversion.
        """
        noise = self.noise_parameters()
        temperature = self.parameters["operating"]["temp"] + 273.15
        gm_mirror = (self.group("m3")["gm"] + self.group("m4")["gm"]) / 2
        return (8 * BOLTZMANN * temperature / self.gm_pair
                * (noise["gamma_pair"]
                   + noise["gamma_mirror"] * gm_mirror / self.gm_pair))

    def noise_parameters(self):
        if "noise" not in self.parameters:
            raise ModelError("no noise parameters in the parameter file")
        return self.parameters["noise"]

    def input_noise(self, frequency):
        noise = self.noise_parameters()
        flicker = noise["flicker_coefficient"] / frequency ** noise["flicker_exponent"]
        return math.sqrt(self.thermal_noise() + flicker)

    # Offset
    def offset_sigmas(self, kit=None):
        """Threshold sigma of each group's mean finger, from the kit."""
        kit = kit or kit_mismatch()
        sigmas = {}
        for name in ("m1", "m2", "m3", "m4"):
            values = self.group(name)
            width, length = values["width"], values["length"]
            if name in ("m1", "m2"):
                # nfet_01v8 scales its mismatch term with the size factors of delvto
                scale = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                         * (0.001 * 56 / (width * length) + 0.999))
                constant = kit["nfet_01v8"]
            else:
                scale = 1.0
                constant = kit["pfet_01v8_lvt"]
            finger = constant * scale / math.sqrt(width * length)
            sigmas[name] = finger / math.sqrt(values["fingers"])
        return sigmas

    def threshold_shifts(self, count, seed, kit=None):
        """Drawn threshold shift of each group's mean finger, in volts."""
        sigmas = self.offset_sigmas(kit)
        generator = np.random.default_rng(seed)
        return {name: generator.normal(0.0, sigma, count)
                for name, sigma in sigmas.items()}

    def offset_from_shifts(self, shifts):
        """Input offset of threshold shifts, the mirror's referred to the
        input by its gm over the pair's at this operating point."""
        mirror_weight = {name: self.group(name)["gm"] / self.gm_pair
                         for name in ("m3", "m4")}
        return (shifts["m2"] - shifts["m1"]
                + mirror_weight["m4"] * shifts["m4"]
                - mirror_weight["m3"] * shifts["m3"])

    def offset_samples(self, count, seed, kit=None):
        return self.offset_from_shifts(self.threshold_shifts(count, seed, kit))

    def offset_sigma(self, kit=None):
        sigmas = self.offset_sigmas(kit)
        variance = sigmas["m1"] ** 2 + sigmas["m2"] ** 2
        for name in ("m3", "m4"):
            variance += (self.group(name)["gm"] / self.gm_pair * sigmas[name]) ** 2
        return math.sqrt(variance)


# ----------------------------------------------------------------------------
# Offset trim
# ----------------------------------------------------------------------------

TRIM_CODES = 128
TRIM_MID = 64
TRIM_WEIGHTS = [64, 32, 16, 8, 4, 2, 1]


def read_sweep(path):
    """Offset in volts at each trim code, from the log of the trim sweep."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise ModelError(f"no trim sweep log {path}")
    offsets = {}
    for code, value in re.findall(r"^code (\d+) (failed|offset \S+ mV)\s*$", text, re.M):
        code = int(code)
        if value == "failed":
            raise ModelError(f"{path}: the operating point at code {code} failed")
        if code in offsets:
            raise ModelError(f"{path}: code {code} appears twice")
        offsets[code] = float(value.split()[1]) * 1e-3
    missing = [code for code in range(TRIM_CODES) if code not in offsets]
    if missing:
        raise ModelError(f"{path}: no offset at code {missing[0]} "
                         f"({len(missing)} codes missing)")
    return np.array([offsets[code] for code in range(TRIM_CODES)])


class Trim:
    """Offset of the nominal devices against the trim code, at the trim
    conditions and at a corner's own supply and temperature. A mismatch
    sample adds its untrimmed offset at each to every code."""

    def __init__(self, at_trim, at_corner):
        self.at_trim = self.checked(at_trim, "at the trim conditions")
        self.at_corner = self.checked(at_corner, "at the corner")

    @staticmethod
    def checked(offsets, where):
        offsets = np.asarray(offsets, float)
        if offsets.shape != (TRIM_CODES,):
            raise ModelError(f"the sweep {where} has {offsets.size} codes, "
                             f"not {TRIM_CODES}")
        if not np.all(np.isfinite(offsets)):
            raise ModelError(f"the sweep {where} holds an offset that is not finite")
        return offsets

    # Correction of each code
    def correction(self, corner=False):
        offsets = self.at_corner if corner else self.at_trim
        return offsets - offsets[TRIM_MID]

    def steps(self, corner=False):
        return np.diff(self.at_corner if corner else self.at_trim)

    def step(self, corner=False):
        """Mean step between adjacent codes."""
        offsets = self.at_corner if corner else self.at_trim
        return (offsets[-1] - offsets[0]) / (TRIM_CODES - 1)

    def drift(self):
        """Mean step at the corner over that at the trim conditions."""
        return self.step(corner=True) / self.step()

    # Search and residuals
    def search(self, untrimmed):
        """Code of each sample of untrimmed offset at the trim conditions,
        by successive approximation, MSB first, ending on the nearer of
        the two codes that bracket zero."""
        untrimmed = np.atleast_1d(np.asarray(untrimmed, float))
        code = np.zeros(untrimmed.shape, int)
        for weight in TRIM_WEIGHTS:
            trial = code + weight
            code = np.where(self.at_trim[trial] + untrimmed < 0, trial, code)
        upper = np.minimum(code + 1, TRIM_CODES - 1)
        low = self.at_trim[code] + untrimmed
        high = self.at_trim[upper] + untrimmed
        nearer = (low < 0) & (code < TRIM_CODES - 1) & (np.abs(high) < np.abs(low))
        return np.where(nearer, upper, code)

    def trimmed(self, untrimmed_trim, untrimmed_corner):
        """Code, residual at the trim conditions and residual at the corner
        of each sample, from its untrimmed offset at both."""
        untrimmed_trim = np.atleast_1d(np.asarray(untrimmed_trim, float))
        untrimmed_corner = np.atleast_1d(np.asarray(untrimmed_corner, float))
        if untrimmed_trim.shape != untrimmed_corner.shape:
            raise ModelError("the untrimmed offsets at the trim conditions and at "
                             "the corner differ in number")
        codes = self.search(untrimmed_trim)
        return (codes, self.at_trim[codes] + untrimmed_trim,
                self.at_corner[codes] + untrimmed_corner)


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

# sw_mm_vth0_* of models_global.spice is the threshold mismatch in V um,
# divided by sqrt(w l) in delvto of each device in models_fet.spice. It is
# the only mismatch term that these two devices carry.
def kit_mismatch(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(pdk_root, "sky130A", "libs.tech", "combined",
                        "continuous", "models_global.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise ModelError(f"no kit model file {path}")
    constants = {}
    for device in ("nfet_01v8", "pfet_01v8_lvt"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise ModelError(f"no sw_mm_vth0 of {device} in {path}")
        constants[device] = float(match.group(1))
    return constants


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        print("usage: tobra_model.py PARAMETER_FILE", file=sys.stderr)
        return 2
    try:
        buffer = Buffer(load_parameters(arguments[0]))
        loop = buffer.loop()
        print(f"ugb_mhz = {loop['ugb_hz'] / 1e6:.4g}")
        print(f"pm_deg = {loop['pm_deg']:.4g}")
        print(f"gain_db = {loop['gain_db']:.4g}")
        for name, values in buffer.poles_and_zeros().items():
            text = ", ".join(f"{value.real:.4g}{value.imag:+.4g}j" for value in values)
            print(f"{name}: {text}")
        rise, fall = buffer.settling([1.0, 1.3], [1.3, 1.0])
        print(f"settle_rise_ns = {rise * 1e9:.4g}")
        print(f"settle_fall_ns = {fall * 1e9:.4g}")
        print(f"offset_sigma_mv = {buffer.offset_sigma() * 1e3:.4g}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
