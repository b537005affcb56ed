# Ludra

Ludra is a switched-capacitor second-order Butterworth low-pass filter IP for SKY130: 50 kHz
corner, 2 MHz clock, 1.62 to 1.98 V, -40 to 125 C. It sits in front of a housekeeping SAR and
drives its 2 pF sampling capacitor, powers down between readings with every branch from vdd cut (a
reference current left on still flows into ibias), and is ready within 50 us of enable. In test
mode the input is disconnected and a latched comparator closes a relay loop around the first
integrator, so the biquad oscillates near its pole frequency. A small synchronous judge counts
clocks over 16 periods of that oscillation and raises done and pass for a production tester.

Every block is transistors from the kit. The first integrator (ludra_int1) is drawn by a
klayout.db script, passes DRC and LVS, and every whole-filter testbench simulates it from its
extracted netlist; the rest of the filter is simulated from its schematic. The judge is
synthesisable SystemVerilog (rtl/ludra_judge.sv), run in the test-mode testbench under Icarus
through ngspice's d_cosim and taken through the stock OpenROAD flow. A Python model of the filter
(ludra/model.py), whose parameters come from block simulations at each corner, gives the noise
estimate and a check of the transistor figures. The datasheet is doc/datasheet.md.

## Block diagram

```
                     ludra_int1 (drawn)                      ludra_int2
           +-----------------------------------+   +-----------------------------+
 inp,inn --+-[TG]- Cin 12u --+                 |   |                             |
 trefp/n --+-[TG]-(test)-----+--> OTA1 --+-----+---+-[TG]- Ca 15u --> OTA2 --+---+--> outp,outn
           |  v2 -[TG]- Cfb 12u -+   CI1 65u     v1 |                 CI2 125u |   |   (SAR: TG + 2 pF)
           |  v1 -[TG]- Cq 13u (8u in test) -+       |                          |   |
           +-------------------------------|---+   +--------------------------|--+
                                           |                                  |
                 ludra_comp (preamp+StrongARM+latch) <-- v1    Cfb samples v2 <+
                         |
                         +--> cmp --> ludra_judge --> done, pass
                                        ^   ^
                          clk, rst_n ---+   +--- lim_lo[10:0], lim_hi[10:0]
   clk, en, bok, test --> ludra_clkgen: phi1/phi2 with early phases, ready count, precharge, strobe
   ibias 10 uA ----> ludra_bias: OTA currents, vcm, vcmi, power-down, bias valid (bok)
```

Capacitors are in units of 50 fF (cap_mim_m3_1, one instance a unit). Integrator 1 samples in
phi1 and transfers in phi2, integrator 2 the other way round; the SAR samples the output in phi2.
Each OTA is a fully differential folded cascode with a PMOS input pair and a switched-capacitor
CMFB. The ideal z-domain response of the unit set (a model, `python3 -m ludra.ideal`) is -3.00 dB at
50 kHz with f0 = 50.1 kHz and Q = 0.705. In test mode Q = 1.17 and the ideal relay loop
oscillates at 46 clocks.

## Results

All figures come from one run of `.ci/run` in a fresh clone of commit eddeb2f, every row at every
corner and mismatch sample. "int1 extracted" is the whole filter with ludra_int1 from its
extracted layout and every other block from its schematic, which is how every whole-filter
testbench runs. "Extracted" is ludra_int1 alone from its layout. "Model" is the Python model with
its parameters from that corner's block simulations (the ludra_ota, ludra_tg, ludra_swn and
ludra_comp schematics). "RTL" and "flow" are the judge in Icarus and after the stock flow.

