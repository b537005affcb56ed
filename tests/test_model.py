import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from ludra import blocks, ideal, model, model_bench

CASES = Path(__file__).resolve().parent / "cases"
UNITS = ideal.UnitSet()
F_CLOCK = ideal.F_CLOCK


def band_integral(spectrum, band=model.BAND, points=20001):
    f = np.geomspace(band[0], band[1], points)
    y = spectrum(f)
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(f)))


# ideal unit set

def test_ideal_unit_set():
    assert model.Biquad().gain_db(50e3)[0] == pytest.approx(-3.00, abs=0.005)
    assert model.test_period(model.Parameters()).period_clocks == 46
    assert model.test_period(model.Parameters()).fosc_khz == pytest.approx(43.48, abs=0.01)


def test_infinite_gain_and_full_settling_reproduce_ideal():
    biquad = model.Biquad()
    f = np.array([1e3, 20e3, 50e3, 200e3])
    assert np.abs(biquad.signal_transfer(f)) == pytest.approx(np.abs(ideal.response(UNITS, f)), rel=1e-12)
    assert biquad.f0_q() == pytest.approx(ideal.pole_f0_q(UNITS), rel=1e-12)
    assert biquad.dc_gain() == pytest.approx(1.0, rel=1e-12)
    assert model.Biquad(test=True).relay_loop() == pytest.approx(ideal.relay_loop(UNITS), abs=1e-12)


def test_period_edge_is_a_step_of_the_period():
    parameters = model.Parameters()
    edge = model.test_period(parameters).edge_pct
    assert 0 < abs(edge) < 5
    inside = 1 + 0.99 * edge / 100
    outside = 1 + 1.01 * edge / 100
    assert model.period_at(parameters, inside) == 46
    assert model.period_at(parameters, outside) != 46


# finite gain

def test_gain_of_1000_moves_dc_gain():
    # DC gain = (Cin/Cfb) / (1 + (Cq + (Cin + Cfb + Cq)/A1) / (Cfb A2))
    biquad = model.Biquad(model.Parameters(gain1=1000, gain2=1000))
    expected = -20 * math.log10(1 + (13 + 37 / 1000) / (12 * 1000))
    assert 20 * math.log10(biquad.dc_gain()) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-0.00943, abs=1e-5)


def test_parasitic_capacitance_only_acts_with_finite_gain():
    assert model.Biquad(model.Parameters(c_parasitic1=1e-12)).dc_gain() == pytest.approx(1.0, rel=1e-12)
    lossy = model.Biquad(model.Parameters(gain1=1000, gain2=1000, c_parasitic1=1e-12))
    assert lossy.g1 == pytest.approx(65 / (65 + (65 + 20 + 37) / 1000), rel=1e-12)


# settling

def test_settling_residual_of_one_clock():
    residual = 0.01
    biquad = model.Biquad(model.Parameters(residual_transfer1=residual))
    kin, kq = 12 / 65, 13 / 65
    v1_start = 0.1
    target = v1_start - kq * v1_start + kin * 1.0
    v1, v2, _ = biquad.clock(v1_start, 0.0, 1.0)
    assert v1 == pytest.approx(target - residual * (target - v1_start), rel=1e-12)
    assert v2 == pytest.approx(15 / 125 * v1, rel=1e-12)
    assert biquad.dc_gain() == pytest.approx(1.0, rel=1e-9)


def test_hold_residual_scales_the_sar_sample():
    biquad = model.Biquad(model.Parameters(residual_hold2=0.001))
    assert biquad.dc_gain() == pytest.approx(0.999, rel=1e-9)


# noise

def test_ktc_of_a_single_capacitor():
    kt = model.BOLTZMANN * 300.15
    biquad = model.Biquad(model.Parameters(temperature=300.15))
    sources = {name: density for name, _, density in biquad.noise_sources()}
    variance = sources["ktc_cin"](np.array([1e3]))[0] * F_CLOCK / 2
    assert variance == pytest.approx(4 * kt / 600e-15, rel=1e-12)
    assert variance == pytest.approx(2.7626e-8, rel=1e-4)
    # Cin's noise sits beside the input, so it takes the signal's path
    expected = band_integral(lambda f: np.abs(ideal.response(UNITS, f)) ** 2 * variance / (F_CLOCK / 2))
    assert biquad.output_noise()["ktc_cin"] == pytest.approx(expected, rel=1e-3)


