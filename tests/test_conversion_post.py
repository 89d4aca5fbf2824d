import numpy as np
import pytest

from tobel import conversion_post, decode, waveform
from tobel.spiceout import SpiceOutputError

PERIOD, STEP, VDD, VDDD = 125e-6, 100e-9, 3.3, 1.2
VBE, DVBE = 0.700, 0.046
COUNTED, RESET = 16, 2


def synthetic(bits):
    """Waveforms of an ideal run: RESET cleared cycles, then the counted cycles, then one more."""
    cycles = RESET + len(bits) + 1
    time = np.arange(0, (cycles + 0.2) * PERIOD, STEP)
    start = 0.1 * PERIOD
    rise = [start + k * PERIOD for k in range(cycles + 1)]
    fall = [edge + PERIOD / 2 for edge in rise]
    columns = {name: np.zeros_like(time) for name in conversion_post.COLUMNS if name != "time"}

    def high(name, begin, end, level=VDD):
        columns[name][(time >= begin) & (time < end)] = level

    def bit_of(cycle):
        return bits[cycle - RESET] if RESET <= cycle < RESET + len(bits) else 1

    for k in range(cycles):
        r, f, r_next = rise[k], fall[k], rise[k + 1]
        bit = bit_of(k)
        high("clk", r, f, VDDD)
        high("p1e", r + 2.0e-6, f + 0.2e-6)
        high("p1", r + 2.0e-6, f + 0.4e-6)
        high("p2e", f + 2.0e-6, r_next + 0.2e-6)
        high("p2", f + 2.0e-6, r_next + 0.4e-6)
        high("strobe", r + 0.8e-6, r + 1.6e-6)
        if k < RESET:
            high("irst", r + 1.2e-6, r_next + 1.2e-6)
        high("bsq", f + 0.8e-6, r_next + 62.5e-6 + 0.8e-6) if bit else None
        if not bit:
            high("swap", f + 1.2e-6, r_next + 1.2e-6)
        pointer = k % 7
        high(f"s{pointer}", r + 1.1e-6, f + 1.2e-6 if not bit else r_next + 1.1e-6)
        if not bit:
            for other in range(7):
                if other != pointer:
                    high(f"s{other}", f + 1.2e-6, r_next + 1.2e-6)
        high("bs_out", f, f + PERIOD, VDDD) if bit else None
        if k == RESET:
            high("frame", f, f + PERIOD, VDDD)
        # the front end follows the swap, which moves inside the gaps
        phase1 = (time >= r + 1.2e-6) & (time < f + 1.2e-6)
        phase2 = (time >= f + 1.2e-6) & (time < r_next + 1.2e-6)
        columns["el"][:] = 1e-3
        columns["vl"][phase1] = 1e-3 + VBE
        columns["vr"][phase1] = 1e-3 + VBE + 0.047
        columns["vl"][phase2] = 1e-3 + VBE + (0 if bit else 0.046)
        columns["vr"][phase2] = columns["vl"][phase2] + (0.047 if bit else -0.045)
    columns["idd"][:] = -50e-6
    # the level shifters' core nodes, the complements of their outputs
    for k in range(7):
        columns[f"sb{k}"] = VDD - columns[f"s{k}"]
    columns["irstb"] = VDD - columns["irst"]
    return {"time": time} | columns


@pytest.fixture
def bits():
    return decode.modulate(VBE, DVBE, 10, COUNTED)


def test_known_run(bits):
    found = conversion_post.figures(synthetic(bits), VDD, VDDD, cycles=COUNTED)
    assert found["mu_reference"] == pytest.approx(0.46 / 1.16, abs=1e-9)
    assert found["vbe_v"] == pytest.approx(VBE, abs=1e-9)
    assert found["dvbe_mv"] == pytest.approx(46.0, abs=1e-6)
    assert found["mu_decoded"] == pytest.approx(decode.decode(bits), abs=1e-12)
    assert found["ones"] == bits.sum()
    assert found["supply_current_ua"] == pytest.approx(50.0, rel=1e-3)
    assert found["min_gap_ns"] == pytest.approx(400.0, abs=1.0)
    assert found["mu_ideal"] == pytest.approx(decode.decode(bits), abs=1e-12)
    assert found["ideal_delta"] == pytest.approx(0.0, abs=1e-12)


def test_ideal_delta_sees_a_lost_bit(bits):
    flipped = bits.copy()
    flipped[3] = 1 - flipped[3]
    weight = decode.weights(COUNTED)[3] / decode.weights(COUNTED).sum()
    found = conversion_post.figures(synthetic(flipped), VDD, VDDD, cycles=COUNTED)
    assert found["ideal_delta"] == pytest.approx(weight, rel=1e-9)


def test_model_delta_sees_a_lost_bit(bits):
    flipped = bits.copy()
    flipped[3] = 1 - flipped[3]
    weight = decode.weights(COUNTED)[3] / decode.weights(COUNTED).sum()
    found = conversion_post.model_figures(synthetic(flipped), VDDD, decode.decode(bits), cycles=COUNTED)
    assert found["model_delta"] == pytest.approx(weight, rel=1e-9)
    assert found["mu_model"] == decode.decode(bits)


