import pytest

from tobel import datasheet_plots as plots


def make_model_run(root, name, rows, header="temperature_c,error_before_trim_c,error_after_trim_c"):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "model_curve.csv").write_text(header + "\n" + "\n".join(rows) + "\n")
    return folder


def make_dem_run(root, name, residue, fixed):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"dvbe_error_uv = {residue}\nfixed_error_uv = {fixed}\n")
    return folder


def test_run_names_are_read(tmp_path):
    make_dem_run(tmp_path, "ss_cold_temp_60_sample_12", 0.2, -100)
    make_dem_run(tmp_path, "tt_temp_0_sample_3", 0.1, 50)
    (tmp_path / "notes").mkdir()
    found = [(corner, temp, sample) for corner, temp, sample, _ in plots.runs(tmp_path)]
    assert found == [("ss_cold", 60, 12), ("tt", 0, 3)]


def test_missing_or_empty_run_folder_fails(tmp_path):
    with pytest.raises(plots.RunFolderError):
        plots.runs(tmp_path / "absent")
    with pytest.raises(plots.RunFolderError):
        plots.runs(tmp_path)


def test_curve_read(tmp_path):
    folder = make_model_run(tmp_path, "tt_sample_1", ["0,1.5,-0.25", "60,-2,0.125"])
    curve = plots.read_curve(folder / "model_curve.csv")
    assert curve["temperature_c"] == [0, 60]
    assert curve["error_after_trim_c"] == [-0.25, 0.125]


@pytest.mark.parametrize("rows, header", [
    (["0,1.5,-0.25", "60,-2"], "temperature_c,error_before_trim_c,error_after_trim_c"),
    (["0,1.5,-0.25", "60,-2,x"], "temperature_c,error_before_trim_c,error_after_trim_c"),
    (["0,1.5,-0.25", "60,-2,0.1"], "temperature_c,error_after_trim_c,error_before_trim_c"),
    ([], "temperature_c,error_before_trim_c,error_after_trim_c"),
])
def test_garbled_curve_fails(tmp_path, rows, header):
    folder = make_model_run(tmp_path, "tt_sample_1", rows, header)
    with pytest.raises(plots.RunFolderError):
        plots.read_curve(folder / "model_curve.csv")


def test_dem_points_are_magnitudes_by_corner(tmp_path):
    make_dem_run(tmp_path, "tt_temp_0_sample_1", -0.3, -120.5)
    make_dem_run(tmp_path, "ff_hot_temp_60_sample_2", 0.4, 80)
    points = plots.dem_points(plots.runs(tmp_path))
    assert points["tt"] == ([120.5], [0.3])
    assert points["ff_hot"] == ([80.0], [0.4])
    assert points["ss_cold"] == ([], [])


def test_dem_run_without_figures_fails(tmp_path):
    folder = tmp_path / "tt_temp_0_sample_1"
    folder.mkdir()
    (folder / "post.log").write_text("dvbe_error_uv = 0.3\n")
    with pytest.raises(plots.RunFolderError):
        plots.dem_points(plots.runs(tmp_path))


def test_plots_are_written(tmp_path):
    models, dems = tmp_path / "model", tmp_path / "dem"
    for corner in plots.CORNERS:
        make_model_run(models, f"{corner}_sample_1", ["0,1,0.1", "37,0.5,0", "60,-1,-0.1"])
        make_dem_run(dems, f"{corner}_temp_0_sample_1", 0.2, 100)
    assert plots.main(["plots", str(models), str(dems), str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "temperature_error.png").stat().st_size > 1000
    assert (tmp_path / "out" / "dem_residue.png").stat().st_size > 1000


def test_missing_corner_fails(tmp_path, capsys):
    models, dems = tmp_path / "model", tmp_path / "dem"
    make_model_run(models, "tt_sample_1", ["0,1,0.1", "60,-1,-0.1"])
    make_dem_run(dems, "tt_temp_0_sample_1", 0.2, 100)
    assert plots.main(["plots", str(models), str(dems), str(tmp_path / "out")]) == 1
    assert "no model run at ss_cold" in capsys.readouterr().err
