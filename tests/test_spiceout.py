import numpy as np
import pytest

from tobel import spiceout
from tobel.spiceout import SpiceOutputError, read_values, read_wrdata

GOOD = """ time            v(a)            b
 0.00000000e+00  0.00000000e+00  1.00000000e+00
 1.00000000e-09  1.00000000e-03  9.99000001e-07
"""


def write(tmp_path, text):
    path = tmp_path / "out.dat"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    columns = read_wrdata(write(tmp_path, GOOD), ["time", "b"])
    assert np.allclose(columns["v(a)"], [0, 1e-3])
    assert columns["b"][1] == pytest.approx(9.99000001e-07)


@pytest.mark.parametrize("text", [
    GOOD[:-20],                                   # cut short inside a row
    GOOD.replace("1.00000000e-03", "1.0000e-0x"),  # garbled number
    GOOD.replace("1.00000000e-03", "nan"),
    GOOD.split("\n", 1)[1],                        # no header
    " time v(a)\n",                                # header alone
    "",
])
def test_bad_files_fail(tmp_path, text):
    with pytest.raises(SpiceOutputError):
        read_wrdata(write(tmp_path, text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_wrdata(tmp_path / "none.dat")
    with pytest.raises(SpiceOutputError):
        read_wrdata(write(tmp_path, GOOD), ["v(c)"])


def test_values_from_a_log():
    text = "Circuit: x\nvbe_0 = 7.1e-01\nnoise = failed\nvbe_0 = 7.2e-01\n"
    assert read_values(text, ["vbe_0"]) == {"vbe_0": 0.72}
    with pytest.raises(SpiceOutputError):
        read_values(text, ["noise"])


def test_figures_are_printed(capsys):
    assert spiceout.print_figures({"mu_error": 6.4e-5, "macro_mos": 379}, "bench") == 0
    assert capsys.readouterr().out.splitlines() == ["mu_error = 6.4e-05", "macro_mos = 379"]


def test_a_figure_that_is_not_finite_fails(capsys):
    assert spiceout.print_figures({"mu_error": 6.4e-5, "model_delta": float("nan")}, "bench") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model_delta" in captured.err
