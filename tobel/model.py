"""Model of the modulator's errors and noise, on the block figures of one mismatch sample and corner."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import reading
from .decode import B, K1, K2, mu_of, weights
from .worst import worst

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CYCLES = 800
TRIM_C = 37.0

# Sampling capacitors on each summing node against the integrating ones, in unit capacitors.
# Integrator 1 has five bank units and the VBE unit or its dummy against 4, integrator 2 its
# three w1 units in phi1 and its ten bank units and two VBE units or dummies in phi2 against 6.
# Wiring and the OTAs' own input capacitance are left out.
INT1_RATIO = 6 / 4
INT2_PHI1_RATIO = 3 / 6
INT2_PHI2_RATIO = 12 / 6

# kT/C events of integrator 1 a cycle, in kT/C of one unit: both five-unit banks and the VBE
# unit and its dummy, each sampled at the end of phi1 and of phi2 (2 x 10 + 2 x 2). The ballast
# units carry no charge to the summing nodes.
KTC_UNITS = 24

# Integrator 2 samples its three w1 units and its twelve bank and VBE units a side at the end of
# phi1 and of phi2, 2 x 2 x (3 + 12) events of kT/C of its own unit, against six integrating units.
KTC2_UNITS = 60
INT2_UNITS = 6

# Six units a side on integrator 1's summing nodes carry OTA1's noise of each phase into e.
INT1_SAMPLING_UNITS = 6

SCALARS = ("alpha", "cap_unit_f", "ota1_gain", "ota2_gain", "int2_offset_v", "comparator_offset_v",
           "opamp_offset_v", "vn_dvbe_v", "vn_vbe_v", "cap_int2_unit_f", "vn_ota1_phi1_v", "vn_ota1_phi2_v",
           "vn_ota2_phi1_v", "vn_ota2_phi2_v")
SWEEP = ("temperatures_c", "vbe_v", "dvbe_v")
POSITIVE = ("vbe_v", "dvbe_v", "alpha", "cap_unit_f", "cap_int2_unit_f", "ota1_gain", "ota2_gain")
NOISE = ("vn_dvbe_v", "vn_vbe_v", "vn_ota1_phi1_v", "vn_ota1_phi2_v", "vn_ota2_phi1_v", "vn_ota2_phi2_v")


@dataclass(frozen=True)
class Parameters:
    temperatures_c: np.ndarray
    vbe_v: np.ndarray
    dvbe_v: np.ndarray
    alpha: float
    cap_unit_f: float
    ota1_gain: float
    ota2_gain: float
    int2_offset_v: float
    comparator_offset_v: float
    opamp_offset_v: float  # for the record, it acts through vbe_v and dvbe_v
    vn_dvbe_v: float
    vn_vbe_v: float
    cap_int2_unit_f: float
    vn_ota1_phi1_v: float
    vn_ota1_phi2_v: float
    vn_ota2_phi1_v: float
    vn_ota2_phi2_v: float

    @classmethod
    def from_blocks(cls, blocks):
        """Parameters from the block runs' dict, checked."""
        missing = [key for key in SWEEP + SCALARS if key not in blocks]
        if missing:
            raise ValueError(f"block figures lack {', '.join(missing)}")
        unknown = sorted(set(blocks) - set(SWEEP + SCALARS))
        if unknown:
            raise ValueError(f"unknown block figures {', '.join(unknown)}")

        values = {}
        for key in SWEEP:
            try:
                values[key] = np.array(blocks[key], dtype=float)
            except (TypeError, ValueError):
                raise ValueError(f"{key} is not a list of numbers") from None
            if values[key].ndim != 1:
                raise ValueError(f"{key} is not a list of numbers")
        for key in SCALARS:
            value = blocks[key]
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{key} is not a number: {value!r}")
            values[key] = float(value)

        lengths = {key: values[key].size for key in SWEEP}
        if len(set(lengths.values())) != 1:
            raise ValueError(f"sweep lists differ in length: {lengths}")
        if lengths["temperatures_c"] < 4:
            raise ValueError(f"the sweep has {lengths['temperatures_c']} temperatures, at least 4 are needed")
        return cls._checked(values)

    @classmethod
    def ideal(cls, vbe_v, dvbe_v, temperatures_c=27.0):
        """The ideal loop at reading.ALPHA: infinite gains, no offsets and no noise."""
        values = dict(temperatures_c=np.atleast_1d(np.array(temperatures_c, dtype=float)),
                      vbe_v=np.atleast_1d(np.array(vbe_v, dtype=float)),
                      dvbe_v=np.atleast_1d(np.array(dvbe_v, dtype=float)),
                      alpha=float(reading.ALPHA), cap_unit_f=math.inf, ota1_gain=math.inf, ota2_gain=math.inf,
                      int2_offset_v=0.0, comparator_offset_v=0.0, opamp_offset_v=0.0, cap_int2_unit_f=math.inf)
        values.update({key: 0.0 for key in NOISE})
        if len({values[key].size for key in SWEEP}) != 1:
            raise ValueError("temperatures, VBE and dVBE differ in length")
        return cls._checked(values, unbounded=("cap_unit_f", "cap_int2_unit_f", "ota1_gain", "ota2_gain"))

    @classmethod
    def _checked(cls, values, unbounded=()):
        for key, value in values.items():
            if np.any(np.isnan(value)) or (key not in unbounded and not np.all(np.isfinite(value))):
                raise ValueError(f"{key} is not finite: {value}")
        for key in POSITIVE:
            if not np.all(values[key] > 0):
                raise ValueError(f"{key} must be positive: {values[key]}")
        for key in NOISE:
            if values[key] < 0:
                raise ValueError(f"{key} is negative: {values[key]}")
        if np.any(np.diff(values["temperatures_c"]) <= 0):
            raise ValueError(f"sweep temperatures must rise: {values['temperatures_c']}")
        for key in SWEEP:
            values[key].setflags(write=False)
        return cls(**values)


