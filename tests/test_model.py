import math
from dataclasses import replace

import numpy as np
import pytest

from tobel import decode, model, reading

K_OVER_Q = 8.617333e-5
VBE, DVBE = 0.65, 0.0463


def ideal_sweep():
    """dVBE PTAT as this circuit's (47.3 mV at 27 C), VBE falling 1.61 mV/K with a small bow.

    At alpha = 10 these follow the reading's line within a few hundredths of a kelvin.
    """
    celsius = np.arange(0.0, 61.0, 5.0)
    dvbe = 1.02 * K_OVER_Q * np.log(6) * (celsius + 273.15)
    vbe = 0.6515 - 1.61e-3 * celsius - 0.1e-6 * celsius * (celsius - 60)
    return celsius, vbe, dvbe


def blocks(**changes):
    celsius, vbe, dvbe = ideal_sweep()
    figures = dict(temperatures_c=list(celsius), vbe_v=list(vbe), dvbe_v=list(dvbe), alpha=10.0, cap_unit_f=387e-15,
                   ota1_gain=4.8e3, ota2_gain=3.8e4, int2_offset_v=0.0, comparator_offset_v=0.0,
                   opamp_offset_v=0.0, vn_dvbe_v=40e-6, vn_vbe_v=30e-6, cap_int2_unit_f=97e-15,
                   vn_ota1_phi1_v=0.0, vn_ota1_phi2_v=0.0, vn_ota2_phi1_v=0.0, vn_ota2_phi2_v=0.0)
    figures.update(changes)
    return figures


@pytest.mark.parametrize("vbe, dvbe", [(VBE, DVBE), (0.70, 0.0300), (0.56, 0.0530)])
def test_ideal_loop_is_the_decoder_loop_within_quantisation(vbe, dvbe):
    parameters = model.Parameters.ideal(vbe, dvbe)
    mu = decode.mu_of(vbe, dvbe, reading.ALPHA)
    for cycles, quantisation in ((128, 2.2e-4), (800, 5.7e-6)):
        decoded = model.conversion(parameters, vbe, dvbe, cycles)
        assert abs(decoded - mu) < quantisation
        assert decoded == decode.decode(decode.modulate(vbe, dvbe, reading.ALPHA, cycles))


def test_finite_gain_step_and_leak():
    # A = 1000, sampling caps 1.5 times the integrating ones
    assert model.integrate(0.0, 1.0, 1000.0, 1.5) == pytest.approx(1000 / 1002.5, rel=1e-12)
    assert model.integrate(1.0, 0.0, 1000.0, 1.5) == pytest.approx(1 - 1.5 / 1002.5, rel=1e-12)
    assert model.integrate(0.2, 0.3, math.inf, 1.5) == pytest.approx(0.5, rel=1e-12)


def test_integrator_two_offset_lowers_mu():
    # Every cycle the summing nodes take 3 + 12 caps of 6 from VCM, so the offset adds
    # -2.5 Vos to w2, which the decoder reads as -2.5 N Vos / (k2 VREF sum w) in mu.
    parameters = model.Parameters.ideal(VBE, DVBE)
    offset = replace(parameters, int2_offset_v=3e-3)
    for cycles, tolerance in ((128, 0.2), (800, 0.02)):
        shift = model.conversion(offset, VBE, DVBE, cycles) - model.conversion(parameters, VBE, DVBE, cycles)
        expected = -2.5 * cycles * 3e-3 / (decode.K2 * (VBE + reading.ALPHA * DVBE) * decode.weights(cycles).sum())
        assert shift == pytest.approx(expected, rel=tolerance)
    assert expected == pytest.approx(-1.34e-4, rel=0.01)


def test_wrong_alpha_leaves_kelvins_after_trim():
    parameters = model.Parameters.from_blocks(blocks())
    assert model.summary(parameters)[0]["temp_error_c"] < 0.1

    high, high_curve = model.summary(replace(parameters, alpha=12.0))
    low, low_curve = model.summary(replace(parameters, alpha=10 / 1.2))
    assert high["temp_error_c"] > 3 and low["temp_error_c"] > 3
    assert high_curve["error_after_trim_c"][0] > 3 and high_curve["error_after_trim_c"][-1] < -2
    assert low_curve["error_after_trim_c"][0] < -3 and low_curve["error_after_trim_c"][-1] > 2


