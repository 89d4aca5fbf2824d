import numpy as np
import pytest

from tobel import decode

VBE, DVBE, ALPHA = 0.65, 0.0463, 10


def test_known_mean_at_128_and_800_cycles():
    mu = decode.mu_of(VBE, DVBE, ALPHA)
    assert mu == pytest.approx(0.4160, abs=1e-4)
    assert abs(decode.decode(decode.modulate(VBE, DVBE, ALPHA, 128)) - mu) < 2.2e-4
    assert abs(decode.decode(decode.modulate(VBE, DVBE, ALPHA, 800)) - mu) < 6e-6


def test_weights_by_hand():
    # N = 4: weights 17/12, 14/12, 11/12, 8/12, sum 50/12
    assert decode.decode([1, 0, 0, 0]) == pytest.approx(17 / 50, abs=1e-12)
    assert decode.decode([0, 0, 0, 1]) == pytest.approx(8 / 50, abs=1e-12)
    assert decode.decode([1, 1, 1, 1]) == pytest.approx(1.0, abs=1e-12)


def test_swapped_phase_reads_the_complement():
    bits = decode.modulate(VBE, DVBE, ALPHA, 128)
    mu = decode.mu_of(VBE, DVBE, ALPHA)
    assert abs(decode.decode(1 - bits) - (1 - mu)) < 2.2e-4
    assert abs(decode.decode(1 - bits) - mu) > 0.1


def test_reversed_stream_is_not_the_same_reading():
    bits = decode.modulate(VBE, DVBE, ALPHA, 128)
    assert abs(decode.decode(bits[::-1]) - decode.decode(bits)) > 5e-4


def test_integrator_two_offset_shifts_the_reading_by_n_vos_over_vref_sum_of_weights():
    # 800 cycles, where quantisation leaves under 6e-6: the shift is 800 * 3 mV / (VREF * 80433)
    plain = decode.decode(decode.modulate(VBE, DVBE, ALPHA, 800))
    shifted = decode.decode(decode.modulate(VBE, DVBE, ALPHA, 800, offset2=3e-3))
    expected = 800 * 3e-3 / ((VBE + ALPHA * DVBE) * decode.weights(800).sum())
    assert decode.weights(800).sum() == pytest.approx(80433.33, abs=0.01)
    assert shifted - plain == pytest.approx(expected, abs=1.2e-5)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1]]])
def test_bad_bitstreams_fail(bits):
    with pytest.raises(ValueError):
        decode.decode(bits)
