import numpy as np
import pytest

from ludra import measure, post
from ludra.ideal import UnitSet, gain_db, pole_f0_q, relay_loop, relay_period_clocks
from ludra.wave import WaveformError, read_table
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def figures(capsys):
    text = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# ideal response of the unit set

def test_unit_set_response():
    units = UnitSet()
    assert gain_db(units, 50e3) == pytest.approx(-3.00, abs=0.005)
    assert gain_db(units, 20e3) == pytest.approx(-0.11, abs=0.005)
    assert gain_db(units, 200e3) == pytest.approx(-23.8, abs=0.05)
    f0, q = pole_f0_q(units)
    assert f0 == pytest.approx(50.1e3, rel=0.002)
    assert q == pytest.approx(0.705, abs=0.002)


def test_test_mode_q_and_period():
    units = UnitSet()
    assert pole_f0_q(units, test=True)[1] == pytest.approx(1.17, abs=0.01)
    record = relay_loop(units)
    assert relay_period_clocks(record) == 46
    assert np.max(np.abs(record[400:, 0])) == pytest.approx(0.68, abs=0.01)


def test_relay_loop_stalls_outside_offset_window():
    units = UnitSet()
    assert relay_period_clocks(relay_loop(units, offset=-0.05)) == 46
    assert relay_period_clocks(relay_loop(units, offset=0.06)) == 46
    assert np.isnan(relay_period_clocks(relay_loop(units, offset=0.07)))
    assert np.isnan(relay_period_clocks(relay_loop(units, offset=-0.06)))


# THD fit

def test_thd_of_known_tone(capsys):
    post.thd(read_table(CASES / "tone_thd.txt"))
    result = figures(capsys)
    assert result["thd_dbc"] == pytest.approx(-59.586, abs=0.02)
    assert result["vout_vpp"] == pytest.approx(1.0, abs=1e-4)


def test_thd_pure_tone_is_low():
    t = np.arange(200) * 500e-9
    value, fit = measure.thd_dbc(t, 0.3 * np.cos(2 * np.pi * 20e3 * t), 20e3)
    assert value < -200
    assert fit["amplitude"][0] == pytest.approx(0.3)


def test_thd_truncated_fails():
    with pytest.raises(WaveformError, match="record covers"):
        post.thd(read_table(CASES / "tone_truncated.txt"))


@pytest.mark.parametrize("name, message", [("tone_garbled.txt", "not a number"),
                                           ("tone_ragged.txt", "fields where the header"),
                                           ("no_header.txt", "no header"),
                                           ("missing.txt", "no such waveform")])
def test_garbled_waveforms_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        read_table(CASES / name)


# a precharge that the bench did not ask for voids the run

def test_thd_with_a_second_precharge_fails():
    with pytest.raises(WaveformError, match=r"rose 1 times after its release \(at 60\.0\d us\)"):
        post.thd(read_table(CASES / "tone_reset.txt"))


def test_wakeup_with_a_second_precharge_fails():
    with pytest.raises(WaveformError, match="where the bench expects 0"):
        post.wakeup(read_table(CASES / "step_reset.txt"))


def test_selftest_period_ignores_latch_dips(capsys):
    post.selftest(read_table(CASES / "selftest_glitch.txt"))
    result = figures(capsys)
    # 46 clocks a period, not the 1 clock of the dips
    assert result["period_clocks"] == pytest.approx(46.0, abs=1e-6)
    assert result["fosc_khz"] == pytest.approx(43.478, abs=1e-3)
    assert result["amp_mv"] == pytest.approx(680, abs=1)
    # sampled once a clock, the peak of a 46-clock sine can fall short by up to 0.23%
    assert result["amp2_mv"] == pytest.approx(560, abs=2)


def test_selftest_counts_a_period_cut_short(capsys):
    post.selftest(read_table(CASES / "selftest_stray.txt"))
    result = figures(capsys)
    assert result["periods_off"] == 1
    assert result["period_min_clocks"] == pytest.approx(43.0, abs=1e-6)
    assert result["period_max_clocks"] == pytest.approx(46.0, abs=1e-6)