| row | limit | view | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_gain | -0.3 to 0.3 dB | int1 extracted | 0.0039 | -0.0041 | 0.0006 | 0.0039 |
| gain_50k | -3.25 to -2.75 dB | int1 extracted | -2.909 | -2.917 | -2.954 | -2.903 |
| lowpass_typ | -3.25 to -2.75 dB | int1 extracted | -2.909 | | | |
| thd | at most -55 dBc | int1 extracted | -83.0 | -77.2 | -86.1 | -85.0 |
| wake_up | at most 50 us | int1 extracted | 31.2 | 32.2 | 31.7 | 36.7 |
| start_up | at most 50 us | int1 extracted | 24.7 | 31.2 | 25.7 | 23.7 |
| pm_ota1 | at least 60 deg | int1 extracted | 86.0 | 87.6 | 86.6 | 85.5 |
| pm_ota2 | at least 60 deg | int1 extracted | 88.3 | 90.9 | 89.1 | 87.6 |
| pm_cmfb1 | at least 60 deg | int1 extracted | 87.8 | 88.5 | 87.4 | 87.9 |
| pm_cmfb2 | at least 60 deg | int1 extracted | 90.0 | 87.7 | 90.9 | 89.6 |
| int1_pm_ota1 | at least 60 deg | extracted | 86.0 | 87.6 | 86.7 | 85.5 |
| i_active | at most 320 uA | int1 extracted | 165.5 | | | |
| i_powerdown | at most 3 uA | int1 extracted, judge cells | | | | 0.401 |
| noise | at most 200 uVrms | model | 151.2 | 128.9 | 159.2 | 176.2 |
| selftest_pass | 1 | int1 extracted, judge RTL | 1 | 1 | 1 | 1 |
| model_fosc | at most 3 % | model against int1 extracted | 0 | 0 | 0 | 0.73 |
| logic_bench (failures) | 0 | RTL | 0 | | | |
| logic_cases | at least 6 | RTL | 17 | | | |
| logic_reset (unknown bits) | 0 | RTL | 0 | | | |
| flow_violations | 0 | flow | 0 | | | |
| flow_setup_slack | at least 0 ns | flow | 396.2 | | | |
| flow_hold_slack | at least 0 ns | flow | 0.13 | | | |
| tg_ron_swing (own) | at most 10 kohm | schematic | 0.87 | 2.71 | 1.39 | 0.39 |
| vicm_release (own) | at most 30 mV | int1 extracted | 5.3 | 11.9 | 9.4 | 11.0 |
| vicm_release_late (own) | at most 30 mV | int1 extracted | 5.4 | 11.9 | 9.5 | 11.0 |
| selftest_periods (own) | 0 | int1 extracted | 0 | 0 | 0 | 0 |

Over the mismatch samples at tt (six for the filter rows, four in test mode) the same run gave
dc_gain 0.0022 to 0.0077 dB, gain_50k -2.920 to -2.910 dB, thd -86.7 to -83.4 dBc, and pass in
all four test-mode samples with periods of 45 to 46 clocks (counts 720 to 736) and no period off;
the untrimmed output offset is 10.8 mV at three sigma. The flow figures are the worst over the
slow and fast Liberty corners, and the logic and flow rows are judged once. The stretch rows
thd_stretch (at most -66 dBc) and wake_up_stretch (at most 40 us) are met, at -77.2 dBc
(ss_cold) and 36.7 us (ff_hot) at their worst corners. Every whole-filter bench runs at ngspice's
truncation tolerance trtol 10 (Run times); the CI run of c53a42b, the same circuits at trtol 7,
gave the same verdicts with thd -85.1 / -82.2 / -85.3 / -82.6 dBc, wake_up 31.7 us at ff_hot,
start_up 26.7 us at ss_cold and i_powerdown 0.307 uA; the others moved less (vicm_release by at
most 1.1 mV, the test-mode counts by at most 3 clocks, dc_gain and gain_50k by at most 0.004 dB;
design notes, Simulation, the truncation tolerance). Per-run figures of the test mode are in the
datasheet.
int1_pm_ota1 comes from benches/int1_loops.sp, a loop bench of the extracted ludra_int1 alone with
its next stage and its bias built in the deck, and pm_ota1 from the whole-filter loops bench: both
gave 85.97 deg at tt.

The model beside the transistors, in the same run, as a check of the model outside the rows:

| figure | view | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DC gain (dB) | int1 extracted | 0.0039 | -0.0041 | 0.0006 | 0.0039 |
| DC gain (dB) | model | -0.0036 | -0.0031 | -0.0050 | -0.0058 |
| gain at 50 kHz (dB) | int1 extracted | -2.909 | -2.917 | -2.954 | -2.903 |
| gain at 50 kHz (dB) | model | -3.008 | -3.008 | -3.011 | -3.009 |
| test-mode period (clocks) | int1 extracted | 46 | 46 | 46 | 45.7 |
| test-mode period (clocks) | model | 46 | 46 | 46 | 46 |
| f0 (kHz), Q | model | 50.03, 0.705 | 50.05, 0.705 | 49.87, 0.707 | 49.99, 0.706 |

