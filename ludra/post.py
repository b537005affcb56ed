"""Figures of each bench from the waveforms that its deck wrote, printed as name = value.

Run from the project root as `python3 -m ludra.post BENCH`; it reads BENCH.txt (and run.log) in $SIGNOFF_DIR.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import T_CLOCK
from .wave import WaveformError, need, read_table

# The output is read late in phi2, 30 ns before clk rises. The clock's edges are smooth, so a time
# step of up to 20 ns can end inside the next edge, and a reading interpolated within that step
# was off by up to 15 mV at 240 ns; at 220 ns the step around the reading lies before the edge.
PHI2_END = 220e-9
# the comparator's decision steers the input capacitors in phi1, from 250 to 500 ns
PHI1_READ = 400e-9


def out(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def cpu_times(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise WaveformError(f"{log}: no simulator log")
    text = log.read_text(errors="replace")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    wall = re.findall(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)", text)
    if not cpu or not wall:
        raise WaveformError(f"{log}: no run-time lines (the deck must end with rusage everything)")
    out("cpu_s", sum(float(value) for value in cpu), 4)
    out("wall_s", float(wall[-1]), 4)


def sampled(table, name, start, stop):
    t, y = need(table, "time", name)
    instants = measure.sample_instants(start, stop, T_CLOCK, PHI2_END)
    return instants, measure.sample(t, y, instants)


def precharge_count(table, expected_after_release=0):
    """Check that the precharge released once and rose again only as often as the bench expects.

    A rise of pre that the bench does not cause means that the ready chain was cleared: either a
    fault of the circuit or a latch that the simulator flipped. Either way the figures of the run
    are not those of a working filter, so the run fails.
    """
    t, pre = need(table, "time", "pre")
    vdd = float(np.max(pre))
    if vdd < 0.5:
        raise WaveformError("pre never rose, so the precharge cannot be traced")
    above = pre > vdd / 2
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise WaveformError("the precharge never released")
    release = falls[0] + 1
    rises = np.nonzero(~above[release:-1] & above[release + 1:])[0] + release + 1
    if len(rises) != expected_after_release:
        when = ", ".join(f"{t[k] * 1e6:.2f}" for k in rises) or "never"
        raise WaveformError(f"the precharge rose {len(rises)} times after its release (at {when} us), "
                            f"where the bench expects {expected_after_release}")
    return t[release]


def dcgain(table):
    precharge_count(table)
    _, y_pos = sampled(table, "vod", 37.5e-6, 42.5e-6)
    _, u_pos = sampled(table, "vid", 37.5e-6, 42.5e-6)
    _, y_neg = sampled(table, "vod", 80e-6, 85e-6)
    _, u_neg = sampled(table, "vid", 80e-6, 85e-6)
    gain = (np.mean(y_pos) - np.mean(y_neg)) / (np.mean(u_pos) - np.mean(u_neg))
    if gain <= 0:
        raise WaveformError(f"DC gain {gain:.4g} is not positive")
    out("gain_db", 20 * np.log10(gain))
    out("offset_mv", 1e3 * (np.mean(y_pos) + np.mean(y_neg)) / 2)


def response(table):
    """A settled reference level from 30 to 40 us, then from 40 us a tone on another DC level."""
    f = 50e3
    precharge_count(table)
    _, y_ref = sampled(table, "vod", 30e-6, 40e-6)
    _, u_ref = sampled(table, "vid", 30e-6, 40e-6)
    start, stop = 80e-6, 100e-6
    measure.whole_periods(start, stop, f)
    instants, y = sampled(table, "vod", start, stop)
    _, u = sampled(table, "vid", start, stop)
    g, gain_dc, gain_f = measure.gain_relative_db(instants, u, y, f, np.mean(u_ref), np.mean(y_ref))
    out("g50k_db", g)
    out("gdc_db", 20 * np.log10(gain_dc))


def thd(table):
    f = 20e3
    precharge_count(table)
    start, stop = 45e-6, 145e-6
    if measure.whole_periods(start, stop, f) != 2:
        raise WaveformError("the THD window must hold exactly two periods")
    instants, y = sampled(table, "vod", start, stop)
    value, fit = measure.thd_dbc(instants, y, f)
    out("thd_dbc", value)
    out("vout_vpp", 2 * fit["amplitude"][0])


def worst_margin(margins):
    """The least of several phase margins."""
    if not margins:
        raise WaveformError("no phase margin was measured")
    return min(margins)


def loops(folder, otas=(1, 2)):
    """Phase margins of each OTA's differential and common-mode loop, the worst over both phases."""
    names = {"dm": "pm", "cm": "pmcm"}
    for k in otas:
        for mode, figure in names.items():
            margins = []
            for phase in (1, 2):
                ratios = []
                for injection in ("v", "i"):
                    f, re, im = need(read_table(folder / f"loops_{phase}_{k}_{mode}_{injection}.txt"),
                                     "frequency", "re", "im")
                    ratios.append(re + 1j * im)
                margin, crossing = measure.phase_margin(f, measure.loop_gain(*ratios))
                out(f"{figure}{k}_phi{phase}_deg", margin, 4)
                out(f"f{mode}{k}_phi{phase}_mhz", crossing * 1e-6, 4)
                margins.append(margin)
            out(f"{figure}{k}_deg", worst_margin(margins), 4)


