#!/usr/bin/env python3
"""Predecoder energy model"""

import dataclasses
import json
import math
import sys

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333e-5
LONG_STEPS = 100_000
LONG_RANDOM_SEED = 1
REPEATED_ADDRESS = 0x5A

# Threshold mismatch of the kit's sg13_lv NMOS, 28 mV sigma at 0.15/0.13 um (Design review, R8)
THRESHOLD_AREA_CONSTANT = 28e-3 * math.sqrt(0.15 * 0.13)
SWITCH_AREA = 1.05 * 0.35
LOAD_GATE_AREA = 64 * 0.5 * 0.13
SLOPE_FACTOR = 1.3


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block-run parameters at one corner, in SI units; levels as fractions of VDD."""

    vdd: float
    period: float
    temp: float
    c_high: float
    c_low: float
    v_new: float
    v_fall: float
    rise_slope: float
    fall_slope: float
    e_crd: float
    e_crd_double: float
    e_pdcr: float
    e_drv: float
    e_drv_double: float
    e_wle: float
    e_pair3: float
    e_pair3_double: float
    e_peer: float
    e_peer_double: float
    p_leak: float
    p_leak_pair0: float
    p_leak_peer: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"parameter {field.name} is not a number: {value!r}")
        if self.vdd <= 0 or self.period <= 0 or self.c_high <= 0 or self.c_low <= 0:
            raise ValueError("supply, period and line capacitances must be positive")
        if not -0.1 < self.v_new < 1.1 or not -0.1 < self.v_fall < 1.1:
            raise ValueError("shared levels must lie between the rails")

    @property
    def c_full(self):
        """Line capacitance over a full swing, the mean of the two halves."""
        return (self.c_high + self.c_low) / 2

    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(values))
        extra = sorted(set(values) - names)
        if missing or extra:
            raise ValueError(f"parameters missing {missing} or unknown {extra}")
        return cls(**values)


# Terms of one access

def recycled_change(p, bits=1):
    """A change of pair 0: the rising line from its shared level, the recycling driver, PDCR."""
    line = p.c_high * p.vdd * (p.vdd - p.v_new * p.vdd)
    driver = p.e_crd if bits == 1 else p.e_crd_double
    return line + driver + p.e_pdcr


def upper_change(p, bits=1):
    """A change of pair 1 or 2: one line rises rail to rail, one falls."""
    return p.c_full * p.vdd ** 2 + (p.e_drv if bits == 1 else p.e_drv_double)


def pair3_change(p, bits=1):
    """A change of pair 3, which happens while WLE holds its lines low."""
    return p.e_pair3 if bits == 1 else p.e_pair3_double


def wle_pulse(p):
    """The pair 3 line that WLE raises and drops on every access."""
    return p.c_full * p.vdd ** 2 + p.e_wle


def peer_change(p, bits=1):
    """A change of pair 0 on the conventional peer."""
    return p.c_full * p.vdd ** 2 + (p.e_peer if bits == 1 else p.e_peer_double)


def leakage(power, p):
    return power * p.period


# Traces

def gray(binary):
    return binary ^ (binary >> 1)


def consecutive_trace(steps, start=0):
    return gray((start + np.arange(steps)) % 256)


def random_trace(steps, seed):
    return gray(np.random.default_rng(seed).integers(0, 256, steps))


def repeated_trace(steps, address=REPEATED_ADDRESS):
    return np.full(steps, address)


def changed_bits(addresses):
    """Bits that change in each pair on each step, shape (steps, 4)."""
    addresses = np.asarray(addresses, dtype=np.int64)
    if addresses.ndim != 1 or len(addresses) < 2:
        raise ValueError("a trace needs at least two addresses")
    if np.any(addresses < 0) or np.any(addresses > 255):
        raise ValueError("addresses must be 8-bit")
    flips = addresses[1:] ^ addresses[:-1]
    return np.stack([((flips >> (2 * pair)) & 1) + ((flips >> (2 * pair + 1)) & 1) for pair in range(4)], axis=1)


def term(kinds, one, two):
    return np.where(kinds == 1, one, np.where(kinds == 2, two, 0.0))


def step_energies(p, addresses):
    """Energy of every step of a trace: the whole predecoder, pair 0 alone and the peer on pair 0."""
    kinds = changed_bits(addresses)
    pair0 = leakage(p.p_leak_pair0, p) + term(kinds[:, 0], recycled_change(p, 1), recycled_change(p, 2))
    whole = (leakage(p.p_leak, p) + wle_pulse(p)
             + term(kinds[:, 0], recycled_change(p, 1), recycled_change(p, 2))
             + term(kinds[:, 1], upper_change(p, 1), upper_change(p, 2))
             + term(kinds[:, 2], upper_change(p, 1), upper_change(p, 2))
             + term(kinds[:, 3], pair3_change(p, 1), pair3_change(p, 2)))
    peer = leakage(p.p_leak_peer, p) + term(kinds[:, 0], peer_change(p, 1), peer_change(p, 2))
    return {"energy": whole, "pair0": pair0, "peer": peer}


def price(p, addresses):
    """Mean energy per step of a trace and the ratio of the recycling pair 0 to its peer."""
    energies = step_energies(p, addresses)
    mean = {name: float(np.mean(values)) for name, values in energies.items()}
    mean["ratio"] = mean["pair0"] / mean["peer"]
    return mean


# Shared level

def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def shared_level(p):
    """Shared level of the line farther from VDD/2, its sigma under mismatch, and the complete share.

    The level is the share run's, as the energy of a recycled change takes it. A complete share
    between the falling line, which gives charge over the upper half of the swing, and the rising
    line, which takes it over the lower half, while CS starts at the level of the last share and so
    keeps its charge, would end at C_high / (C_high + C_low). Under mismatch, a threshold shift of
    a share switch scales its conductance by exp(-dVt / (n kT/q)), the weak-inversion bound. The
    two switches act in series through CS, so their path changes by that factor over the square
    root of two, and a path conductance scaled by (1 + e) acts as a share that lasts (1 + e) times
    as long. A line therefore moves by e times its progress per e-fold of share time at the end of
    the share. A threshold shift of the load gates moves their C-V curve along the voltage axis,
    which changes a line's charge over a half swing by at most that shift over half the supply,
    and moves the complete level by C_high C_low / (C_high + C_low)^2 times that relative change.
    """
    complete = p.c_high / (p.c_high + p.c_low)
    if abs(p.v_new - 0.5) >= abs(p.v_fall - 0.5):
        level, slope = p.v_new, p.rise_slope
    else:
        level, slope = p.v_fall, p.fall_slope
    switch_sigma = THRESHOLD_AREA_CONSTANT / math.sqrt(SWITCH_AREA)
    load_sigma = THRESHOLD_AREA_CONSTANT / math.sqrt(LOAD_GATE_AREA)
    capacitance = complete * (1 - complete) * math.sqrt(2) * load_sigma / (p.vdd / 2)
    switch = slope * switch_sigma / (SLOPE_FACTOR * thermal_voltage(p.temp)) / math.sqrt(2)
    return level, math.hypot(capacitance, switch), complete


# Figures

def relative_error_pct(modelled, measured):
    if measured <= 0:
        raise ValueError("a measured energy must be positive")
    return 100 * (modelled - measured) / measured


def worst_error_pct(errors):
    errors = list(errors)
    if not errors or not all(math.isfinite(error) for error in errors):
        raise ValueError("no error to judge")
    return max(abs(error) for error in errors)


def parameter_figures(p):
    femto = 1e15
    return {
        "c_line_high_ff": p.c_high * femto,
        "c_line_low_ff": p.c_low * femto,
        "v_new_vdd": p.v_new,
        "v_fall_vdd": p.v_fall,
        "e_crd_fj": p.e_crd * femto,
        "e_crd_double_fj": p.e_crd_double * femto,
        "e_pdcr_fj": p.e_pdcr * femto,
        "e_drv_fj": p.e_drv * femto,
        "e_drv_double_fj": p.e_drv_double * femto,
        "e_wle_fj": p.e_wle * femto,
        "e_pair3_fj": p.e_pair3 * femto,
        "e_pair3_double_fj": p.e_pair3_double * femto,
        "e_peer_fj": p.e_peer * femto,
        "e_peer_double_fj": p.e_peer_double * femto,
        "p_leak_nw": p.p_leak * 1e9,
        "p_leak_pair0_nw": p.p_leak_pair0 * 1e9,
        "p_leak_peer_nw": p.p_leak_peer * 1e9,
    }


def long_trace_figures(p, steps=LONG_STEPS):
    traces = {
        "consecutive": consecutive_trace(steps),
        "random": random_trace(steps, LONG_RANDOM_SEED),
        "repeated": repeated_trace(steps),
    }
    figures = {}
    for name, addresses in traces.items():
        priced = price(p, addresses)
        figures[f"energy_{name}_fj"] = priced["energy"] * 1e15
        figures[f"pair0_{name}_fj"] = priced["pair0"] * 1e15
        figures[f"peer_{name}_fj"] = priced["peer"] * 1e15
        figures[f"ratio_{name}"] = priced["ratio"]
    figures["energy_ratio"] = figures["ratio_consecutive"]
    level, sigma, complete = shared_level(p)
    figures["share_level"] = level
    figures["share_sigma"] = sigma
    figures["share_level_complete"] = complete
    return figures


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and not argv[2].isdigit()):
        print("usage: aardec_model.py PARAMETERS.json [STEPS]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            values = json.load(handle)
        # Take a bench record as well as a bare parameter set
        if isinstance(values, dict) and "parameters" in values:
            values = values["parameters"]
        if not isinstance(values, dict):
            raise ValueError(f"{argv[1]} holds no parameter set")
        parameters = Parameters.from_dict(values)
        figures = long_trace_figures(parameters, int(argv[2]) if len(argv) == 3 else LONG_STEPS)
    except (OSError, ValueError, TypeError) as error:
        print(f"aardec_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