def test_periods_off_tolerance():
    assert measure.periods_off([46, 46, 47, 45, 46]) == 0
    assert measure.periods_off([46, 46, 48, 46]) == 1
    assert measure.periods_off([44, 46, 46, 46]) == 1
    with pytest.raises(WaveformError, match="no period"):
        measure.periods_off([])


@pytest.mark.parametrize("name", ["step_cm_error.txt", "step_cm_error_swapped.txt"])
def test_wakeup_common_mode_error_either_integrator(capsys, name):
    post.wakeup(read_table(CASES / name))
    result = figures(capsys)
    # 140 mV on one integrator and 20 mV on the other: the worst is printed
    assert result["vicm_err_mv"] == pytest.approx(140, abs=0.5)


def test_wakeup_settled_common_mode_has_no_error(capsys):
    post.wakeup(read_table(CASES / "step_first_order.txt"))
    assert figures(capsys)["vicm_err_mv"] == pytest.approx(0, abs=1e-6)


def test_selftest_needs_its_one_precharge():
    # the same record is right for a bench that expects one precharge at test entry
    table = read_table(CASES / "step_reset.txt")
    assert post.precharge_count(table, expected_after_release=1) == pytest.approx(7e-6, abs=60e-9)
    with pytest.raises(WaveformError, match="where the bench expects 1"):
        post.precharge_count(read_table(CASES / "step_first_order.txt"), expected_after_release=1)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError, match="too few lines"):
        read_table(empty)


# gain at 50 kHz relative to DC

def test_gain_of_ideal_response(capsys):
    post.response(read_table(CASES / "response_ideal.txt"))
    result = figures(capsys)
    assert result["g50k_db"] == pytest.approx(-3.00, abs=0.01)
    assert result["gdc_db"] == pytest.approx(0.0, abs=0.01)


def test_gain_catches_a_factor_of_two():
    t = np.arange(120) * 500e-9
    u = 0.2 + 0.2 * np.sin(2 * np.pi * 50e3 * t)
    y = 0.2 + 0.1 * np.sin(2 * np.pi * 50e3 * t + 1)
    g, gain_dc, gain_f = measure.gain_relative_db(t, u, y, 50e3, -0.2, -0.2)
    assert g == pytest.approx(-6.0206, abs=1e-3)
    assert gain_dc == pytest.approx(1.0)
    y_dc_half = 0.1 + 0.2 * np.sin(2 * np.pi * 50e3 * t)
    assert measure.gain_relative_db(t, u, y_dc_half, 50e3, -0.2, -0.1)[0] == pytest.approx(6.0206, abs=1e-3)


def test_gain_ignores_an_output_offset():
    t = np.arange(120) * 500e-9
    u = 0.2 + 0.2 * np.sin(2 * np.pi * 50e3 * t)
    y = 0.2 + 0.15 * np.sin(2 * np.pi * 50e3 * t)
    clean = measure.gain_relative_db(t, u, y, 50e3, -0.2, -0.2)[0]
    assert measure.gain_relative_db(t, u, y + 0.03, 50e3, -0.2, -0.2 + 0.03)[0] == pytest.approx(clean, abs=1e-9)
    # an offset seen in the tone alone would read as a DC gain 7.5 % high, 0.63 dB
    assert measure.gain_relative_db(t, u, y + 0.03, 50e3, -0.2, -0.2)[0] == pytest.approx(clean - 0.6282, abs=1e-3)


def test_gain_rejects_inverted_output():
    t = np.arange(120) * 500e-9
    u = 0.2 + 0.2 * np.sin(2 * np.pi * 50e3 * t)
    with pytest.raises(WaveformError, match="not positive"):
        measure.gain_relative_db(t, u, -u, 50e3, -0.2, 0.2)


def test_gain_needs_a_dc_step():
    t = np.arange(120) * 500e-9
    u = 0.2 + 0.2 * np.sin(2 * np.pi * 50e3 * t)
    with pytest.raises(WaveformError, match="no DC step"):
        measure.gain_relative_db(t, u, u, 50e3, 0.2, 0.2)