def test_largest_error_is_picked_at_either_end():
    parameters = model.Parameters.from_blocks(blocks())
    # low alpha: largest at 0 C; a VBE that bends above 37 C: largest at 60 C
    low_alpha = replace(parameters, alpha=10 / 1.2)
    bent = replace(parameters, vbe_v=parameters.vbe_v + 20e-6 * np.maximum(parameters.temperatures_c - 37, 0) ** 2)
    for (figures, curve), end in ((model.summary(low_alpha), 0), (model.summary(bent), -1)):
        after = np.abs(curve["error_after_trim_c"])
        assert figures["temp_error_c"] == max(after) == after[end]
        assert figures["worst_after_trim_at_c"] == curve["temperature_c"][end]
        assert figures["temp_error_before_trim_c"] == max(np.abs(curve["error_before_trim_c"]))


def test_trim_zeroes_the_error_at_37_and_takes_out_a_ptat_vbe_spread():
    celsius, vbe, dvbe = ideal_sweep()
    celsius = np.insert(celsius, 8, 37.0)
    vbe = np.insert(vbe, 8, 0.6515 - 1.61e-3 * 37 - 0.1e-6 * 37 * (37 - 60))
    dvbe = np.insert(dvbe, 8, 1.02 * K_OVER_Q * np.log(6) * (37 + 273.15))
    plain = model.Parameters.from_blocks(blocks(temperatures_c=celsius, vbe_v=vbe, dvbe_v=dvbe))
    spread = replace(plain, vbe_v=vbe + 2.6e-3 * (celsius + 273.15) / 300.15)

    plain_figures = model.summary(plain)[0]
    spread_figures, curve = model.summary(spread)
    assert curve["temperature_c"][8] == 37.0
    assert abs(curve["error_before_trim_c"][8]) > 0.5
    assert abs(curve["error_after_trim_c"][8]) < 1e-9
    assert spread_figures["temp_error_before_trim_c"] > 0.5
    assert spread_figures["temp_error_c"] == pytest.approx(plain_figures["temp_error_c"], abs=0.01)


def test_kt_over_c_and_front_end_noise_per_cycle():
    parameters = replace(model.Parameters.from_blocks(blocks(vn_dvbe_v=0.0, vn_vbe_v=0.0)), cap_int2_unit_f=math.inf)
    # 24 kT/C of 387 fF at 27 C
    assert model.cycle_noise(parameters, VBE, DVBE, 27.0) == pytest.approx((0.5069e-3, 0.5069e-3, 0), rel=1e-3)

    front_end = replace(parameters, cap_unit_f=math.inf, vn_dvbe_v=0.7e-3 * math.sqrt(2) / 10, vn_vbe_v=0.3e-3)
    dvbe_cycle, vbe_cycle, _ = model.cycle_noise(front_end, VBE, DVBE, 27.0)
    assert dvbe_cycle == pytest.approx(0.7e-3, rel=1e-9)
    assert vbe_cycle == pytest.approx(math.hypot(0.7e-3, 0.3e-3), rel=1e-9)


def quiet(**noise):
    """Parameters with no kT/C and no front-end noise, and the OTA noise given."""
    parameters = model.Parameters.from_blocks(blocks(vn_dvbe_v=0.0, vn_vbe_v=0.0, **noise))
    return replace(parameters, cap_unit_f=math.inf, cap_int2_unit_f=math.inf)


def test_ota1_noise_of_both_phases_reaches_e_six_times():
    one_phase = quiet(vn_ota1_phi1_v=100e-6)
    assert model.cycle_noise(one_phase, VBE, DVBE, 27.0) == pytest.approx((0.6e-3, 0.6e-3, 0), rel=1e-9)
    both = replace(one_phase, vn_ota1_phi2_v=75e-6)
    assert model.cycle_noise(both, VBE, DVBE, 27.0)[0] == pytest.approx(0.75e-3, rel=1e-9)


def test_integrator_two_noise_at_w2():
    # 60 kT/C of 97 fF at 27 C over 6 squared units: 0.2668 mV
    ktc = replace(quiet(), cap_int2_unit_f=97e-15)
    assert model.cycle_noise(ktc, VBE, DVBE, 27.0) == pytest.approx((0, 0, 0.2668e-3), rel=1e-3)
    # 3/6 of phi1's 0.2 mV and 12/6 of phi2's 0.1 mV
    ota2 = replace(ktc, cap_int2_unit_f=math.inf, vn_ota2_phi1_v=0.2e-3, vn_ota2_phi2_v=0.1e-3)
    assert model.cycle_noise(ota2, VBE, DVBE, 27.0)[2] == pytest.approx(math.hypot(0.1e-3, 0.2e-3), rel=1e-9)
    swapped = replace(ota2, vn_ota2_phi1_v=0.1e-3, vn_ota2_phi2_v=0.2e-3)
    assert model.cycle_noise(swapped, VBE, DVBE, 27.0)[2] == pytest.approx(math.hypot(0.05e-3, 0.4e-3), rel=1e-9)


