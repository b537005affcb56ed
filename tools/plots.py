#!/usr/bin/env python3
"""Datasheet plots from the runs of the whole-filter benches (make plots)."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ludra import measure, model  # noqa: E402
from ludra.blocks import BlockError, read_blocks  # noqa: E402
from ludra.measure import T_CLOCK  # noqa: E402
from ludra.post import PHI1_READ, edge_time, precharge_count, sampled  # noqa: E402
from ludra.selftest_bench import judge_trace, up_to  # noqa: E402
from ludra.wave import WaveformError, need, read_table  # noqa: E402

# about 600 x 400 px
SIZE = (6.0, 4.0)
DPI = 100

# every bench's run and the files the plots take from it
PLOTS = {
    "response": ("dcgain", "thd", "response", "model"),
    "spectrum": ("thd",),
    "wakeup": ("wakeup",),
    "selftest": ("selftest",),
    "noise": ("model",),
}
OUTPUTS = {
    "response": "ludra_response.png",
    "spectrum": "ludra_thd_spectrum.png",
    "wakeup": "ludra_wakeup.png",
    "selftest": "ludra_selftest.png",
    "noise": "ludra_noise.png",
}
HARMONICS = 7

# What each run must leave. The benches that run a command write their own decks, and their
# figures land in command.log, where a deck's post prints into post.log.
DECK_FILES = ("{bench}.txt", "run.log", "run.sp", "cells.spice", "post.log")
FILES = {
    "model": ("header.spice", "cells.spice", "ota.log", "settle.log", "comparator.log", "command.log"),
    "selftest": ("header.spice", "selftest.txt", "judge.vcd", "run.log", "run.sp", "cells.spice", "command.log"),
}

# the model's noise paths as the model bench prints them (noise_NAME_uvrms)
NOISE_PATHS = {
    "ktc_cin": "Cin kT/C",
    "ktc_cfb": "Cfb kT/C",
    "ktc_cq": "Cq kT/C",
    "ktc_ca": "Ca kT/C",
    "ota1_thermal": "OTA1 thermal",
    "ota2_thermal": "OTA2 thermal",
    "ota1_flicker": "OTA1 flicker",
    "ota2_flicker": "OTA2 flicker",
}


class RunError(Exception):
    pass


class Run:
    """One bench's run at one corner, in RUNS/BENCH/spec/BENCH/CORNER."""

    def __init__(self, runs, bench, corner):
        self.bench = bench
        self.corner = corner
        self.folder = runs / bench / "spec" / bench / corner
        self.log = self.folder / ("command.log" if bench in FILES else "post.log")
        self._table = None

    def missing(self):
        names = [name.format(bench=self.bench) for name in FILES.get(self.bench, DECK_FILES)]
        return [self.folder / name for name in names if not (self.folder / name).is_file()]

    def stamp(self):
        """The file whose time dates the run: the simulator's log, or the figures' for the model."""
        log = self.folder / "run.log"
        return log if log.is_file() else self.log

    def table(self):
        if self._table is None:
            self._table = read_table(self.folder / f"{self.bench}.txt")
        return self._table

    def figures(self):
        """The figures that this run printed, name = value."""
        text = self.log.read_text(errors="replace")
        found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
        try:
            return {name: float(value) for name, value in found.items()}
        except ValueError:
            raise RunError(f"{self.log}: a figure is not a number") from None

    def figure(self, name):
        figures = self.figures()
        if name not in figures:
            raise RunError(f"{self.log}: no {name}, so the run did not finish")
        return figures[name]

    def conditions(self):
        """Process, supply and temperature, as signoff wrote them in the deck's first line or the header."""
        if self.bench in FILES:
            return header_conditions(self.folder / "header.spice")
        first = (self.folder / "run.sp").read_text(errors="replace").splitlines()[:1]
        match = re.match(r"\* run at (.+)$", first[0]) if first else None
        if not match:
            raise RunError(f"{self.folder / 'run.sp'}: no '* run at' line naming the corner")
        return match.group(1)

    def view(self):
        """Which cells the run simulated extracted; the rest are schematics."""
        text = (self.folder / "cells.spice").read_text(errors="replace")
        extracted = re.findall(r"^\* (\w+), extracted by", text, re.MULTILINE)
        if not extracted:
            return "schematic"
        return f"{', '.join(extracted)} extracted, the rest schematic"