The model's gain at 50 kHz sits 0.06 to 0.11 dB below the transistors' over the corners: its
block runs take the schematic, and the extraction of ludra_int1 moved gain_50k from -3.003 to
-2.910 dB at tt (design review, R26). The model's noise is the row noise. Its test-mode period
is judged against the transistors' by the row model_fosc. `make records` (doc/records.md) runs the
model's test loop over 1,000 fixed-seed capacitor mismatch draws at each corner and a long output
spectrum.

## Two commands

On a fresh machine with the tools of the kit (ngspice, Magic, netgen, KLayout with $PYTHON_EXE,
Icarus Verilog, Yosys, OpenROAD with its flow scripts in $FLOW_HOME, signoff, Python 3 with pip):

```
make -j8 typical     # every bench once at tt, figures printed
make test            # the tests of the measurement code, the model and the plots
```

Both install the Python packages of requirements.txt first; `make typical` draws ludra_int1 and
writes the judge as the kit's cells first. Each bench writes to its own folder under
build/typical/ and ends with a line per row. In a fresh clone of eddeb2f with an empty HOME, on
this machine of 8 cores, `make -j8 typical` took 758 s (12.6 minutes) and exited with 0, every
row at tt met (26 rows). Every bench but selftest was done within about 240 s (supply the last);
the selftest run at tt, 745 CPU-seconds on one core, is the rest of the wall time. Before the
truncation tolerance went to 10, a fresh clone of a commit with the same circuits at trtol 7
(not on main) took 1,024 s (17.1 minutes), and before the comparator's preamplifier, with the
pulse clock in the test-mode deck, 1,510 s (e7a2502) (design notes, Simulation, the main command
over its 15 minutes).

Other jobs: `make signoff` runs both sign-offs as CI does, `make bench B=thd C=ss_cold` one bench
at one corner, `make records` the model's long records (doc/records.md), `make plots` the
datasheet's plots from the runs of `make typical`, `make crossings` the block benches at the
specification's crossings (doc/crossings.md). `.ci/run` is the CI script.

## Sign-off

Sign-off needs `signoff`, installed on the machine (see `signoff help`). `signoff run
signoff/ludra.toml` simulates every row of the specification at every corner and mismatch sample,
plants the faults, and ends with one line; `signoff run signoff/ludra_int1.toml` does the same
for the drawn first integrator with DRC and LVS. Only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed stands on the pending list, signoff/pending, which CI
prints with its reasons.

The specification's limits are in signoff/ludra.limits.toml and signoff/ludra_int1.limits.toml,
equal copies of the locked files. signoff/ludra.toml lists the cells (ludra_int1 with its
layout), benches and faults and adds the project's own rows (tg_ron_swing, vicm_release,
vicm_release_late, selftest_periods and selftest_periods_mismatch). The planted faults are three
cascode slips in ludra_ota aimed at pm_ota2, a slip of the OTA's NMOS sinks aimed at the model's
noise, a judge that counts 15 periods aimed at the logic bench, and
a layout slip of ludra_int1 caught by LVS. In the fault run of `.ci/run` on eddeb2f the sink slip
raised the model's noise to 268.8 to 330.3 uVrms over the corners, the 15-period judge gave 37
failures in the logic bench, and the cascode slips ten times wider and longer
(ota_cascode_area) and ten times wider and six times longer (ota_cascode_wide) brought pm_ota2 to
17.5 to 21.3 and 42.7 to 45.8 deg, all caught. Both folding cascodes 10 um long
(ota_cascode_length) gave 71.6 to 73.7 deg against 87.6 to 90.9 without the slip, no catch, and
that case stands on the pending list as a miss. The run ended SIGNOFF PASS for ludra_int1 and
SIGNOFF OPEN for the whole filter.