# settling time

def test_settling_of_first_order_step(capsys):
    post.wakeup(read_table(CASES / "step_first_order.txt"))
    result = figures(capsys)
    # 4 us x ln(500) = 24.858 us, taken at the next sample instant
    assert result["wake_us"] == pytest.approx(24.858, abs=0.5)
    assert result["release_us"] == pytest.approx(2.0, abs=0.06)
    assert result["vicm1_v"] == pytest.approx(0.45)
    assert result["vicm2_v"] == pytest.approx(0.46)


def test_settling_sign_does_not_matter(capsys):
    post.wakeup(read_table(CASES / "step_negative.txt"))
    assert figures(capsys)["wake_us"] == pytest.approx(24.858, abs=0.5)


def test_settling_counts_from_the_rising_edge():
    t = np.arange(0, 80e-6, 500e-9)
    y = np.where(t < 30.25e-6, 0.0, 0.5)
    settle, final = measure.settle_time(t, y, 10e-6, 1e-3)
    assert settle == pytest.approx(20.5e-6)
    assert final == pytest.approx(0.5)


def test_settling_that_never_ends_fails():
    t = np.arange(0, 80e-6, 500e-9)
    y = 0.5 + 0.01 * np.sin(2 * np.pi * 50e3 * t)
    with pytest.raises(WaveformError):
        measure.settle_time(t, y, 5e-6, 1e-3)


# loop gain and phase margin

def two_pole_loop(f, a0=1000.0, p1=1e4, p2=20e6):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_of_two_pole_loop():
    f = np.logspace(2, 9, 1401)
    margin, crossing = measure.phase_margin(f, two_pole_loop(f))
    # |T| = 1 near 9.05 MHz, where the second pole adds 24.35 degrees of lag
    assert crossing == pytest.approx(9.05e6, rel=0.01)
    assert margin == pytest.approx(65.7, abs=0.3)


def test_phase_margin_rejects_positive_feedback():
    f = np.logspace(2, 9, 701)
    with pytest.raises(WaveformError, match="not negative feedback"):
        measure.phase_margin(f, -two_pole_loop(f))


def test_middlebrook_recovers_return_ratio():
    f = np.logspace(3, 8, 11)
    s = 2j * np.pi * f
    k = two_pole_loop(f)
    z_out = 5e3 / (1 + s * 5e3 * 0.1e-12)
    z_load = 1 / (s * 1e-12)
    tv = k + z_out / z_load
    ti = (k + 1) * z_load / z_out
    assert np.allclose(measure.loop_gain(tv, ti), k * z_load / (z_load + z_out))


def write_loop_files(folder, k, loop):
    f = np.logspace(3, 9, 121)
    z_ratio = 0.2
    ratios = {"v": loop(f) + z_ratio, "i": (loop(f) + 1) / z_ratio}
    for phase in (1, 2):
        for mode in ("dm", "cm"):
            for injection, ratio in ratios.items():
                rows = "\n".join(f"{x:.10e} {r.real:.10e} {r.imag:.10e}" for x, r in zip(f, ratio))
                (folder / f"loops_{phase}_{k}_{mode}_{injection}.txt").write_text(f"frequency re im\n{rows}\n")


def test_int1_loops_reads_the_first_ota_alone(tmp_path, capsys):
    write_loop_files(tmp_path, 1, two_pole_loop)
    post.int1_loops(tmp_path)
    values = figures(capsys)
    assert values["pm1_deg"] == pytest.approx(values["pm1_phi1_deg"])
    assert "pmcm1_deg" in values
    assert not any(name.startswith(("pm2", "pmcm2")) for name in values)


def test_loops_still_needs_both_otas(tmp_path):
    write_loop_files(tmp_path, 1, two_pole_loop)
    with pytest.raises(WaveformError, match="no such waveform file"):
        post.loops(tmp_path)


# worst of two values is taken either way round

@pytest.mark.parametrize("first, second", [(55.0, 72.0), (72.0, 55.0)])
def test_worst_margin_either_order(first, second):
    assert post.worst_margin([first, second]) == 55.0
