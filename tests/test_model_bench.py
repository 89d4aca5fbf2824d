from tobel import model_bench


def test_the_nominal_bench_refuses_a_mismatch_sample(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert model_bench.main(["--nominal"]) == 2
    assert "nominal" in capsys.readouterr().err


def test_a_run_without_its_folder_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_SEED", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["--nominal"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