def header_conditions(path):
    """The corner, supply and temperature of the header that signoff gives a command bench, as in '* run at'."""
    text = path.read_text(errors="replace")
    corner = re.match(r"\* (\S+)", text)
    vdd = re.findall(r"^\.param vdd=(\S+)", text, re.MULTILINE)
    temperature = re.findall(r"^\.temp (\S+)", text, re.MULTILINE)
    if not corner or len(vdd) != 1 or len(temperature) != 1:
        raise RunError(f"{path}: no corner line, or not one vdd and one .temp")
    return f"{corner.group(1)}, {vdd[0]} V, {temperature[0]} C"


def shown_folder(run):
    folder = run.folder.parents[3]
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def captions(runs, circuits, model_run=None, lead="Model curve"):
    """Where the figure comes from: the view, the corner, the circuits' commit and each run with its CPU time.

    A model run adds a line for the model, whose block runs hold only the cells that it measures.
    """
    lines = []
    every = runs + ([model_run] if model_run else [])
    first = every[0]
    for run in runs[1:]:
        if (run.conditions(), run.view()) != (first.conditions(), first.view()):
            raise RunError(f"{run.folder} and {first.folder} differ in corner or view")
    if model_run and model_run.conditions() != first.conditions():
        raise RunError(f"{model_run.folder} and {first.folder} differ in corner")
    if runs:
        lines.append(f"Transistors: {first.view()}, {first.conditions()}, circuits of {circuits}.")
    if model_run and runs:
        lines.append(f"{lead}: ludra/model.py with the parameters from the model run's block runs "
                     f"({model_run.view()}, {model_run.conditions()}).")
    elif model_run:
        lines += [f"{lead}: ludra/model.py with the parameters from the model run's block runs.",
                  f"Block runs: {model_run.view()}, {model_run.conditions()}, circuits of {circuits}."]
    made = ", ".join(f"{run.bench} ({run.figure('cpu_s'):.0f} CPU s)" for run in every)
    lines.append(f"Runs of signoff sim in {shown_folder(first)}: {made}.")
    return lines


def circuits_commit():
    """The last commit of the circuits, benches and measurement code, and whether the tree differs from it."""
    paths = ["cells", "benches", "layout", "ludra", "signoff"]
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"git cannot name the commit of the circuits: {error}") from None
    if not commit:
        raise RunError("git names no commit of the circuits")
    return commit + (" with uncommitted changes" if changed else "")


def check_runs(runs, corner, wanted):
    """Every run that the wanted plots need must be there, and newer than the decks and cells."""
    problems = []
    benches = sorted({bench for plot in wanted for bench in PLOTS[plot]})
    sources = [path for folder in ("cells", "benches") for path in (ROOT / folder).glob("*.sp*")]
    sources.append(ROOT / "layout" / "ludra_int1.py")
    newest = max(sources, key=lambda path: path.stat().st_mtime)
    for bench in benches:
        run = Run(runs, bench, corner)
        missing = run.missing()
        if missing:
            problems.append(f"no {bench} run at {corner}: {', '.join(str(path) for path in missing)} missing")
        elif run.stamp().stat().st_mtime < newest.stat().st_mtime:
            problems.append(f"the {bench} run at {corner} is older than {newest.relative_to(ROOT)}")
    if problems:
        raise RunError("\n".join(problems) + f"\nmake the runs first (make -j8 typical, or signoff sim "
                       f"signoff/ludra.toml BENCH --corner {corner} --samples 0 --out RUNS/BENCH)")
    return {bench: Run(runs, bench, corner) for bench in benches}


def finish(figure, axes, title, lines, path):
    axes.set_title(title, fontsize=9)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.025 + 0.028 * len(lines), 1, 1), h_pad=0.3)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def model_parameters(run):
    """The model's parameters from the block runs that the model bench left in its run folder."""
    return read_blocks(run.folder).parameters


def model_gain_db(parameters, frequencies):
    """The model's gain at the given frequencies, DC gain included."""
    return 20 * np.log10(np.abs(model.Biquad(parameters).signal_transfer(frequencies)))