def int1_loops(folder):
    """The loop bench of the drawn first integrator alone, which measures OTA1 only."""
    loops(folder, otas=(1,))


def edge_time(t, signal, level, rising, after):
    """First crossing of level after `after`."""
    above = signal > level
    edges = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (t[1:] > after))[0]
    if len(edges) == 0:
        raise WaveformError("an expected edge is missing")
    k = edges[0]
    return t[k] + (level - signal[k]) * (t[k + 1] - t[k]) / (signal[k + 1] - signal[k])


def wakeup(table):
    precharge_count(table)
    t, pre, en = need(table, "time", "pre", "en")
    vdd = float(np.max(en))
    t_en = edge_time(t, en, vdd / 2, True, 0.0)
    instants, y = sampled(table, "vod", t_en, t[-1])
    wake, final = measure.settle_time(instants, y, t_en, 1e-3)
    out("wake_us", wake * 1e6)
    out("final_mv", final * 1e3)
    release = edge_time(t, pre, vdd / 2, False, t_en)
    out("release_us", (release - t_en) * 1e6)
    # OTA input common mode at release against its settled value in operation
    errors = []
    for name in ("vicm1", "vicm2"):
        _, cm = need(table, "time", name)
        at_release = float(np.interp(release, t, cm))
        _, settled = sampled(table, name, t[-1] - 10e-6, t[-1])
        out(f"{name}_v", at_release)
        errors.append(abs(at_release - float(np.mean(settled))))
    out("vicm_err_mv", 1e3 * max(errors))


def startup(table):
    t_ramp_end = 10e-6
    precharge_count(table)
    t = need(table, "time")[0]
    instants, y = sampled(table, "vod", t_ramp_end, t[-1])
    _, cm = sampled(table, "vocm", t_ramp_end, t[-1])
    _, vcm = sampled(table, "vcm", t_ramp_end, t[-1])
    diff_settle, final = measure.settle_time(instants, y, t_ramp_end, 1e-3)
    cm_settle, _ = measure.settle_time(instants, cm - vcm, t_ramp_end, 20e-3, final=0.0)
    out("ready_us", max(diff_settle, cm_settle) * 1e6)
    out("ready_diff_us", diff_settle * 1e6)
    out("ready_cm_us", cm_settle * 1e6)


def selftest(table):
    """Test-mode periods from the decisions; returns fosc in kHz."""
    # one precharge at test entry
    precharge_count(table, expected_after_release=1)
    t, q, test = need(table, "time", "q", "test")
    vdd = float(np.max(test))
    t_test = edge_time(t, test, vdd / 2, True, 0.0)
    # The decision is read once a clock, late in phi1, where the input switches use it.
    instants = measure.sample_instants(t_test, t[-1], T_CLOCK, PHI1_READ)
    above = measure.sample(t, q, instants) > vdd / 2
    rising_times = instants[1:][above[1:] & ~above[:-1]]
    periods = len(rising_times) - 1
    out("periods", max(periods, 0))
    if periods < 4:
        raise WaveformError(f"only {len(rising_times)} rising decisions after test rose, so no frequency is given")
    # skip the first period, which starts from the precharged state
    span = rising_times[-1] - rising_times[1]
    period = span / (periods - 1)
    out("fosc_khz", 1e-3 / period)
    out("period_clocks", period / T_CLOCK)
    each = np.diff(rising_times[1:]) / T_CLOCK
    out("period_min_clocks", np.min(each))
    out("period_max_clocks", np.max(each))
    out("periods_off", measure.periods_off(each))
    instants, v1 = sampled(table, "v1d", rising_times[1], rising_times[-1])
    _, v2 = sampled(table, "v2d", rising_times[1], rising_times[-1])
    out("amp_mv", 1e3 * (np.max(v1) - np.min(v1)) / 2)
    out("amp2_mv", 1e3 * (np.max(v2) - np.min(v2)) / 2)
    return 1e-3 / period


def times(table):
    """Benches that print their own figures and only need their run times read."""


BENCHES = {"times": times, "loops": loops, "int1_loops": int1_loops, "dcgain": dcgain, "response": response,
           "thd": thd, "wakeup": wakeup, "wakeup_late": wakeup,
           "startup": startup, "selftest": selftest}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ludra.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if bench in ("loops", "int1_loops"):
            BENCHES[bench](folder)
        elif bench != "times":
            BENCHES[bench](read_table(folder / f"{bench}.txt"))
        cpu_times(folder)
    except WaveformError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
