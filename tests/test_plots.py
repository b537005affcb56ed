import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_missing_runs_fail_before_any_plot(tmp_path, capsys):
    out = tmp_path / "doc"
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    for bench in ("dcgain", "thd", "response", "wakeup", "selftest", "model"):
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
        plots.main(["bode"])


def test_model_curve_of_the_ideal_parameters_is_the_unit_set():
    gains = plots.model_gain_db(plots.model.Parameters(), np.array([1e-3, 20e3, 50e3]))
    assert gains[0] == pytest.approx(0.0, abs=1e-9)
    assert gains[1] == pytest.approx(-0.11, abs=0.005)
    assert gains[2] == pytest.approx(-3.00, abs=0.005)


class Printed:
    folder = Path("model")

    def __init__(self, **figures):
        self.figures = figures

    def figure(self, name):
        return self.figures[name]


def test_a_changed_model_is_refused():
    biquad = plots.model.Biquad()
    plots.check_model(Printed(dc_gain_db=0.0, gain_50k_db=float(biquad.gain_db(50e3)[0])), biquad)
    with pytest.raises(plots.RunError, match="gain_50k_db"):
        plots.check_model(Printed(dc_gain_db=0.0, gain_50k_db=-2.9), biquad)


def test_conditions_of_a_command_bench_come_from_its_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot\n.option seed=1\n.temp 125\n.param vdd=1.98\n")
    assert plots.header_conditions(header) == "ff_hot, 1.98 V, 125 C"
    header.write_text("* ff_hot\n.param vdd=1.98\n")
    with pytest.raises(plots.RunError):
        plots.header_conditions(header)


def test_judge_count_and_done():
    times, counts, t_done, count = plots.judge_count(CASES / "judge_done.vcd")
    assert t_done == pytest.approx(3.5005e-6)
    assert count == 736
    assert times[0] == pytest.approx(1e-6)
    assert list(counts) == [0, 1, 2, 735, 736]


def model_run(tmp_path, log):
    folder = tmp_path / "model" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* ludra_ota\n")
    (folder / "command.log").write_text(log)
    return plots.Run(tmp_path, "model", "tt")


def test_noise_plot(tmp_path):
    run = model_run(tmp_path, (CASES / "model_tt_command.log").read_text())
    path = tmp_path / "noise.png"
    plots.plot_noise({"model": run}, "abc1234", path)
    assert 10e3 < path.stat().st_size < 100e3


def test_noise_plot_refuses_a_path_it_does_not_know(tmp_path):
    log = (CASES / "model_tt_command.log").read_text().replace("noise_ota2_flicker_uvrms", "noise_ota2_popcorn_uvrms")
    run = model_run(tmp_path, log + "noise_ota2_flicker_uvrms = 0\n")
    with pytest.raises(plots.RunError, match="add up"):
        plots.plot_noise({"model": run}, "abc1234", tmp_path / "noise.png")


def selftest_run(tmp_path, count=736):
    folder = tmp_path / "selftest" / "spec" / "selftest" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* ludra_int1, extracted by magic\n")
    shutil.copy(CASES / "selftest_glitch.txt", folder / "selftest.txt")
    shutil.copy(CASES / "judge_done.vcd", folder / "judge.vcd")
    figures = {"pass": 1, "done": 1, "stop_us": 100, "count": count, "periods": 3, "fosc_khz": 43.478,
               "period_clocks": 46, "periods_off": 0, "cpu_s": 2000}
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return plots.Run(tmp_path, "selftest", "tt")


def test_selftest_plot_stops_at_the_run_stop(tmp_path):
    run = selftest_run(tmp_path)
    path = tmp_path / "selftest.png"
    plots.plot_selftest({"selftest": run}, "abc1234", path)
    assert 10e3 < path.stat().st_size < 100e3


def test_selftest_plot_refuses_a_count_that_the_trace_does_not_hold(tmp_path):
    run = selftest_run(tmp_path, count=735)
    with pytest.raises(plots.RunError, match="count"):
        plots.plot_selftest({"selftest": run}, "abc1234", tmp_path / "selftest.png")