def check_model(run, biquad):
    """The model must still give the figures that its run printed, or the curve is not that run's."""
    for name, value in (("dc_gain_db", 20 * np.log10(biquad.dc_gain())),
                        ("gain_50k_db", float(biquad.gain_db(50e3)[0]))):
        if abs(value - run.figure(name)) > 1e-4:
            raise RunError(f"{run.folder}: the model gives {name} = {value:.5f} but the run printed "
                           f"{run.figure(name):.5f}, so ludra/model.py or ludra/blocks.py changed since the run")


def tone_amplitude(run, source):
    """Differential amplitude of a sine source of the deck (both sides' amplitudes added)."""
    deck = (run.folder / "run.sp").read_text(errors="replace")
    total = 0.0
    for side in ("p", "n"):
        match = re.search(rf"^v{source}{side}\s+\S+\s+\S+\s+sin\(\s*\S+\s+([0-9.eE+-]+)\s", deck,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise RunError(f"{run.folder / 'run.sp'}: no sine source v{source}{side} to read the tone's amplitude")
        total += float(match.group(1))
    return total


def plot_response(runs, circuits, path):
    dcgain, thd, response, model_run = runs["dcgain"], runs["thd"], runs["response"], runs["model"]
    parameters = model_parameters(model_run)
    biquad = model.Biquad(parameters)
    check_model(model_run, biquad)

    # DC
    gain_dc = dcgain.figure("gain_db")

    # 20 kHz from the THD run's fundamental
    table = thd.table()
    precharge_count(table)
    instants, y = sampled(table, "vod", 45e-6, 145e-6)
    _, fit = measure.thd_dbc(instants, y, 20e3, HARMONICS)
    gain_20k = 20 * np.log10(fit["amplitude"][0] / tone_amplitude(thd, "in"))

    # 50 kHz as the response post fits it
    table = response.table()
    precharge_count(table)
    _, y_ref = sampled(table, "vod", 30e-6, 40e-6)
    _, u_ref = sampled(table, "vid", 30e-6, 40e-6)
    instants, y = sampled(table, "vod", 80e-6, 100e-6)
    _, u = sampled(table, "vid", 80e-6, 100e-6)
    relative, _, gain_f = measure.gain_relative_db(instants, u, y, 50e3, np.mean(u_ref), np.mean(y_ref))
    gain_50k = 20 * np.log10(gain_f)

    frequencies = np.linspace(0.0, 200e3, 401)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequencies * 1e-3, model_gain_db(parameters, frequencies), color="0.5",
              label="model from the block runs")
    points = [("DC", 0.0, gain_dc, "dcgain"), ("20 kHz", 20e3, gain_20k, "thd"),
              ("50 kHz", 50e3, gain_50k, "response")]
    axes.plot([p[1] * 1e-3 for p in points], [p[2] for p in points], "o", color="C0",
              label=f"transistors: {dcgain.view()}")
    # DC of the model at 1 mHz, as its bench reads it
    at = {"DC": 1e-3, "20 kHz": 20e3, "50 kHz": 50e3}
    rows = [f"{'dB':12}{'run':>8}{'model':>8}"]
    for name, _, gain, source in points:
        rows.append(f"{name:12}{gain:8.3f}{float(model_gain_db(parameters, at[name])[0]):8.3f}  {source}")
    rows.append(f"{'50k re DC':12}{relative:8.3f}{model_run.figure('gain_50k_db'):8.3f}  response")
    axes.text(0.97, 0.95, "\n".join(rows), transform=axes.transAxes, ha="right", va="top", multialignment="left",
              fontsize=7, family="monospace", bbox={"facecolor": "white", "edgecolor": "0.8"})
    axes.axhline(-3.0, color="0.8", linewidth=0.8, zorder=0)
    axes.set_xlim(0, 200)
    axes.set_ylim(-30, 3)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, color="0.9")
    axes.legend(loc="lower left", fontsize=7)
    finish(figure, axes, f"Frequency response at {dcgain.conditions()}",
           captions([dcgain, thd, response], circuits, model_run), path)


