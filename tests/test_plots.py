import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_missing_runs_fail_before_any_plot(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    for bench in ("dcgain", "thd", "response", "wakeup", "selftest"):
        assert f"no {bench} run at tt" in error
    assert not out.exists()


def test_one_missing_file_fails(tmp_path, capsys):
    folder = tmp_path / "thd" / "spec" / "thd" / "tt"
    folder.mkdir(parents=True)
    for name in ("thd.txt", "run.log", "run.sp", "cells.spice"):
        (folder / name).write_text("x\n")
    assert plots.main(["spectrum", "--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "post.log missing" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_unknown_plot_is_refused():
    with pytest.raises(SystemExit):
        plots.main(["noise"])


def test_model_curve_is_the_unit_set():
    gains = plots.model_gain_db(np.array([20e3, 50e3]))
    assert gains[0] == pytest.approx(-0.11, abs=0.005)
    assert gains[1] == pytest.approx(-3.00, abs=0.005)
