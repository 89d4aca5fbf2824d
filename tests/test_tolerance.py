import numpy as np
import pytest

from tobel import decode, tolerance, waveform
from test_conversion_post import COUNTED, DVBE, VBE, VDDD, synthetic


@pytest.fixture
def run():
    data = synthetic(decode.modulate(VBE, DVBE, 10, COUNTED))
    data["w1p"] = 1.2 + 0.1 * np.sin(data["time"] / 37e-6)
    data["w2p"] = 1.2 + 0.1 * np.cos(data["time"] / 53e-6)
    data["w1n"][:] = 1.2
    data["w2n"][:] = 1.2
    return data


def test_equal_runs(run):
    found = tolerance.compare(run, {name: values.copy() for name, values in run.items()}, VDDD)
    assert found == {"cycles_compared": COUNTED, "bits_differing": 0, "dw1_uv": 0.0, "dw2_uv": 0.0}


def test_offsets_and_a_flipped_bit_are_seen(run):
    loose = {name: values.copy() for name, values in run.items()}
    loose["w1p"] = loose["w1p"] + 5e-6
    loose["w2n"] = loose["w2n"] - 12e-6
    edges = waveform.crossings(loose["time"], loose["clk"], VDDD / 2, +1)
    flipped = (loose["time"] > edges[5] - 2e-6) & (loose["time"] < edges[5] + 2e-6)
    loose["bs_out"][flipped] = VDDD - loose["bs_out"][flipped]
    for first, second in ((run, loose), (loose, run)):
        found = tolerance.compare(first, second, VDDD)
        assert found["bits_differing"] == 1
        assert found["dw1_uv"] == pytest.approx(5.0, abs=1e-6)
        assert found["dw2_uv"] == pytest.approx(12.0, abs=1e-6)


def test_missing_folder_fails(tmp_path, capsys):
    assert tolerance.main([str(tmp_path / "tight"), str(tmp_path / "loose")]) == 1
    assert "error" in capsys.readouterr().err