The locked limits now hold four rows that the run of eddeb2f did not have; each stands on the
pending list with its reason. The programmable corner's two (selftest_div2, gain_fc_div8) fail
because the corner is not built. The wake-up and start-up over mismatch at the extreme corners
(wake_up_mismatch, start_up_mismatch) are not met (datasheet, Power-down and wake-up); their 18
runs were not in the CI run of eddeb2f, so the run times below leave them out.

## Run times

Each whole-filter bench prints its simulated time and the CPU time of its run (cpu_s). CPU
seconds in the CI run of eddeb2f, eight runs sharing the eight cores:

| bench | simulated | CPU s at tt | CPU s, all runs |
|---|---|---|---|
| selftest | 411 us, stopped once done rises | 1,007 | 8,379 (8 runs) |
| thd | 145 us | 161 | 1,936 (10) |
| response | 100 us | 138 | 1,420 (10) |
| dcgain | 85 us | 123 | 1,223 (10) |
| supply, with the judge's cells | 60 us | 246 | 486 (2) |
| startup | 80 us | 98 | 517 (4) |
| wakeup | 80 us | 94 | 484 (4) |
| wakeup_late | 80 us | 97 | 455 (4) |
| flow (stock OpenROAD flow) | | 126 | 126 (1) |
| loops | AC | 20 | 117 (4) |
| model (block runs) | | 8 | 32 (4) |
| logic (Icarus) | | 0.2 | 0.2 (1) |

The run took 2,135 s (35.6 minutes) of wall time, within the 45 that CI is to take. The whole
filter's benches took about 15,200 CPU-seconds, of which the eight selftest runs took 8,379; the
selftest run at ss_cold, 1,737 CPU-seconds, is the longest, as every bench takes about twice the
Newton iterations at ss_cold that it takes at tt. Every whole-filter bench runs at trtol 10, where
ngspice's default is 7: on 60 us of the test-mode deck that took 29% off the Newton iterations at
tt and at ss_cold, and over the whole selftest run at tt 394,235 iterations against 516,924. The
CI run of c53a42b, the same circuits at trtol 7, took 4,225 s (70.4 minutes), over the 45, with
the same verdicts: about 31,600 CPU-seconds in all, its selftest run at ss_cold 3,550, with dev
runs beside it from its 40th minute on. In that run the eight runs sharing the cores took 3.66 ms a Newton iteration at tt, twice what one run alone takes
on this machine (1.78 ms), against 2.55 ms in the run of eddeb2f, so CI's wall time moves with
the machine as well as with the iterations (design notes, Simulation: the truncation tolerance;
CI over its 45 minutes). The test-mode deck runs on the rounded clock of the other benches since
the comparator got its preamplifier, which takes the StrongARM's gates to the rails so that its
decided latch has one state only; with the 2 ns pulse clock that it needed before it took 807,079
Newton iterations at tt (design notes, Comparator and clock generator). ngspice lowers trtol to
1 in any deck that holds an XSPICE device, which doubled the selftest run with the judge in
d_cosim (3,887 CPU-seconds at tt in a dev run); the deck sets xtrtol to the value of every other
whole-filter bench (design notes, Simulation).

## Where the rest lives

| folder | what |
|---|---|
| cells/ | one SPICE subcircuit a block: ludra_ota, ludra_cmfb, ludra_tg, ludra_swn, ludra_cap1, ludra_cap2, ludra_bias, ludra_clkgen, ludra_comp, and the levels ludra_int1, ludra_int2, ludra_top |
| rtl/ | the judge, ludra_judge.sv |
| tb/ | the judge's self-checking Icarus testbench, its reference model and the logic bench's runner |
| flow/ | the stock OpenROAD flow's configuration and constraints for the judge, and the flow bench |
| layout/ | the klayout.db script of ludra_int1 and the script of its picture |
| benches/ | plain ngspice decks: the whole-filter benches, loops, the block benches, and the judge's d_cosim wrapper |
| ludra/ | the model (model.py) and its block runs (blocks.py), the measurement code run as each bench's post, the command benches of the model and the self-test, the ideal unit-set response |
| tools/ | generators: the capacitor arrays (`make cells`), the judge as the kit's cells (`make judge`), the datasheet's plots (`make plots`) |
| tests/ | tests of the measurement code, the model and the plots; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | the datasheet, design notes (each failure met and its fix), the review table, the judge's description, the crossings, the model's records and the plots |
