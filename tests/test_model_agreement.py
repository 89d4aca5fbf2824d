from dataclasses import replace

import pytest

from tobel import conversion_post, decode, model
from test_conversion_post import DVBE, VBE, VDDD, synthetic

CYCLES = conversion_post.CYCLES


def loop(**changes):
    """The model's loop with finite OTA gains and the changes given, at the synthetic run's VBE and dVBE."""
    parameters = replace(model.Parameters.ideal(VBE, DVBE), ota1_gain=4.9e3, ota2_gain=3.8e4)
    return replace(parameters, **changes)


def delta(truth, belief):
    """model_delta of a run whose bits come from the loop truth, against the model belief."""
    bits = model.bitstream(truth, VBE, DVBE, CYCLES)
    mu_model = model.conversion(belief, VBE, DVBE, CYCLES)
    return conversion_post.model_figures(synthetic(bits), VDDD, mu_model)["model_delta"]


@pytest.mark.parametrize("truth, wrong", [
    ({"alpha": 10.5}, {"alpha": 10.0}),
    ({"alpha": 10.0}, {"alpha": 10.5}),
    ({"int2_offset_v": 5e-3}, {"int2_offset_v": 0.0}),
    ({"int2_offset_v": 5e-3}, {"int2_offset_v": 14e-3}),
    ({"int2_offset_v": -5e-3}, {"int2_offset_v": 5e-3}),
])
def test_delta_is_zero_for_the_right_model_and_large_for_a_wrong_one(truth, wrong):
    assert delta(loop(**truth), loop(**truth)) == 0
    assert delta(loop(**truth), loop(**wrong)) > 1e-3


def test_the_offset_term_moves_mu_as_the_charge_count_says():
    # 0.27 Vos at 128 cycles: 5 mV is worth 1.35e-3
    shift = (model.conversion(loop(int2_offset_v=5e-3), VBE, DVBE, CYCLES)
             - model.conversion(loop(), VBE, DVBE, CYCLES))
    assert shift == pytest.approx(-1.35e-3, rel=0.25)


def test_delta_of_a_run_with_too_few_cycles_fails():
    bits = model.bitstream(loop(), VBE, DVBE, 16)
    with pytest.raises(ValueError):
        conversion_post.model_figures(synthetic(bits), VDDD, 0.4)


def test_a_decoded_ratio_is_the_decoder_of_the_bits():
    bits = model.bitstream(loop(alpha=10.5), VBE, DVBE, CYCLES)
    found = conversion_post.model_figures(synthetic(bits), VDDD, 0.0)
    assert found["model_delta"] == pytest.approx(decode.decode(bits), abs=1e-12)
