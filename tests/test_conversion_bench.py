from pathlib import Path

import pytest

from tobel import conversion_bench
from tobel.spiceout import SpiceOutputError

ROOT = Path(__file__).resolve().parents[1]
HEADER = ".lib models.lib mos_ss\n.option seed=1 reltol=1e-4\n.temp 0\n.param vdd=3.0\n.param vddd=1.08\n"


def files(tmp_path, deck=None):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    root = ROOT
    if deck is not None:
        root = tmp_path / "root"
        (root / "benches").mkdir(parents=True)
        (root / "benches" / "conversion.sp").write_text(deck)
    return tmp_path / "header.spice", tmp_path / "cells.spice", root


def test_the_deck_runs_as_it_stands_on_the_corner(tmp_path):
    header, cells, root = files(tmp_path)
    written = conversion_bench.write_deck(tmp_path, header, cells, root).read_text().splitlines()
    original = (ROOT / "benches" / "conversion.sp").read_text().splitlines()

    assert written[1:4] == [f".include {header}", f".include {cells}", f".include {ROOT / 'circuits' / 'tobel_therm.spice'}"]
    assert written[-3:] == [".param vdd=3.0", ".param vddd=1.08", ".end"]
    kept = [line for line in original[1:-1] if not line.startswith(".include")]
    assert [line.replace(str(ROOT), "$ROOT") for line in written[4:-3]] == kept
    assert not any("$ROOT" in line or "../circuits" in line for line in written)


@pytest.mark.parametrize("deck", [
    "title\nv1 a 0 1\n.end\n",
    "title\n.include ../circuits/a.spice\n.include ../circuits/b.spice\n.end\n",
    "title\n.include ../circuits/a.spice\n",
])
def test_a_deck_not_of_this_form_fails(tmp_path, deck):
    header, cells, root = files(tmp_path, deck)
    with pytest.raises(SpiceOutputError):
        conversion_bench.write_deck(tmp_path, header, cells, root)


def environment(monkeypatch, tmp_path, **changes):
    header, cells, _ = files(tmp_path)
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
              "SIGNOFF_VDD": "3.0", "SIGNOFF_VDDD": "1.08", "SIGNOFF_TEMP": "0", "SIGNOFF_SEED": ""} | changes
    for name, value in values.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_CYCLES", raising=False)


def test_a_mismatch_sample_is_refused(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, SIGNOFF_SEED="4")
    assert conversion_bench.main() == 2
    assert "nominal" in capsys.readouterr().err


def test_a_missing_variable_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, SIGNOFF_TEMP=None)
    assert conversion_bench.main() == 2
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_a_failed_model_run_fails_before_the_transistors(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)
    monkeypatch.chdir(tmp_path)
    ran = []
    monkeypatch.setattr(conversion_bench.devices, "read_subcircuits", lambda paths: {})
    monkeypatch.setattr(conversion_bench.devices, "count_mos", lambda top, found: 0)
    monkeypatch.setattr(conversion_bench, "run_transistors", lambda *arguments: ran.append(arguments))
    assert conversion_bench.main() == 1
    assert "model" in capsys.readouterr().err
    assert not ran
