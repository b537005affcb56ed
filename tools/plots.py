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

from ludra import ideal, measure  # noqa: E402
from ludra.measure import T_CLOCK  # noqa: E402
from ludra.post import PHI1_READ, edge_time, precharge_count, sampled  # noqa: E402
from ludra.wave import WaveformError, need, read_table  # noqa: E402

# about 600 x 400 px
SIZE = (6.0, 4.0)
DPI = 100

# every bench's run and the files the plots take from it
PLOTS = {
    "response": ("dcgain", "thd", "response"),
    "spectrum": ("thd",),
    "wakeup": ("wakeup",),
    "selftest": ("selftest",),
}
OUTPUTS = {
    "response": "ludra_response.png",
    "spectrum": "ludra_thd_spectrum.png",
    "wakeup": "ludra_wakeup.png",
    "selftest": "ludra_selftest.png",
}
HARMONICS = 7


class RunError(Exception):
    pass


class Run:
    """One bench's run at one corner: BENCH.txt, run.log, run.sp and post.log in RUNS/BENCH/spec/BENCH/CORNER."""

    def __init__(self, runs, bench, corner):
        self.bench = bench
        self.corner = corner
        self.folder = runs / bench / "spec" / bench / corner
        self._table = None

    def missing(self):
        names = [f"{self.bench}.txt", "run.log", "run.sp", "cells.spice", "post.log"]
        return [self.folder / name for name in names if not (self.folder / name).is_file()]

    def table(self):
        if self._table is None:
            self._table = read_table(self.folder / f"{self.bench}.txt")
        return self._table

    def figures(self):
        """The post's figures of this run, name = value."""
        text = (self.folder / "post.log").read_text(errors="replace")
        found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
        try:
            return {name: float(value) for name, value in found.items()}
        except ValueError:
            raise RunError(f"{self.folder / 'post.log'}: a figure is not a number") from None

    def figure(self, name):
        figures = self.figures()
        if name not in figures:
            raise RunError(f"{self.folder / 'post.log'}: no {name}, so the run's post did not finish")
        return figures[name]

    def conditions(self):
        """Process, supply and temperature from the deck's first line, as signoff wrote it."""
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



def captions(runs, circuits):
    """Where the figure comes from: the view, the corner, the circuits' commit and each run with its CPU time."""
    first = runs[0]
    for run in runs[1:]:
        if (run.conditions(), run.view()) != (first.conditions(), first.view()):
            raise RunError(f"{run.folder} and {first.folder} differ in corner or view")
    folder = first.folder.parents[3]
    if folder.is_relative_to(ROOT):
        folder = folder.relative_to(ROOT)
    made = ", ".join(f"{run.bench} ({run.figure('cpu_s'):.0f} CPU s)" for run in runs)
    return [f"Transistors: {first.view()}, {first.conditions()}, circuits of {circuits}.",
            f"Runs of signoff sim in {folder}: {made}."]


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
        elif (run.folder / "run.log").stat().st_mtime < newest.stat().st_mtime:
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


def model_gain_db(frequencies):
    """Gain of the filter's model at the given frequencies; the ideal z-domain response of the unit set for now."""
    return ideal.gain_db(ideal.UnitSet(), frequencies)


MODEL_NAME = "model: ideal z-domain response of the unit set"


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
    dcgain, thd, response = runs["dcgain"], runs["thd"], runs["response"]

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
    axes.plot(frequencies * 1e-3, model_gain_db(frequencies), color="0.5", label=MODEL_NAME)
    points = [("DC", 0.0, gain_dc, "dcgain"), ("20 kHz", 20e3, gain_20k, "thd"),
              ("50 kHz", 50e3, gain_50k, "response")]
    axes.plot([p[1] * 1e-3 for p in points], [p[2] for p in points], "o", color="C0",
              label=f"transistors: {dcgain.view()}")
    rows = [f"{'dB':7}{'run':>8}{'model':>8}"]
    for name, frequency, gain, bench in points:
        rows.append(f"{name:7}{gain:8.3f}{float(model_gain_db(frequency)):8.3f}  {bench}")
    rows.append(f"50 kHz re DC {relative:.3f} dB (response)")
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
           captions([dcgain, thd, response], circuits), path)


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


def plot_selftest(runs, circuits, path, shown=4):
    selftest = runs["selftest"]
    table = selftest.table()
    precharge_count(table, expected_after_release=1)
    t, q, test, v1d = need(table, "time", "q", "test", "v1d")
    vdd = float(np.max(test))
    t_test = edge_time(t, test, vdd / 2, True, 0.0)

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

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(2, 1))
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
    bottom.set_xlabel("time (us)")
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
    title = (f"Test mode: {selftest.figure('period_clocks'):.2f} clocks a period ({selftest.figure('fosc_khz'):.2f} kHz) "
             f"over {selftest.figure('periods'):.0f} periods, {selftest.figure('periods_off'):.0f} off")
    finish(figure, top, title, captions([selftest], circuits), path)


DRAW = {"response": plot_response, "spectrum": plot_spectrum, "wakeup": plot_wakeup, "selftest": plot_selftest}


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
    except (RunError, WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
