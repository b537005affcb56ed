"""Block simulations behind the model's parameters, at the corner that signoff gives.

run_blocks(folder) writes three small decks into the folder, runs ngspice on each and returns the
model's Parameters with the block figures they rest on. Every deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so it sees the corner, the seed and the cells of the bench that calls it. A bench
that wants the model's test-mode period at its own corner calls

    parameters = block_parameters(folder)
    period = model.test_period(parameters)
"""
import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import model
from .ideal import UnitSet
from .wave import WaveformError, read_table

CELLS = ("ludra_ota", "ludra_tg", "ludra_swn", "ludra_comp")
SAR_LOAD = Path(__file__).resolve().parents[1] / "benches" / "sar_load.spice"

# Wiring of the drawn first integrator as its extraction shows it, the same figures that the
# second integrator's schematic carries as wire loads (ludra_int2)
WIRE_GROUND_FF = 262.0
WIRE_GROUND_PAIR_FF = 87.0
WIRE_OUTPUT_FF = 333.0
WIRE_OUTPUT_PAIR_FF = 136.0

T_PHASE = model.T_PHASE
VCMI = 0.45

# settling: a large clock's step on the sampled bottom plates, and the held output a load kicks
EVENT = 20e-9
TRANSFER_STEP1 = 0.25
TRANSFER_STEP2 = 0.5
HELD_OUTPUT = 0.5

# comparator: overdrives of alternate sign, so that every strobe flips the decision latch
OVERDRIVES_MV = (-20.0, 20.0, -5.0, 5.0, -1.0, 1.0)
STROBE_PERIOD = 200e-9
FIRST_STROBE = 300e-9


class BlockError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    log: str
    cpu_s: float


@dataclass
class Blocks:
    parameters: model.Parameters
    figures: dict = field(default_factory=dict)
    runs: list = field(default_factory=list)

    @property
    def cpu_s(self):
        return sum(run.cpu_s for run in self.runs)


def mim_units(name, top, bottom, count):
    """One instance a unit, as in the arrays, so that each unit draws its own mismatch."""
    return [f"x{name}_{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85" for k in range(count)]


def both_sides(make):
    return make("p", "n") + make("n", "p")


# Decks

def ota_deck(header, netlist):
    return f"""ludra_ota open loop, switch resistance and unit capacitor
.include {header}
.include {netlist}
.param vcm={{vdd/2}} vcmi={VCMI}

* supplies and bias references
vsup vdd 0 {{vdd}}
vref vref 0 {{vdd}}
iibp ibp 0 dc 10u
iibn vref ibn dc 10u

* differential input on inp alone, so the noise analysis refers to the differential gain
vip inp sipx dc 0 ac 1
bip sipx 0 v = {{vcmi}} + v(dm)/2
bin inn 0 v = {{vcmi}} - v(dm)/2

* dut and load
x1 inp inn outp outn cmc vcmb ibp ibn vdd 0 ludra_ota
clp outp 0 2p
cln outn 0 2p

* servos on cmc and on the input offset that act at DC only
bcm cmx 0 v = v(vcmb) + 10*((v(outp)+v(outn))/2 - {{vcm}})
rcm cmx cmc 1e12
ccm cmc 0 1
bdm dmx 0 v = 0.01*(v(outn) - v(outp))
rdm dmx dm 1e12
cdm dm 0 1

* transmission gate with 10 mV across it, at a swept level
vg g 0 {{vdd}}
vgb gb 0 0
vlev lev 0 {{vcm}}
vta ta lev 5m
vtb tb lev -5m
xtg ta tb g gb vdd 0 ludra_tg

* n switch of the OTA side at vcmi
vsa sa 0 {{vcmi+5m}}
vsb sb 0 {{vcmi-5m}}
xswn sa sb g 0 ludra_swn

* one unit capacitor
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU does not run noise analyses
option sparse
op
let gm_us = @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let cgg_ff = @m.x1.xinp.msky130_fd_pr__pfet_01v8_lvt[cgg]*1e15
let idd_ua = -i(vsup)*1e6
let swn_kohm = 10m/abs(i(vsa))/1k
let vdd_v = v(vdd)
echo "gm_us = $&gm_us"
echo "cgg_ff = $&cgg_ff"
echo "idd_ua = $&idd_ua"
echo "swn_kohm = $&swn_kohm"
echo "vdd_v = $&vdd_v"
ac dec 20 1 1g
let gain = (v(outp) - v(outn))/v(inp, sipx)
let unit = -i(vunit)
wrdata ota_ac.txt real(gain) imag(gain) real(unit) imag(unit)
* one point a summary keeps each device's noise by source
noise v(outp,outn) vip dec 10 1 100meg 1
setplot noise1
set filetype=ascii
write ota_noise.raw
dc vlev 0.4 1.4 0.025
let tg_kohm = 10m/abs(i(vta))/1k
wrdata tg_ron.txt tg_kohm
rusage everything
.endc
.end
"""


