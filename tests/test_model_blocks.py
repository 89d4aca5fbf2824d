from pathlib import Path

import pytest

from tobel import model_blocks
from tobel.model_blocks import continued_header, measure, read_log, write_deck
from tobel.spiceout import SpiceOutputError

CASES = Path(__file__).parent / "cases"
TEMPERATURES = list(range(0, 61, 5))


def case(name):
    return (CASES / f"model_blocks_{name}.log").read_text()


# known answers: the complete log holds VBE = 0.6525 - 1.5 mV/K * T and dVBE = 42.978 uV + 166 uV/K * T
def test_complete_log_gives_the_printed_sweep_in_temperature_order():
    figures = read_log(case("complete"))
    assert figures["temperatures_c"] == [float(t) for t in TEMPERATURES]
    assert figures["vbe_v"] == pytest.approx([0.6525 - 1.5e-3 * t for t in TEMPERATURES], abs=1e-12)
    assert figures["dvbe_v"] == pytest.approx([0.042978 + 1.66e-4 * t for t in TEMPERATURES], abs=1e-12)
    assert figures["vbe_v"][0] > figures["vbe_v"][-1]
    assert figures["dvbe_v"][0] < figures["dvbe_v"][-1]


def test_complete_log_gives_every_scalar_with_its_sign():
    figures = read_log(case("complete"))
    assert set(figures) == {"temperatures_c", "vbe_v", "dvbe_v", *model_blocks.SCALARS}
    expected = {"opamp_offset_v": -2.32e-4, "alpha": 10.0094, "cap_unit_f": 3.8644e-13, "ota1_gain": 4896.7,
                "ota2_gain": 39387.2, "int2_offset_v": -4.58e-4, "comparator_offset_v": 2.2e-3,
                "vn_dvbe_v": 3.888e-5, "vn_vbe_v": 3.335e-5, "cap_int2_unit_f": 9.728e-14,
                "vn_ota1_phi1_v": 1.003e-4, "vn_ota1_phi2_v": 8.787e-5, "vn_ota2_phi1_v": 1.209e-4,
                "vn_ota2_phi2_v": 8.707e-5}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-9), name


# logs that must fail
@pytest.mark.parametrize("name", ["cut_short", "garbled", "measure_failed"])
def test_broken_logs_fail(name):
    with pytest.raises(SpiceOutputError):
        read_log(case(name))


@pytest.mark.parametrize("line", [
    "doAnalyses: Too many iterations without convergence",
    "Error: no such vector vl",
    "noise simulation(s) aborted",
    "Error: Transient op failed, timestep too small",
])
def test_an_ngspice_error_line_fails_a_complete_log(line):
    text = case("complete").replace("Using SPARSE 1.3 as Direct Linear Solver\n", f"{line}\n", 1)
    with pytest.raises(SpiceOutputError, match="error"):
        read_log(text)


def test_a_negative_dvbe_fails():
    text = case("complete").replace("dvbe_30 = 4.7958000000e-02", "dvbe_30 = -4.7958000000e-02")
    with pytest.raises(SpiceOutputError, match="positive"):
        read_log(text)


def test_an_empty_log_fails():
    with pytest.raises(SpiceOutputError):
        read_log("")


# deck and header
def test_header_loses_only_its_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt_mismatch\n.option seed=7 reltol=1e-4 method=gear\n.temp 0\n")
    assert continued_header(header) == ".lib models.lib mos_tt_mismatch\n.option reltol=1e-4 method=gear\n.temp 0\n"


def fake_root(tmp_path, deck):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "model_blocks.sp").write_text(deck)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* nothing\n")
    return tmp_path


def test_deck_gets_absolute_include_paths(tmp_path):
    root = fake_root(tmp_path, "title\n.include SIGNOFF_HEADER\n.include SIGNOFF_NETLIST\n"
                               ".include ../circuits/bias.spice\ncircbyline .include CONTINUED_HEADER\n"
                               "circbyline .include SIGNOFF_NETLIST\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    deck = write_deck(folder, root / "header.spice", root / "cells.spice", root).read_text().splitlines()
    assert deck[1] == f".include {root / 'header.spice'}"
    assert deck[3] == f".include {root / 'circuits' / 'bias.spice'}"
    assert deck[4] == f"circbyline .include {folder / 'header_continued.spice'}"
    assert deck[5] == f"circbyline .include {root / 'cells.spice'}"
    assert (folder / "header_continued.spice").is_file()


def test_deck_without_a_placeholder_fails(tmp_path):
    root = fake_root(tmp_path, "title\n.include SIGNOFF_HEADER\n.include ../circuits/bias.spice\n.end\n")
    with pytest.raises(SpiceOutputError, match="SIGNOFF_NETLIST"):
        write_deck(tmp_path, root / "header.spice", root / "cells.spice", root)


def test_missing_header_fails_before_ngspice_runs(tmp_path):
    root = Path(__file__).resolve().parents[1]
    with pytest.raises(SpiceOutputError, match="header"):
        measure(tmp_path, tmp_path / "none.spice", tmp_path / "none.spice", root)


def test_the_bench_deck_keeps_no_placeholder(tmp_path):
    root = Path(__file__).resolve().parents[1]
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text(".option seed=3 reltol=1e-4\n")
    text = write_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", root).read_text()
    for placeholder in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "CONTINUED_HEADER", "../circuits"):
        assert placeholder not in text
    assert text.count(f".include {tmp_path / 'cells.spice'}") == 4