def plot_spectrum(runs, circuits, path):
    thd = runs["thd"]
    f = 20e3
    table = thd.table()
    precharge_count(table)
    start, stop = 45e-6, 145e-6
    periods = measure.whole_periods(start, stop, f)
    instants, y = sampled(table, "vod", start, stop)

    # coherent record, so no window
    count = len(y)
    amplitude = 2 * np.abs(np.fft.rfft(y)) / count
    bins = np.arange(len(amplitude))
    frequencies = bins / (count * T_CLOCK)
    fundamental = periods
    level = 20 * np.log10(np.maximum(amplitude, 1e-30) / amplitude[fundamental])
    harmonics = [k * fundamental for k in range(2, HARMONICS + 1) if k * fundamental < len(amplitude)]

    figure, axes = plt.subplots(figsize=SIZE)
    floor = max(-160.0, 10 * np.floor(np.min(level[1:]) / 10) - 10)
    others = [k for k in bins[1:] if k != fundamental and k not in harmonics]
    axes.vlines(frequencies[others] * 1e-3, floor, level[others], color="0.6", linewidth=0.8)
    axes.vlines(frequencies[fundamental] * 1e-3, floor, 0.0, color="C0", linewidth=1.5)
    axes.vlines(frequencies[harmonics] * 1e-3, floor, level[harmonics], color="C3", linewidth=1.5)
    for k in harmonics:
        axes.annotate(f"{k // fundamental}", (frequencies[k] * 1e-3, level[k]), xytext=(0, 2),
                      textcoords="offset points", ha="center", fontsize=7, color="C3")
    axes.set_xscale("log")
    axes.set_xlim(0.8 * frequencies[1] * 1e-3, frequencies[-1] * 1e-3)
    axes.set_xticks([10, 20, 50, 100, 200, 500, 1000])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylim(floor, 10)
    axes.set_xlabel(f"frequency (kHz); {count} samples in phi2, one a clock; harmonics numbered")
    axes.set_ylabel("level (dBc)")
    axes.grid(True, color="0.9")
    title = (f"Output spectrum, 20 kHz at 1 Vpp, {periods} periods: "
             f"THD {thd.figure('thd_dbc'):.1f} dBc, {thd.figure('vout_vpp'):.3f} Vpp")
    finish(figure, axes, title, captions([thd], circuits), path)