def sampled_group(config, group, units, virtual_ground, driven):
    """Sampling units as in the integrators: top plates through an n switch, bottom plates through a gate."""
    def side(s, other):
        top, bottom = f"t{group}{s}_{config}", f"b{group}{s}_{config}"
        return mim_units(f"c{group}{s}_{config}", top, bottom, units) + [
            f"xs{group}{s}_{config} {top} {virtual_ground(s)} son 0 ludra_swn",
            f"xt{group}{s}_{config} {bottom} {driven(s, other)} son soff vdd 0 ludra_tg",
        ]
    return both_sides(side)


def settle_config(config, c_integrating, target, lines):
    """An OTA with its integrating capacitors, wiring, CMFB sense capacitors, bias and DC servos.

    The servos hold the differential output at target and the common mode at vcm before the event,
    and stand still after it. The virtual grounds take their DC through 100 Mohm: with 1 Tohm the
    junctions of the n switches pulled them to 0 V at 125 C.
    """
    c = config
    return [
        f"* {config}",
        f"iibp_{c} ibp_{c} 0 dc 10u",
        f"iibn_{c} vref ibn_{c} dc 10u",
        f"x{c} xn_{c} xp_{c} op_{c} on_{c} cmc_{c} vcmb_{c} ibp_{c} ibn_{c} vdd 0 ludra_ota",
        *both_sides(lambda s, other: mim_units(f"ci{s}_{c}", f"x{s}_{c}", f"o{s}_{c}", c_integrating)),
        *both_sides(lambda s, other: mim_units(f"cs{s}_{c}", f"cmc_{c}", f"o{s}_{c}", 2)),
        f"cwxp_{c} xp_{c} 0 {WIRE_GROUND_FF:g}f",
        f"cwxn_{c} xn_{c} 0 {WIRE_GROUND_FF:g}f",
        f"cwx_{c} xp_{c} xn_{c} {WIRE_GROUND_PAIR_FF:g}f",
        f"cwop_{c} op_{c} 0 {WIRE_OUTPUT_FF:g}f",
        f"cwon_{c} on_{c} 0 {WIRE_OUTPUT_FF:g}f",
        f"cwo_{c} op_{c} on_{c} {WIRE_OUTPUT_PAIR_FF:g}f",
        f"bcm_{c} cmx_{c} 0 v = v(vcmb_{c}) + 10*((v(op_{c})+v(on_{c}))/2 - {{vcm}})",
        f"rcm_{c} cmx_{c} cmc_{c} 1e12",
        f"ccm_{c} cmc_{c} 0 1",
        f"bdm_{c} dmx_{c} 0 v = {target:g} - v(op_{c}) + v(on_{c})",
        f"rdm_{c} dmx_{c} dm_{c} 1e12",
        f"cdm_{c} dm_{c} 0 1",
        f"bxp_{c} sxp_{c} 0 v = {{vcmi}} - v(dm_{c})/2",
        f"rxp_{c} sxp_{c} xp_{c} 1e8",
        f"bxn_{c} sxn_{c} 0 v = {{vcmi}} + v(dm_{c})/2",
        f"rxn_{c} sxn_{c} xn_{c} 1e8",
        *lines,
        "",
    ]