def integrate(w, step, gain, ratio):
    """One integrating phase of a switched-capacitor integrator of finite DC gain.

    Charge is kept on the summing node, which settles at -w/A and holds sampling capacitors
    of ratio times the integrating one. That gives w' = ((A + 1) w + A step) / (A + 1 + ratio),
    a pole at 1 - ratio / (A + 1 + ratio) and a gain error of (1 + ratio) / A on the step.
    """
    if math.isinf(gain):
        return w + step
    return ((gain + 1) * w + gain * step) / (gain + 1 + ratio)


def bitstream(parameters, vbe, dvbe, cycles, noise=None):
    """Bits of conversions from reset states, one per element of vbe and dvbe, cycle last.

    noise, if given, is a triple of arrays with the cycle as their last axis: added to e in a
    dVBE cycle, to e in a VBE cycle, and to w2 at the end of each cycle.
    """
    p = parameters
    vbe, dvbe = np.broadcast_arrays(np.asarray(vbe, dtype=float), np.asarray(dvbe, dtype=float))
    shape = vbe.shape if noise is None else np.broadcast_shapes(vbe.shape, noise[0].shape[:-1])
    w1 = np.zeros(shape)
    w2 = np.zeros(shape)
    bits = np.zeros(shape + (cycles,), dtype=int)

    for n in range(cycles):
        v = w2 > p.comparator_offset_v
        bits[..., n] = v
        e = np.where(v, -vbe, p.alpha * dvbe)
        if noise is not None:
            e = e + np.where(v, noise[1][..., n], noise[0][..., n])

        # Integrator 2's summing nodes sit at its offset (V(INP) - V(INN), INP on the W1N
        # side), so every capacitor they take from VCM brings it in. A cycle adds -(3 + 12)/6
        # of the offset to w2, five times k2.
        w2 = integrate(w2, K2 * w1 - INT2_PHI1_RATIO * p.int2_offset_v, p.ota2_gain, INT2_PHI1_RATIO)
        w1 = integrate(w1, K1 * e, p.ota1_gain, INT1_RATIO)
        w2 = integrate(w2, K2 * B * e - INT2_PHI2_RATIO * p.int2_offset_v, p.ota2_gain, INT2_PHI2_RATIO)
        if noise is not None:
            w2 = w2 + noise[2][..., n]
    return bits


def decoded(bits):
    """Ratio of each conversion, from its bits along the last axis."""
    w = weights(bits.shape[-1])
    return bits @ w / w.sum()


def conversion(parameters, vbe, dvbe, cycles=CYCLES):
    """Decoded mu of one conversion at this VBE and dVBE, or of one per element of arrays."""
    mu = decoded(bitstream(parameters, vbe, dvbe, cycles))
    return float(mu) if np.ndim(mu) == 0 else mu