def plot_wakeup(runs, circuits, path):
    wakeup = runs["wakeup"]
    table = wakeup.table()
    precharge_count(table)
    t, vod, en, pre = need(table, "time", "vod", "en", "pre")
    vdd = float(np.max(en))
    t_en = edge_time(t, en, vdd / 2, True, 0.0)
    release = edge_time(t, pre, vdd / 2, False, t_en)
    instants, y = sampled(table, "vod", t_en, t[-1])
    wake, final = measure.settle_time(instants, y, t_en, 1e-3)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(1, 1))
    top.plot(t * 1e6, vod, color="0.8", linewidth=0.5, label="continuous")
    top.plot(instants * 1e6, y, color="C0", linewidth=1.0, label="sampled in phi2")
    top.legend(loc="lower right", fontsize=7)
    top.set_ylabel("outp - outn (V)")
    bottom.plot(instants * 1e6, 1e3 * (y - final), ".", color="C0", markersize=2)
    bottom.axhspan(-1, 1, color="C2", alpha=0.15, label="1 mV band")
    bottom.legend(loc="lower right", fontsize=7)
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("from final (mV)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.axvline(t_en * 1e6, color="C3", linewidth=0.8)
        axes.axvline(release * 1e6, color="0.5", linewidth=0.8, linestyle=":")
        axes.axvline((t_en + wake) * 1e6, color="C2", linewidth=0.8, linestyle="--")
        axes.grid(True, color="0.9")
    marks = top.get_xaxis_transform()
    top.annotate("en", (t_en * 1e6, 0.9), xycoords=marks, xytext=(3, 0), textcoords="offset points", fontsize=7,
                 color="C3")
    top.annotate("precharge\nreleased", (release * 1e6, 0.9), xycoords=marks, xytext=(3, 0),
                 textcoords="offset points", va="top", fontsize=7, color="0.4")
    bottom.annotate(f"within 1 mV {wake * 1e6:.1f} us after en", ((t_en + wake) * 1e6, 3), xytext=(3, 0),
                    textcoords="offset points", fontsize=7, color="C2")
    top.set_xlim(0, t[-1] * 1e6)
    title = (f"Wake-up from enable, 0.5 V input: {wakeup.figure('wake_us'):.1f} us, "
             f"final {wakeup.figure('final_mv'):.1f} mV")
    finish(figure, top, title, captions([wakeup], circuits), path)


def judge_count(path):
    """The judge's count against time, and when done rose with the count there, from the run's VCD."""
    trace = judge_trace(path)
    times = np.array([time for time, _, _ in trace])
    counts = np.array([np.nan if count is None else count for _, _, count in trace], dtype=float)
    rises = [(time, count) for time, done, count in trace if done == "1"]
    if not rises:
        return times, counts, None, None
    return times, counts, *rises[0]


def plot_selftest(runs, circuits, path, shown=4):
    selftest = runs["selftest"]
    stop_run = selftest.figure("stop_us") * 1e-6
    # linearize carries the table on past the run's stop
    table = up_to(selftest.table(), stop_run)
    precharge_count(table, expected_after_release=1)
    t, q, test, v1d = need(table, "time", "q", "test", "v1d")
    vdd = float(np.max(test))
    t_test = edge_time(t, test, vdd / 2, True, 0.0)

    # judge
    times, counts, t_done, count_done = judge_count(selftest.folder / "judge.vcd")
    done = selftest.figure("done") > 0.5
    if done != (t_done is not None):
        raise RunError(f"{selftest.log} has done = {done:d} but judge.vcd disagrees")
    if done and count_done != selftest.figure("count"):
        raise RunError(f"{selftest.log} has count = {selftest.figure('count'):.0f} "
                       f"but judge.vcd has {count_done} at done")

    # decisions read late in phi1, as the post reads them
    instants = measure.sample_instants(t_test, t[-1], T_CLOCK, PHI1_READ)
    above = measure.sample(t, q, instants) > vdd / 2
    rising = instants[1:][above[1:] & ~above[:-1]]
    # skip the first period, which starts from the precharged state
    if len(rising) < 4:
        raise RunError(f"{selftest.folder}: only {len(rising)} rising decisions after test rose")
    marks = rising[1:shown + 2]
    start, stop = marks[0] - 5e-6, marks[-1] + 5e-6
    window = (t >= start) & (t <= stop)
    shown_instants = (instants >= start) & (instants <= stop)

    figure, (top, bottom, judge) = plt.subplots(3, 1, figsize=(SIZE[0], 5.4), height_ratios=(2, 1, 1.4))
    bottom.sharex(top)
    top.tick_params(labelbottom=False)

    strobes, v1_strobed = sampled(table, "v1d", start, stop)
    top.plot(t[window] * 1e6, v1d[window], color="0.8", linewidth=0.5, label="continuous")
    top.plot(strobes * 1e6, v1_strobed, color="C0", linewidth=1.0, label="at the strobe, end of phi2")
    top.legend(loc="upper right", fontsize=7, ncol=2)
    top.set_ylabel("v1p - v1n (V)")
    bottom.plot(t[window] * 1e6, q[window], color="0.75", linewidth=0.6, label="cmp")
    bottom.step(instants[shown_instants] * 1e6, np.where(above[shown_instants], vdd, 0.0), where="post",
                color="C1", linewidth=1.0, label="decision read in phi1")
    bottom.set_ylabel("cmp (V)")
    bottom.set_ylim(-0.1 * vdd, 1.7 * vdd)
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.legend(loc="upper right", fontsize=7, ncol=2)
    for axes in (top, bottom):
        for mark in marks:
            axes.axvline(mark * 1e6, color="0.6", linewidth=0.6, linestyle=":")
        axes.grid(True, color="0.9")
    low, high = float(np.min(v1d[window])), float(np.max(v1d[window]))
    span = high - low
    top.set_ylim(low - 0.3 * span, high + 0.3 * span)
    low -= 0.15 * span
    for first, second in zip(marks[:-1], marks[1:]):
        clocks = round((second - first) / T_CLOCK)
        top.annotate("", (first * 1e6, low), xytext=(second * 1e6, low),
                     arrowprops={"arrowstyle": "<->", "color": "C3", "linewidth": 0.8})
        top.annotate(f"{clocks} clocks", ((first + second) / 2 * 1e6, low), xytext=(0, 3),
                     textcoords="offset points", ha="center", fontsize=7, color="C3")
    top.set_xlim(start * 1e6, stop * 1e6)

    # the whole test, with the window above shaded
    shown_times = np.append(times, stop_run)
    shown_counts = np.append(counts, counts[-1])
    judge.step(shown_times * 1e6, shown_counts, where="post", color="C0", linewidth=1.0, label="judge's count, in steps of 16 until done")
    judge.axvspan(start * 1e6, stop * 1e6, color="0.9", zorder=0, label="shown above")
    judge.axvline(t_test * 1e6, color="0.5", linewidth=0.8, linestyle=":")
    judge.annotate("test", (t_test * 1e6, 0.85), xycoords=judge.get_xaxis_transform(), xytext=(3, 0),
                   textcoords="offset points", fontsize=7, color="0.4")
    if done:
        verdict = "pass" if selftest.figure("pass") > 0.5 else "fail"
        judge.axvline(t_done * 1e6, color="C3", linewidth=0.8)
        late = t_done > stop_run / 2
        judge.annotate(f"done at {t_done * 1e6:.1f} us: count {count_done}, {verdict}", (t_done * 1e6, count_done),
                       xytext=(-4 if late else 4, 4), textcoords="offset points", ha="right" if late else "left",
                       va="bottom", fontsize=7, color="C3")
    # a little room past the stop, where done would sit on the frame
    judge.set_xlim(0, 1.03 * stop_run * 1e6)
    judge.set_ylim(0, 1.35 * max(np.nanmax(counts), 1.0))
    judge.legend(loc="lower right", fontsize=7)
    judge.set_xlabel("time (us)")
    judge.set_ylabel("count (clocks)")
    judge.grid(True, color="0.9")

    title = (f"Test mode: {selftest.figure('period_clocks'):.2f} clocks a period ({selftest.figure('fosc_khz'):.2f} kHz) "
             f"over {selftest.figure('periods'):.0f} periods, {selftest.figure('periods_off'):.0f} off")
    finish(figure, top, title, captions([selftest], circuits), path)


def plot_noise(runs, circuits, path):
    model_run = runs["model"]
    total = model_run.figure("noise_uvrms")
    paths = {label: model_run.figure(f"noise_{name}_uvrms") for name, label in NOISE_PATHS.items()}
    # The figures are printed to six digits, so their squares add up to the total well within 0.1 %.
    summed = np.sqrt(sum(value ** 2 for value in paths.values()))
    if abs(summed - total) > 1e-3 * total:
        raise RunError(f"{model_run.folder}: the paths add up to {summed:.2f} uV rms, not noise_uvrms = {total:.2f}, "
                       f"so the model has a path that the plot does not know")
    shares = {label: 100 * (value / total) ** 2 for label, value in paths.items()}

    figure, axes = plt.subplots(figsize=SIZE)
    labels = list(shares)
    positions = np.arange(len(labels))
    bars = axes.barh(positions, [shares[label] for label in labels], color="C0", height=0.6)
    for bar, label in zip(bars, labels):
        axes.annotate(f"{shares[label]:.1f} %, {paths[label]:.1f} uV", (bar.get_width(), bar.get_y() + 0.3),
                      xytext=(3, 0), textcoords="offset points", va="center", fontsize=7)
    axes.set_yticks(positions, labels, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlim(0, 1.3 * max(shares.values()))
    axes.set_xlabel("share of the output noise power (%), and each path in uV rms")
    axes.grid(True, axis="x", color="0.9")
    axes.set_axisbelow(True)
    low, high = model.BAND
    title = (f"Output noise by path at {model_run.conditions()}: {total:.1f} uV rms, "
             f"{low:.0f} Hz to {high * 1e-3:.0f} kHz")
    finish(figure, axes, title, captions([], circuits, model_run, "Estimated by the model, not simulated"), path)


DRAW = {"response": plot_response, "spectrum": plot_spectrum, "wakeup": plot_wakeup, "selftest": plot_selftest,
        "noise": plot_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the runs of the whole-filter benches")
    parser.add_argument("plots", nargs="*", help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "typical",
                        help="folder holding BENCH/spec/BENCH/CORNER for each bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    wanted = arguments.plots or list(PLOTS)
    unknown = [plot for plot in wanted if plot not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")

    try:
        runs = check_runs(arguments.runs, arguments.corner, wanted)
        circuits = circuits_commit()
        arguments.out.mkdir(parents=True, exist_ok=True)
        for plot in wanted:
            DRAW[plot](runs, circuits, arguments.out / OUTPUTS[plot])
    except (RunError, WaveformError, BlockError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