def step_sources(config, step, event, after):
    return [f"vd{s}_{config} d{s}_{config} 0 pwl(0 {{vcm}} {event} {{vcm}} {after} {{vcm{sign * step / 2:+g}}})"
            for s, sign in (("p", 1), ("n", -1))]


def settle_deck(header, netlist, units=UnitSet()):
    """Both OTAs in both phases: a transfer step, and a load that lands on a held output."""
    ns = EVENT * 1e9
    event, after, late, later = (f"{ns + k:g}n" for k in range(4))
    driven = lambda config: (lambda s, other: f"d{s}_{config}")
    q_groups = (("qa", units.c_q_test), ("qb", units.c_q - units.c_q_test))

    # OTA1 in phi2: Cin, Cfb and Cq transfer, Ca samples v1
    t1 = []
    for group, count in (("in", units.c_in), ("fb", units.c_fb)) + q_groups:
        t1 += sampled_group("t1", group, count, lambda s: f"x{s}_t1", driven("t1"))
    t1 += sampled_group("t1", "a", units.c_a, lambda s: "vcmi_node", lambda s, other: f"o{s}_t1")
    t1 += step_sources("t1", TRANSFER_STEP1, event, after)

    # OTA1 in phi1: Cq leaves vcm and samples v1 crossed
    h1 = []
    for group, count in q_groups:
        h1 += both_sides(lambda s, other, group=group, count=count: mim_units(
            f"c{group}{s}_h1", f"t{group}{s}_h1", f"b{group}{s}_h1", count) + [
            f"xs{group}{s}_h1 t{group}{s}_h1 vcmi_node son 0 ludra_swn",
            f"xr{group}{s}_h1 b{group}{s}_h1 vcm_node ron roff vdd 0 ludra_tg",
            f"xt{group}{s}_h1 b{group}{s}_h1 o{other}_h1 kon koff vdd 0 ludra_tg"])

    # OTA2 in phi1: Ca transfers, Cfb samples v2 crossed
    t2 = sampled_group("t2", "a", units.c_a, lambda s: f"x{s}_t2", driven("t2"))
    t2 += sampled_group("t2", "fb", units.c_fb, lambda s: "vcmi_node", lambda s, other: f"o{other}_t2")
    t2 += step_sources("t2", TRANSFER_STEP2, event, after)

    # OTA2 in phi2: the SAR's switch closes on its 2 pF, reset to vcm
    h2 = ["xsar_h2 op_h2 on_h2 kon koff ron vcm_node vdd 0 sar_load"]

    deck = [
        "ludra_ota closed-loop settling with the switched load of each phase",
        f".include {header}",
        f".include {netlist}",
        f".include {SAR_LOAD}",
        f".param vcm={{vdd/2}} vcmi={VCMI}",
        "",
        "* supplies, references and switch drives (r opens at the event, k closes 2 ns later)",
        "vsup vdd 0 {vdd}",
        "vref vref 0 {vdd}",
        "vvcm vcm_node 0 {vcm}",
        "vvcmi vcmi_node 0 {vcmi}",
        "vson son 0 {vdd}",
        "vsoff soff 0 0",
        f"vron ron 0 pwl(0 {{vdd}} {event} {{vdd}} {after} 0)",
        f"vroff roff 0 pwl(0 0 {event} 0 {after} {{vdd}})",
        f"vkon kon 0 pwl(0 0 {late} 0 {later} {{vdd}})",
        f"vkoff koff 0 pwl(0 {{vdd}} {late} {{vdd}} {later} 0)",
        "",
        *settle_config("t1", units.c_i1, 0, t1),
        *settle_config("h1", units.c_i1, HELD_OUTPUT, h1),
        *settle_config("t2", units.c_i2, 0, t2),
        *settle_config("h2", units.c_i2, HELD_OUTPUT, h2),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* The tail is read down to 0.1% of a 60 mV step, below what reltol 2e-3 resolves.",
        "option reltol=1e-5",
        "save op_t1 on_t1 op_h1 on_h1 op_t2 on_t2 op_h2 on_h2",
        f"tran 0.1n {ns + 600:g}n 0 0.5n",
        *(f"let {c} = v(op_{c}) - v(on_{c})" for c in ("t1", "h1", "t2", "h2")),
        "linearize t1 h1 t2 h2",
        "wrdata settle.txt t1 h1 t2 h2",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def comparator_deck(header, netlist, max_step="0.1n"):
    level = lambda overdrive, sign: f"{{vdd/2{sign * overdrive / 2e3:+g}}}"
    points_p, points_n = ["0 {vdd/2}"], ["0 {vdd/2}"]
    last = 0.0
    for k, overdrive in enumerate(OVERDRIVES_MV):
        start = (FIRST_STROBE + k * STROBE_PERIOD - STROBE_PERIOD / 2) * 1e9
        points_p += [f"{start:g}n {level(last, 1)}", f"{start + 1:g}n {level(overdrive, 1)}"]
        points_n += [f"{start:g}n {level(last, -1)}", f"{start + 1:g}n {level(overdrive, -1)}"]
        last = overdrive
    stop = (FIRST_STROBE + len(OVERDRIVES_MV) * STROBE_PERIOD) * 1e9
    return f"""ludra_comp decision time against overdrive
.include {header}
.include {netlist}

* supply, strobe and test
vdd vdd 0 {{vdd}}
vss vss 0 0
vclk clksrc 0 pulse(0 {{vdd}} {FIRST_STROBE * 1e9:g}n 1n 1n {STROBE_PERIOD / 2 * 1e9 - 1:g}n {STROBE_PERIOD * 1e9:g}n)
rclk clksrc clk 1k
vtest testsrc 0 pwl(0 0 100n 0 101n {{vdd}})
rtest testsrc test 1k

* v1 as the comparator sees it: the OTA output through its feedback, 5 kohm and 2 pF
* each level is set 100 ns ahead of its strobe
vinp srcp 0 pwl({' '.join(points_p)})
vinn srcn 0 pwl({' '.join(points_n)})
rinp srcp inp 5k
rinn srcn inn 5k
cinp inp 0 2p
cinn inn 0 2p

* comparator and its logic load
xcomp inp inn clk test q qb vdd vss ludra_comp
cq q 0 20f
cqb qb 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk q xcomp.op xcomp.on inp inn
* A step of 0.1 ns put the decisions within 0.04 ns of a run at 0.02 ns, for a fifth of the time.
tran 0.02n {stop:g}n 0 {max_step}
let vid = v(inp) - v(inn)
let latch = v(xcomp.op) - v(xcomp.on)
wrdata comparator.txt v(clk) v(q) latch vid
rusage everything
.endc
.end
"""


# Running

def run_deck(folder, name, text):
    """Write and run one deck; fail on a simulator error or an unfinished run."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    run = Run(name, log.read_text(errors="replace"), cpu)
    if result.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {result.returncode} (see {log})")
    check_log(run)
    return run


def check_log(run):
    errors = [line.strip() for line in run.log.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)", line)]
    if errors:
        raise BlockError(f"{run.name}: {errors[0]}")
    if "Total analysis time" not in run.log:
        raise BlockError(f"{run.name}: no run-time lines, so the run did not finish")


def logged_run(folder, name):
    log = Path(folder) / f"{name}.log"
    if not log.is_file():
        raise BlockError(f"{log}: no simulator log")
    run = Run(name, log.read_text(errors="replace"), math.nan)
    check_log(run)
    return run


def echoed(run, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", run.log, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{run.name}: {name} printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"{run.name}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{run.name}: {name} is not finite")
    return value


def read_raw(path):
    """An ascii rawfile of real vectors, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such rawfile")
    lines = path.read_text(errors="replace").splitlines()
    try:
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
        names = [line.split("\t")[2] for line in lines[start:stop]]
    except (StopIteration, ValueError, IndexError):
        raise BlockError(f"{path}: not an ascii rawfile") from None
    try:
        values = np.array(" ".join(lines[stop + 1:]).split(), dtype=float)
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if values.size != points * (len(names) + 1):
        raise BlockError(f"{path}: {values.size} values for {points} points of {len(names)} vectors")
    data = values.reshape(points, len(names) + 1)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def table(path, columns):
    try:
        data = read_table(path)
    except WaveformError as error:
        raise BlockError(str(error)) from None
    missing = [column for column in columns if column not in data]
    if missing:
        raise BlockError(f"{path}: missing vectors {', '.join(missing)}")
    return data


# Figures

def ota_figures(folder, run):
    folder = Path(folder)
    figures = {name: echoed(run, name) for name in ("gm_us", "cgg_ff", "idd_ua", "swn_kohm")}

    ac = table(folder / "ota_ac.txt", ("frequency", "real(gain)", "imag(gain)", "real(unit)", "imag(unit)"))
    f = ac["frequency"]
    gain = np.abs(ac["real(gain)"] + 1j * ac["imag(gain)"])
    if gain[0] < 10:
        raise BlockError(f"ota: gain at {f[0]:g} Hz is {gain[0]:.3g}")
    figures["gain_db"] = 20 * math.log10(gain[0])
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise BlockError("ota: the gain does not cross unity")
    k = below[0]
    figures["ugf_mhz"] = 1e-6 * math.exp(np.interp(0, np.log(gain[[k, k - 1]]), np.log(f[[k, k - 1]])))
    at = int(np.argmin(np.abs(f - 1e6)))
    if abs(f[at] / 1e6 - 1) > 1e-6:
        raise BlockError("ota: the ac sweep has no point at 1 MHz")
    figures["unit_ff"] = 1e15 * ac["imag(unit)"][at] / (2 * math.pi * f[at])
    if not 30 < figures["unit_ff"] < 80:
        raise BlockError(f"ota: a unit capacitor of {figures['unit_ff']:.4g} fF")

    # Input-referred noise by source: flicker is the devices' 1/f part, thermal the rest.
    noise = read_raw(folder / "ota_noise.raw")
    if not {"frequency", "onoise_spectrum", "inoise_spectrum"} <= noise.keys():
        raise BlockError("ota_noise.raw: no noise spectra")
    f = noise["frequency"]
    devices = [name for name in noise if re.fullmatch(r"onoise\.m\.x1\.[^.]+\.msky130_\w+", name)]
    flicker = [f"{name}.1overf" for name in devices]
    if not devices or any(name not in noise for name in flicker):
        raise BlockError("ota_noise.raw: no noise by device and source")
    out_total = noise["onoise_spectrum"] ** 2
    if np.max(np.abs(sum(noise[name] ** 2 for name in devices) / out_total - 1)) > 0.01:
        raise BlockError("ota_noise.raw: the devices do not add up to the output noise")
    gain2 = (noise["onoise_spectrum"] / noise["inoise_spectrum"]) ** 2
    out_flicker = sum(noise[name] ** 2 for name in flicker)
    in_flicker = out_flicker / gain2
    in_thermal = (out_total - out_flicker) / gain2
    band = (f >= 1.0) & (f <= 1e6)
    if np.count_nonzero(band) < 40 or np.any(in_thermal[band] <= 0) or np.any(in_flicker[band] <= 0):
        raise BlockError("ota_noise.raw: the noise is not positive from 1 Hz to 1 MHz")
    figures["thermal_v2hz"] = float(np.median(in_thermal[band]))
    figures["flicker_f"] = tuple(float(value) for value in f[band])
    figures["flicker_v2hz"] = tuple(float(value) for value in in_flicker[band])
    figures["thermal_nv"] = 1e9 * math.sqrt(figures["thermal_v2hz"])
    figures["flicker_1khz_nv"] = 1e9 * math.sqrt(np.exp(np.interp(np.log(1e3), np.log(f[band]), np.log(in_flicker[band]))))

    tg = table(folder / "tg_ron.txt", ("v-sweep", "tg_kohm"))
    vcm = echoed(run, "vdd_v") / 2
    level = tg["v-sweep"]
    if level[0] > vcm - 0.4 + 1e-9 or level[-1] < vcm + 0.4 - 1e-9:
        raise BlockError("tg_ron.txt: the sweep misses vcm +/- 0.4 V")
    swing = (level >= vcm - 0.4 - 1e-9) & (level <= vcm + 0.4 + 1e-9)
    figures["tg_kohm"] = float(np.max(tg["tg_kohm"][swing]))
    return figures


def settle_figures(folder):
    """Closed-loop time constant and what is left at the end of the phase, for each OTA and phase.

    The time constant is the slope of the error's logarithm between 3% and 0.1% of the step (or
    of the held output), after the last time that the error stood above 3%, where slewing is over.
    A loop too slow to reach 3% within the phase is read on the rest of the record.
    """
    data = table(Path(folder) / "settle.txt", ("time", "t1", "h1", "t2", "h2"))
    t = data["time"]
    figures = {}
    for name, held in (("t1", False), ("h1", True), ("t2", False), ("h2", True)):
        v = data[name]
        before = v[np.searchsorted(t, EVENT - 1e-9)]
        final = v[-1]
        scale = abs(before) if held else abs(final - before)
        if scale < 1e-2:
            raise BlockError(f"settle {name}: a step of {scale * 1e3:.3g} mV")
        error = np.abs(v - final) / scale
        end = np.searchsorted(t, EVENT + T_PHASE)
        if end >= len(t):
            raise BlockError(f"settle {name}: the record ends within the phase")
        large = np.nonzero((t > EVENT) & (error >= 0.03))[0]
        if len(large) == 0:
            raise BlockError(f"settle {name}: the load or the step did not move the output")
        window = (t > t[large[-1]]) & (error > 1e-3)
        if np.count_nonzero(window & (t <= t[end])) >= 10:
            window &= t <= t[end]
        if np.count_nonzero(window) < 10:
            raise BlockError(f"settle {name}: no exponential tail in the record")
        slope, _ = np.polyfit(t[window], np.log(error[window]), 1)
        if slope >= 0:
            raise BlockError(f"settle {name}: the error does not decay")
        figures[f"tau_{name}_ns"] = -1e9 / slope
        figures[f"residual_{name}"] = float(error[end])
    return figures


def crossing(t, y, level):
    above = np.nonzero(y > level)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    k = above[0]
    return float(np.interp(level, [y[k - 1], y[k]], [t[k - 1], t[k]]))


def comparator_figures(folder):
    """Decision time at each overdrive: the latch nodes vdd/2 apart, plus the decision latch's delay.

    The latch nodes part whichever way the decision goes, so an offset of a mismatch sample does not
    lose a point; the decision latch's delay is read on the 20 mV strobes, which it always follows.
    """
    data = table(Path(folder) / "comparator.txt", ("time", "v(clk)", "v(q)", "latch", "vid"))
    t, clk, q, latch = data["time"], data["v(clk)"], data["v(q)"], data["latch"]
    vdd = float(np.max(clk))
    times, delays = [], []
    for k, overdrive in enumerate(OVERDRIVES_MV):
        strobe = FIRST_STROBE + k * STROBE_PERIOD
        window = (t > strobe - 5e-9) & (t < strobe + STROBE_PERIOD / 2 - 5e-9)
        if np.count_nonzero(window) < 10:
            raise BlockError(f"comparator: the record misses the strobe at {strobe * 1e9:g} ns")
        tw, qw = t[window], q[window]
        start = crossing(tw, clk[window], vdd / 2)
        decided = crossing(tw, np.abs(latch[window]), vdd / 2)
        if start is None or decided is None:
            raise BlockError(f"comparator: no decision at {overdrive:+g} mV")
        times.append(decided - start)
        if abs(overdrive) >= 20:
            high = overdrive > 0
            flipped = crossing(tw, qw if high else vdd - qw, vdd / 2)
            if flipped is None or (qw[-1] > vdd / 2) != high:
                raise BlockError(f"comparator: q did not follow {overdrive:+g} mV")
            delays.append(flipped - decided)
    times = np.array(times) + np.mean(delays)
    overdrives = np.abs(np.array(OVERDRIVES_MV)) * 1e-3
    tau, t0 = np.polyfit(np.log(1.0 / overdrives), times, 1)
    if tau <= 0:
        raise BlockError("comparator: the decision time does not grow as the overdrive falls")
    figures = {"t0_ns": t0 * 1e9, "tau_ns": tau * 1e9, "sr_delay_ns": float(np.mean(delays)) * 1e9}
    for value, overdrive in zip(times, OVERDRIVES_MV):
        figures[f"tdec_{'p' if overdrive > 0 else 'n'}{abs(overdrive):g}mv_ns"] = value * 1e9
    return figures


def header_temperature(header):
    found = re.findall(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BlockError(f"{header}: {len(found)} .temp lines")
    return float(found[0]) + 273.15


def check_cells(netlist):
    text = Path(netlist).read_text()
    missing = [cell for cell in CELLS if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
    if missing:
        raise BlockError(f"{netlist}: no subcircuit {', '.join(missing)}; the bench must list {', '.join(CELLS)}")


# Parameters

def parameters_from(folder, header, runs, seed=None):
    """The model's parameters from the block runs' outputs in folder."""
    figures = {f"ota_{name}": value for name, value in ota_figures(folder, runs[0]).items()}
    figures.update(settle_figures(folder))
    figures.update({f"comparator_{name}": value for name, value in comparator_figures(folder).items()})

    c_unit = figures["ota_unit_ff"] * 1e-15
    c_parasitic = (figures["ota_cgg_ff"] + WIRE_GROUND_FF + 2 * WIRE_GROUND_PAIR_FF) * 1e-15
    r_sample = (figures["ota_tg_kohm"] + figures["ota_swn_kohm"]) * 1e3
    capacitors = model.drawn_capacitors(int(seed)) if seed is not None else model.Capacitors()
    gain = 10 ** (figures["ota_gain_db"] / 20)
    # A decision counts in its own clock when the steered references still settle on Cin to e^-10.
    available = T_PHASE - 10 * r_sample * capacitors.c_in * c_unit
    parameters = model.Parameters(
        capacitors=capacitors,
        c_unit=c_unit,
        temperature=header_temperature(header),
        gain1=gain,
        gain2=gain,
        c_parasitic1=c_parasitic,
        c_parasitic2=c_parasitic,
        tau_transfer1=figures["tau_t1_ns"] * 1e-9,
        tau_hold1=figures["tau_h1_ns"] * 1e-9,
        tau_transfer2=figures["tau_t2_ns"] * 1e-9,
        tau_hold2=figures["tau_h2_ns"] * 1e-9,
        residual_transfer1=figures["residual_t1"],
        residual_hold1=figures["residual_h1"],
        residual_transfer2=figures["residual_t2"],
        residual_hold2=figures["residual_h2"],
        r_sample=r_sample,
        ota_thermal=figures["ota_thermal_v2hz"],
        ota_flicker_f=figures.pop("ota_flicker_f"),
        ota_flicker_v2hz=figures.pop("ota_flicker_v2hz"),
        decision_t0=figures["comparator_t0_ns"] * 1e-9,
        decision_tau=figures["comparator_tau_ns"] * 1e-9,
        decision_available=available,
    )
    return Blocks(parameters, figures, runs)


def signoff_files(header=None, netlist=None):
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"no such file: '{path}' (from SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    return header, netlist


def run_blocks(folder, header=None, netlist=None, seed=None):
    """Run the block decks in folder at the corner of header, and read the model's parameters."""
    header, netlist = signoff_files(header, netlist)
    check_cells(netlist)
    if seed is None:
        seed = os.environ.get("SIGNOFF_SEED") or None
    runs = [run_deck(folder, "ota", ota_deck(header, netlist)),
            run_deck(folder, "settle", settle_deck(header, netlist)),
            run_deck(folder, "comparator", comparator_deck(header, netlist))]
    return parameters_from(folder, header, runs, seed)


def read_blocks(folder, seed=None):
    """Parameters from a folder where run_blocks ran before (a model-bench run folder)."""
    folder = Path(folder)
    runs = [logged_run(folder, name) for name in ("ota", "settle", "comparator")]
    return parameters_from(folder, folder / "header.spice", runs, seed)


def block_parameters(folder, header=None, netlist=None, seed=None):
    """The model's parameters at the corner of the header, from block runs in folder."""
    return run_blocks(folder, header, netlist, seed).parameters