def sweep_at(parameters, temperature_c):
    """VBE and dVBE at a temperature inside the sweep, by cubic interpolation."""
    temperatures = parameters.temperatures_c
    if temperatures.size < 4:
        raise ValueError(f"the sweep has {temperatures.size} temperatures, at least 4 are needed")
    if not temperatures[0] <= temperature_c <= temperatures[-1]:
        raise ValueError(f"{temperature_c} C is outside the sweep, {temperatures[0]} to {temperatures[-1]} C")
    vbe = CubicSpline(temperatures, parameters.vbe_v)(temperature_c)
    dvbe = CubicSpline(temperatures, parameters.dvbe_v)(temperature_c)
    return float(vbe), float(dvbe)


def ratio_at(parameters, temperature_c, cycles):
    """Decoded mu of one conversion at a temperature of the sweep, every non-ideality included."""
    vbe, dvbe = sweep_at(parameters, temperature_c)
    return conversion(parameters, vbe, dvbe, cycles)


def trim_constant(mu_at_trim, trim_c=TRIM_C):
    """The constant c added to 1/mu that makes a conversion at trim_c read trim_c.

    1/mu = 1 + VBE/(alpha dVBE), so c corrects VBE in proportion to dVBE, as the PTAT spread
    of VBE needs.
    """
    mu_target = (trim_c - reading.B) / reading.A
    return 1 / mu_target - 1 / mu_at_trim


def trimmed(mu, constant):
    return 1 / (1 / np.asarray(mu) + constant)


def noise_terms(parameters, temperature_c):
    """Variances a cycle of each noise source: at e in V^2 (ktc1, front_end_dvbe, front_end_vbe,
    ota1) and at w2 in V^2 (ktc2, ota2).

    dVBE is half the difference of two samples of V(VR) - V(VL), so the bank adds
    alpha^2 vn_dvbe^2 / 2 in every cycle, and a VBE cycle also samples V(VL) - V(EL) once.
    Integrator 1's summing nodes hold OTA1's noise of the end of phi1 and of phi2 on six units
    a side, which correlated double sampling subtracts, so both add. Integrator 2 takes its
    summing nodes' noise into w2 as it takes the offset, with 3/6 of it in phi1 and 12/6 in phi2.
    """
    p = parameters
    kt = BOLTZMANN * (temperature_c + KELVIN)
    return {
        "ktc1": KTC_UNITS * kt / p.cap_unit_f,
        "front_end_dvbe": (p.alpha * p.vn_dvbe_v) ** 2 / 2,
        "front_end_vbe": p.vn_vbe_v ** 2,
        "ota1": INT1_SAMPLING_UNITS ** 2 * (p.vn_ota1_phi1_v ** 2 + p.vn_ota1_phi2_v ** 2),
        "ktc2": KTC2_UNITS * kt / (INT2_UNITS ** 2 * p.cap_int2_unit_f),
        "ota2": (INT2_PHI1_RATIO * p.vn_ota2_phi1_v) ** 2 + (INT2_PHI2_RATIO * p.vn_ota2_phi2_v) ** 2,
    }


def cycle_noise(parameters, vbe, dvbe, temperature_c):
    """rms noise a cycle of e in a dVBE cycle and in a VBE cycle, and of w2, in volts."""
    terms = noise_terms(parameters, temperature_c)
    dvbe_cycle = terms["ktc1"] + terms["front_end_dvbe"] + terms["ota1"]
    return (math.sqrt(dvbe_cycle), math.sqrt(dvbe_cycle + terms["front_end_vbe"]),
            math.sqrt(terms["ktc2"] + terms["ota2"]))


def noise_gain(cycles):
    """sqrt(sum w^2) / sum w of the incremental weights."""
    w = weights(cycles)
    return math.sqrt(np.sum(w ** 2)) / w.sum()


def w2_noise_gain(cycles):
    """sqrt(N) / (k2 sum w): noise added to w2 every cycle reaches mu unweighted."""
    return math.sqrt(cycles) / (K2 * weights(cycles).sum())


