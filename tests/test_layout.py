"""Bad input to the layout scripts gets a clear error and a non-zero exit."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(script, *args, env=None):
    return subprocess.run([sys.executable, str(ROOT / "layout" / script), *args],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_front_end_needs_the_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    done = run("front_end.py", str(tmp_path / "out.gds"), env=env)
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr
    assert not (tmp_path / "out.gds").exists()


def test_front_end_needs_an_output_path():
    done = run("front_end.py")
    assert done.returncode != 0
    assert "usage" in done.stderr


def test_plot_needs_a_gds(tmp_path):
    done = run("plot_layout.py", str(tmp_path / "missing.gds"), str(tmp_path / "out.png"))
    assert done.returncode != 0
    assert "no GDS" in done.stderr
    assert not (tmp_path / "out.png").exists()


def test_plot_rejects_a_bad_width(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    done = run("plot_layout.py", str(gds), str(tmp_path / "out.png"), "wide")
    assert done.returncode != 0
    assert "WIDTH" in done.stderr
