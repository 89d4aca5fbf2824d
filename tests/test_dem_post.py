import numpy as np
import pytest

from tobel import dem_post
from tobel.dem_post import DemPointsError, dem_errors, read_points
from tobel.spiceout import SpiceOutputError

SLOPE = 1.018 * 1.380649e-23 * 300.15 / 1.602176634e-19
UNIT = 1e-6
MISMATCH = np.array([0.010, -0.005, 0.008, -0.012, 0.003, -0.002, 0.006])
OHMS = 3.6


def synthetic_points(mismatch=MISMATCH, ohms=0.0):
    """Ideal log-law points of QL for every pointer, unit sources off by the given fractions."""
    sources = UNIT * (1 + mismatch - mismatch.mean())
    total = sources.sum()
    rows = []
    for k, source in enumerate(sources):
        for units, ie in ((1, source), (6, total - source)):
            vbe = 0.65 + SLOPE * np.log(ie / UNIT) + ohms * ie
            rows.append((k, units, ie, total - ie, vbe))
    pointer, units, ie, ier, vbe = (np.array(column, dtype=float) for column in zip(*rows))
    return {"pointer": pointer, "units": units, "ie": ie, "ier": ier, "vbe": vbe}


def expected_errors(mismatch=MISMATCH):
    sources = UNIT * (1 + mismatch - mismatch.mean())
    step = SLOPE * np.log((sources.sum() - sources) / sources) - SLOPE * np.log(6)
    return step.mean(), step[0]


def write_wrdata(path, points):
    names = ["point", "pointer", "units", "ie", "ier", "vbe"]
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    for index in range(points["ie"].size):
        values = [index] + [points[name][index] for name in names[1:]]
        lines.append(" " + "  ".join(f"{value: .10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


# known answers
def test_dem_residue_and_fixed_error_match_the_log_law():
    dvbe_error, fixed_error = dem_errors(synthetic_points())
    residue, fixed = expected_errors()
    assert dvbe_error == pytest.approx(residue, abs=1e-9)
    assert fixed_error == pytest.approx(fixed, abs=1e-9)


def test_dem_residue_is_second_order_and_fixed_error_first_order():
    dvbe_error, fixed_error = dem_errors(synthetic_points())
    spread = np.var(MISMATCH - MISMATCH.mean())
    assert 0 < dvbe_error < 2e-6
    assert dvbe_error == pytest.approx(0.486 * spread * SLOPE, rel=0.1)
    # Source 0 is 1 % strong, so its six-to-one step reads about 7/6 % of the slope low.
    assert fixed_error == pytest.approx(-7 / 6 * (MISMATCH[0] - MISMATCH.mean()) * SLOPE, rel=0.05)


def test_matched_sources_give_no_error():
    dvbe_error, fixed_error = dem_errors(synthetic_points(mismatch=np.zeros(7)))
    assert dvbe_error == pytest.approx(0, abs=1e-10)
    assert fixed_error == pytest.approx(0, abs=1e-10)


def test_ohmic_term_is_absorbed_by_the_fit():
    plain = dem_errors(synthetic_points())
    ohmic = dem_errors(synthetic_points(ohms=OHMS))
    assert ohmic[0] == pytest.approx(plain[0], abs=0.1e-6)
    assert ohmic[1] == pytest.approx(plain[1], abs=0.1e-6)


def test_points_in_any_order_give_the_same_answer():
    points = synthetic_points()
    order = np.random.default_rng(7).permutation(points["ie"].size)
    shuffled = {name: column[order] for name, column in points.items()}
    assert dem_errors(shuffled) == pytest.approx(dem_errors(points), abs=1e-12)


# wrong points
def test_swapped_state_is_caught():
    points = synthetic_points()
    swap = points["pointer"] == 3
    points["units"][swap] = points["units"][swap][::-1]
    with pytest.raises(DemPointsError):
        dem_errors(points)


def test_wrong_current_sign_is_caught():
    points = synthetic_points()
    points["ie"] = -points["ie"]
    with pytest.raises(DemPointsError):
        dem_errors(points)


def test_swapped_vbe_is_caught():
    points = synthetic_points()
    first = np.flatnonzero(points["pointer"] == 2)
    points["vbe"][first] = points["vbe"][first[::-1]]
    with pytest.raises(DemPointsError):
        dem_errors(points)


def test_vbe_of_another_node_is_caught():
    points = synthetic_points()
    points["vbe"][5] += 1e-3
    with pytest.raises(DemPointsError):
        dem_errors(points)


def test_missing_pointer_is_caught():
    points = synthetic_points()
    points["pointer"][points["pointer"] == 6] = 5
    with pytest.raises(DemPointsError):
        dem_errors(points)


# files
def test_file_round_trip(tmp_path):
    path = tmp_path / "dem_points.txt"
    write_wrdata(path, synthetic_points())
    assert dem_errors(read_points(path)) == pytest.approx(expected_errors(), abs=1e-9)


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "dem_points.txt"
    write_wrdata(path, synthetic_points())
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(SpiceOutputError):
        read_points(path)


def test_missing_rows_fail(tmp_path):
    path = tmp_path / "dem_points.txt"
    write_wrdata(path, synthetic_points())
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:11]))
    with pytest.raises(DemPointsError):
        dem_errors(read_points(path))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "dem_points.txt"
    write_wrdata(path, synthetic_points())
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-06", "e-0#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceOutputError):
        read_points(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_points(tmp_path / "dem_points.txt")


# the post script
def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "dem_points.txt", synthetic_points())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dem_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    residue, fixed = expected_errors()
    assert float(printed["dvbe_error_uv"]) == pytest.approx(abs(residue) * 1e6, abs=1e-3)
    assert float(printed["fixed_error_uv"]) == pytest.approx(fixed * 1e6, abs=1e-3)


def test_main_fails_on_garbled_output(tmp_path, monkeypatch, capsys):
    (tmp_path / "dem_points.txt").write_text(" point pointer units ie ier vbe\n 0 0 1 garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dem_post.main() == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dem_post.main() == 1