def noise_mk(parameters, vbe, dvbe, temperature_c, cycles=CYCLES):
    """Conversion noise, 1 sigma in mK, an estimate.

    ngspice has no periodic noise analysis and its devices are silent in transient, so the
    front end's and the OTAs' noise comes from .noise and the switches' from kT/C, per cycle
    at e and at w2, then through the decoder's noise gains to mu and through dT/dmu = A to
    temperature.
    """
    sigma_dvbe, sigma_vbe, sigma_w2 = cycle_noise(parameters, vbe, dvbe, temperature_c)
    mu = mu_of(vbe, dvbe, parameters.alpha)
    sigma_e = math.sqrt((1 - mu) * sigma_dvbe ** 2 + mu * sigma_vbe ** 2)
    reference = vbe + parameters.alpha * dvbe
    sigma_mu = math.hypot(noise_gain(cycles) * sigma_e, w2_noise_gain(cycles) * sigma_w2) / reference
    return 1e3 * reading.A * sigma_mu


def noise_parts_mk(parameters, vbe, dvbe, temperature_c, cycles=CYCLES):
    """The same estimate split by source, each in mK alone; they add in quadrature."""
    terms = noise_terms(parameters, temperature_c)
    mu = mu_of(vbe, dvbe, parameters.alpha)
    scale = 1e3 * reading.A / (vbe + parameters.alpha * dvbe)
    at_e = {"ktc1": terms["ktc1"], "front_end": terms["front_end_dvbe"] + mu * terms["front_end_vbe"],
            "ota1": terms["ota1"]}
    parts = {name: scale * noise_gain(cycles) * math.sqrt(value) for name, value in at_e.items()}
    parts |= {name: scale * w2_noise_gain(cycles) * math.sqrt(terms[name]) for name in ("ktc2", "ota2")}
    return parts


def noise_mk_monte_carlo(parameters, vbe, dvbe, temperature_c, cycles=CYCLES, conversions=300, seed=1):
    """The same noise from the loop itself, with Gaussian noise of the same rms in e and w2."""
    sigmas = cycle_noise(parameters, vbe, dvbe, temperature_c)
    rng = np.random.default_rng(seed)
    noise = tuple(sigma * rng.standard_normal((conversions, cycles)) for sigma in sigmas)
    mu = decoded(bitstream(parameters, vbe, dvbe, cycles, noise))
    return 1e3 * reading.A * float(np.std(mu, ddof=1))


def summary(parameters, cycles=CYCLES):
    """Figures of one sample, and its error curve before and after the trim at 37 C.

    temp_error_c is the largest |error| after trim over the sweep, and noise_mk the largest
    noise estimate over it.
    """
    p = parameters
    temperatures = p.temperatures_c
    vbe_trim, dvbe_trim = sweep_at(p, TRIM_C)

    # the sweep and the trim point as one batch of conversions
    mu = conversion(p, np.append(p.vbe_v, vbe_trim), np.append(p.dvbe_v, dvbe_trim), cycles)
    mu_sweep, mu_trim = mu[:-1], float(mu[-1])
    constant = trim_constant(mu_trim)

    before = reading.temperature(mu_sweep) - temperatures
    after = reading.temperature(trimmed(mu_sweep, constant)) - temperatures
    noise = [noise_mk(p, vbe, dvbe, t, cycles) for t, vbe, dvbe in zip(temperatures, p.vbe_v, p.dvbe_v)]

    labels = temperatures.tolist()
    after_at, after_worst = worst(dict(zip(labels, after.tolist())))
    before_at, before_worst = worst(dict(zip(labels, before.tolist())))
    noise_at, noise_worst = worst(dict(zip(labels, noise)))
    at = labels.index(noise_at)
    parts = noise_parts_mk(p, p.vbe_v[at], p.dvbe_v[at], noise_at, cycles)
    figures = {
        "temp_error_c": abs(after_worst),
        "worst_after_trim_at_c": after_at,
        "temp_error_before_trim_c": abs(before_worst),
        "worst_before_trim_at_c": before_at,
        "noise_mk": noise_worst,  # an estimate, because ngspice has no periodic noise analysis
        "noise_worst_at_c": noise_at,
        **{f"noise_{name}_mk": value for name, value in parts.items()},
        "mu_at_trim": mu_trim,
        "trim_constant": constant,
    }
    curve = {"temperature_c": labels, "error_before_trim_c": before.tolist(), "error_after_trim_c": after.tolist()}
    return figures, curve