def test_kicks_at_the_phase_ends_are_not_dc(bits):
    data = synthetic(bits)
    for name in ("p1e", "p2e"):
        ends = waveform.crossings(data["time"], data[name], VDD / 2, -1)
        for end in ends:
            kicked = (data["time"] > end - 0.15e-6) & (data["time"] < end + 0.15e-6)
            data["vl"][kicked] -= 3e-3
            data["vr"][kicked] -= 2e-3
    found = conversion_post.figures(data, VDD, VDDD, cycles=COUNTED)
    assert found["vbe_v"] == pytest.approx(VBE, abs=1e-9)
    assert found["dvbe_mv"] == pytest.approx(46.0, abs=1e-6)


def test_swapped_phases_fail(bits):
    data = synthetic(bits)
    data["p1e"], data["p2e"] = data["p2e"], data["p1e"]
    data["p1"], data["p2"] = data["p2"], data["p1"]
    with pytest.raises(waveform.WaveformError):
        conversion_post.figures(data, VDD, VDDD, cycles=COUNTED)


def test_control_edge_inside_a_phase_gives_a_negative_gap(bits):
    data = synthetic(bits)
    late = (data["time"] >= 300e-6) & (data["time"] < 302e-6)
    data["sb3"] = np.where(late, VDD - data["sb3"], data["sb3"])
    assert conversion_post.figures(data, VDD, VDDD, cycles=COUNTED)["min_gap_ns"] < -1000


def test_no_frame_fails(bits):
    data = synthetic(bits)
    data["frame"][:] = 0
    with pytest.raises(waveform.WaveformError):
        conversion_post.figures(data, VDD, VDDD, cycles=COUNTED)


def test_excursion_from_vcm(bits):
    data = synthetic(bits)
    data["vcm"][:] = 1.2
    for name in conversion_post.OUTPUTS:
        data[name][:] = 1.2
    data["w1p"][(data["time"] > 400e-6) & (data["time"] < 401e-6)] = 1.2 + 0.35
    data["w2n"][(data["time"] > 800e-6) & (data["time"] < 801e-6)] = 1.2 - 0.5
    found = conversion_post.figures(data, VDD, VDDD, cycles=COUNTED)
    assert found["ota_excursion_v"] == pytest.approx(0.5)


def test_excursion_before_the_conversion_is_left_out(bits):
    data = synthetic(bits)
    data["w1p"][data["time"] < 50e-6] = 3.0
    assert conversion_post.figures(data, VDD, VDDD, cycles=COUNTED)["ota_excursion_v"] == 0


USAGE = "Transient analysis time = 10.0\nTransient iterations = 3000\nTransient timepoints = 1000\n"


def test_cost_counts_points_of_the_counted_cycles(bits):
    data = synthetic(bits)
    _, starts, ends = conversion_post.bits_and_windows(data, VDDD, COUNTED)
    found = conversion_post.cost(data, starts, ends, conversion_post.usage(USAGE))
    assert found["points_per_cycle"] == pytest.approx(PERIOD / STEP, abs=1)
    assert found["iterations_per_cycle"] == pytest.approx(3 * PERIOD / STEP, abs=3)
    simulated = (data["time"][-1] - data["time"][0]) / PERIOD
    assert found["cpu_s_per_cycle"] == pytest.approx(10.0 / simulated, rel=1e-3)


def test_counted_cycles(bits):
    assert conversion_post.counted_cycles(synthetic(bits), VDDD) == COUNTED


@pytest.mark.parametrize("log", [
    "",
    USAGE + "Transient analysis time = 13.0\n",
    USAGE.replace("= 10.0", "= abc"),
    USAGE.replace("= 10.0", "= 0"),
    USAGE.replace("Transient iterations = 3000\n", ""),
    USAGE.replace("= 1000", "= -1000"),
])
def test_bad_usage_fails(log):
    with pytest.raises(SpiceOutputError):
        conversion_post.usage(log)


def test_usage_read():
    found = conversion_post.usage("No. of Data Rows : 5\n" + USAGE.replace("10.0", "534.814") + "\n")
    assert found == {"seconds": 534.814, "iterations": 3000, "points": 1000}


def test_bursts_counted_in_order():
    edges = np.array([10e-6, 135e-6])
    runs = []
    for edge in edges:
        # 5 points from the edge, 9 points 200 ns later, 3 points 400 ns later, then slow steps
        runs += [edge + 1e-9 * k for k in range(5)]
        runs += [edge + 200e-9 + 1e-9 * k for k in range(9)]
        runs += [edge + 400e-9 + 1e-9 * k for k in range(3)]
        runs += [edge + 2e-6, edge + 7e-6]
    found = conversion_post.bursts(np.array(runs), edges, PERIOD)
    assert list(found) == [5, 9, 3]


def test_bursts_without_an_edge_fail():
    with pytest.raises(waveform.WaveformError):
        conversion_post.bursts(np.arange(0, 1e-4, 1e-8), np.array([]), PERIOD)


def test_missing_log_fails(tmp_path, monkeypatch, capsys, bits):
    data = synthetic(bits)
    names = conversion_post.COLUMNS
    rows = ["  ".join(names)] + ["  ".join(f"{data[name][k]:.9e}" for name in names) for k in range(data["time"].size)]
    (tmp_path / "conversion.dat").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert conversion_post.main() == 1
    assert "run.log" in capsys.readouterr().err


def test_garbled_output_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "conversion.dat").write_text(" ".join(conversion_post.COLUMNS) + "\n0 1 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    assert conversion_post.main() == 1
    assert "error" in capsys.readouterr().err