def test_w2_noise_estimate_agrees_with_monte_carlo():
    # 20 mV a cycle at w2 alone, well above the quantisation: sqrt(800) / (k2 sum w) of it reaches mu
    parameters = quiet(vn_ota2_phi2_v=10e-3)
    estimate = model.noise_mk(parameters, VBE, DVBE, 27.0)
    assert estimate == pytest.approx(1e3 * reading.A * 20e-3 * model.w2_noise_gain(800) / (VBE + 10 * DVBE), rel=1e-9)
    assert model.noise_mk_monte_carlo(parameters, VBE, DVBE, 27.0, seed=3) == pytest.approx(estimate, rel=0.15)


def test_noise_parts_add_to_the_estimate():
    parameters = model.Parameters.from_blocks(blocks(vn_ota1_phi1_v=100e-6, vn_ota1_phi2_v=88e-6,
                                                     vn_ota2_phi1_v=120e-6, vn_ota2_phi2_v=87e-6))
    parts = model.noise_parts_mk(parameters, VBE, DVBE, 27.0)
    assert set(parts) == {"ktc1", "front_end", "ota1", "ktc2", "ota2"}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    assert total == pytest.approx(model.noise_mk(parameters, VBE, DVBE, 27.0), rel=1e-9)
    assert parts["ota1"] > parts["ktc1"] > parts["ktc2"]


def test_noise_estimate_at_800_cycles():
    assert model.noise_gain(800) == pytest.approx(0.0406, abs=2e-4)
    # 0.7 mV a cycle from the front end alone (kT/C of 1 F), VREF = 1.113 V, A = 679.55 K
    parameters = model.Parameters.from_blocks(
        blocks(cap_unit_f=1.0, vn_dvbe_v=0.7e-3 * math.sqrt(2) / 10, vn_vbe_v=0.0))
    assert model.noise_mk(parameters, VBE, DVBE, 27.0) == pytest.approx(17.4, rel=0.01)

    # the same only in VBE cycles, a fraction mu = 0.416 of them
    vbe_only = replace(parameters, vn_dvbe_v=0.0, vn_vbe_v=0.7e-3)
    assert model.noise_mk(vbe_only, VBE, DVBE, 27.0) == pytest.approx(17.4 * math.sqrt(0.416), rel=0.01)


def test_noise_estimate_agrees_with_monte_carlo():
    parameters = model.Parameters.from_blocks(blocks())
    estimate = model.noise_mk(parameters, VBE, DVBE, 27.0)
    assert model.noise_mk_monte_carlo(parameters, VBE, DVBE, 27.0, seed=7) == pytest.approx(estimate, rel=0.15)
    assert 10 < estimate < 20


@pytest.mark.parametrize("changes, words", [
    ({"alpha": math.nan}, "alpha"),
    ({"ota1_gain": math.inf}, "ota1_gain"),
    ({"dvbe_v": [0.045] * 12}, "length"),
    ({"temperatures_c": [0, 20, 40], "vbe_v": [0.65, 0.62, 0.59], "dvbe_v": [0.043, 0.046, 0.049]}, "at least 4"),
    ({"vbe_v": [math.nan] + [0.6] * 12}, "vbe_v"),
    ({"dvbe_v": list(-ideal_sweep()[2])}, "dvbe_v"),
    ({"comparator_offset_v": "10 mV"}, "comparator_offset_v"),
    ({"int2_offset": 1e-3}, "int2_offset"),
])
def test_bad_block_figures_fail(changes, words):
    with pytest.raises(ValueError, match=words):
        model.Parameters.from_blocks(blocks(**changes))


def test_missing_block_figure_is_named():
    figures = blocks()
    del figures["vn_vbe_v"]
    with pytest.raises(ValueError, match="lack vn_vbe_v"):
        model.Parameters.from_blocks(figures)


def test_trim_outside_the_sweep_fails():
    parameters = model.Parameters.from_blocks(blocks())
    with pytest.raises(ValueError, match="outside"):
        model.sweep_at(parameters, 70.0)
    with pytest.raises(ValueError, match="at least 4"):
        model.summary(model.Parameters.ideal(VBE, DVBE))