def test_ota_noise_gains_at_low_frequency():
    parameters = model.Parameters(ota_thermal=1e-16, tau_transfer1=30e-9, tau_hold1=15e-9, tau_transfer2=20e-9,
                                  tau_hold2=25e-9, ota_flicker_f=(1.0, 1e6), ota_flicker_v2hz=(1e-12, 1e-18))
    biquad = model.Biquad(parameters)
    gains = {name: abs(biquad.transfer([1e-3], source)[0]) for name, source, _ in biquad.noise_sources()}
    assert gains["ota1_flicker"] == pytest.approx((12 + 12 + 13) / 12, rel=1e-6)
    assert gains["ota2_flicker"] == pytest.approx(13 / 12, rel=1e-6)


def test_sampled_thermal_noise_bandwidth():
    parameters = model.Parameters(ota_thermal=1e-16, tau_transfer1=25e-9, tau_hold1=10e-9, tau_transfer2=20e-9,
                                  tau_hold2=30e-9)
    sources = {name: density for name, _, density in model.Biquad(parameters).noise_sources()}
    variance = sources["ota1_thermal_transfer"](np.array([1e3]))[0] * F_CLOCK / 2
    assert variance == pytest.approx(1e-16 / (4 * 25e-9), rel=1e-12)
    with pytest.raises(ValueError):
        model.Biquad(model.Parameters(ota_thermal=1e-16)).noise_sources()


def test_time_domain_noise_agrees_with_the_spectra():
    parameters = model.Parameters(temperature=300.15)
    y = model.simulate(parameters, np.zeros(2 ** 16), seed=3)[2000:]
    f = np.fft.rfftfreq(len(y), 1 / F_CLOCK)
    density = 2 * np.abs(np.fft.rfft(y)) ** 2 / (len(y) * F_CLOCK)
    in_band = (f >= 1) & (f <= 50e3)
    measured = math.sqrt(np.sum(density[in_band]) * f[1])
    expected = math.sqrt(sum(model.Biquad(parameters).output_noise().values()))
    assert measured == pytest.approx(expected, rel=0.05)


# mismatch

def test_mismatch_draw():
    assert model.SIGMA_UNIT == pytest.approx(4.7e-3 / 5.0)
    assert model.drawn_capacitors(7) == model.drawn_capacitors(7)
    assert model.drawn_capacitors(7) != model.drawn_capacitors(8)
    c_in = np.array([model.drawn_capacitors(seed).c_in for seed in range(2000)])
    assert np.mean(c_in) == pytest.approx(12, abs=1e-3)
    assert np.std(c_in) == pytest.approx(model.SIGMA_UNIT * math.sqrt(12 / 2), rel=0.1)


# test loop

def test_late_decisions_act_a_clock_later():
    late = model.Parameters(decision_t0=1.0)
    kin, kfb, kq, ka = UNITS.coefficients(test=True)
    v1 = v2 = 0.0
    applied, pending, decisions = 1.0, None, []
    for _ in range(2000):
        v1 = v1 - kq * v1 + kin * 0.35 * applied - kfb * v2
        v2 = v2 + ka * v1
        applied = pending if pending is not None else applied
        pending = 1.0 if v1 > 0 else -1.0
        decisions.append(pending)
    record = np.zeros((2000, 3))
    record[:, 2] = decisions
    assert model.test_period(late, edge=False).period_clocks == ideal.relay_period_clocks(record) == 48


def test_decision_time_against_overdrive():
    biquad = model.Biquad(model.Parameters(decision_t0=2e-9, decision_tau=0.5e-9))
    assert biquad.decision_time(1e-3) == pytest.approx(2e-9 + 0.5e-9 * math.log(1e3))


# block outputs

def copied(tmp_path, case, name):
    shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_garbled_settle_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.settle_figures(copied(tmp_path, "model_settle_garbled.txt", "settle.txt"))


def test_settle_table_without_a_step_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.settle_figures(copied(tmp_path, "model_settle_flat.txt", "settle.txt"))


def test_truncated_noise_rawfile_fails():
    with pytest.raises(blocks.BlockError, match="values for 3 points"):
        blocks.read_raw(CASES / "model_noise_truncated.raw")


def test_simulator_error_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="unknown subckt"):
        blocks.logged_run(copied(tmp_path, "model_ota_error.log", "ota.log"), "ota")


def test_short_comparator_record_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="misses the strobe"):
        blocks.comparator_figures(copied(tmp_path, "model_comparator_short.txt", "comparator.txt"))


def test_missing_cells_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ludra_ota inp inn outp outn cmc vcmb ibp ibn vdd vss\n.ends\n")
    with pytest.raises(blocks.BlockError, match="ludra_tg"):
        blocks.check_cells(netlist)


def test_bench_without_signoff_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert model_bench.main() != 0
