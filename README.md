# Ludra

Ludra is a switched-capacitor second-order Butterworth low-pass filter IP for SKY130: 50 kHz
corner, 2 MHz clock, 1.62 to 1.98 V, -40 to 125 C. It sits in front of a housekeeping SAR and
drives its 2 pF sampling capacitor, powers down completely between readings, and is ready within
50 us of enable. In test mode the input is disconnected and a latched comparator closes a relay
loop around the first integrator, so the biquad oscillates near its pole frequency; a counter on
the clock (the judge, not built yet) is to judge that frequency for a production tester.

Every block is transistors from the kit. The first integrator (ludra_int1) is drawn by a
klayout.db script, passes DRC and LVS, and every whole-filter bench simulates it from its
extracted netlist; the rest of the filter is simulated from its schematic. The Python model and
the judge are not built yet.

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
                 ludra_comp (StrongARM + SR latch) <-- v1      Cfb samples v2 <+
                         | cmp (also a top-level output)
   clk, en, bok, test --> ludra_clkgen: phi1/phi2 with early phases, ready count, precharge, tact, strobe
   ibias 10 uA ----> ludra_bias: OTA currents, vcm, vcmi, power-down, bias-valid bok
```

Capacitors are in units of 50 fF (cap_mim_m3_1, one instance a unit). Integrator 1 samples in
phi1 and transfers in phi2, integrator 2 the other way round; the SAR samples the output in phi2.
Each OTA is a fully differential folded cascode with a PMOS input pair and a switched-capacitor
CMFB. The ideal z-domain response of the unit set (`python3 -m ludra.ideal`): -3.00 dB at
50 kHz, f0 = 50.1 kHz, Q = 0.705; in test mode Q = 1.17 and the ideal relay loop oscillates at
46 clocks.

## Results

Figures of the whole filter on the schematic with ludra_int1 extracted, from the run of `.ci/run`
in a fresh clone of commit 35c63dc (every row at every corner and sample; the run of bf98a08, with
the same whole-filter circuits, gave the same figures):

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| dc_gain | dcgain.gain_db | -0.3 to 0.3 dB | 0.0033 | -0.0049 | 0.0006 | 0.0037 |
| gain_50k | response.g50k_db | -3.25 to -2.75 dB | -2.910 | -2.933 | -2.954 | -2.902 |
| thd | thd.thd_dbc | at most -55 dBc | -89.5 | -75.9 | -83.6 | -81.1 |
| wake_up | wakeup.wake_us | at most 50 us | 31.7 | 34.2 | 31.7 | 31.7 |
| start_up | startup.ready_us | at most 50 us | 24.7 | 26.7 | 25.2 | 28.7 |
| pm_ota1 | loops.pm1_deg | at least 60 deg | 86.1 | 87.8 | 86.7 | 85.6 |
| pm_ota2 | loops.pm2_deg | at least 60 deg | 88.4 | 91.0 | 89.2 | 87.7 |
| pm_cmfb1 | loops.pmcm1_deg | at least 60 deg | 86.2 | 88.6 | 86.5 | 86.1 |
| pm_cmfb2 | loops.pmcm2_deg | at least 60 deg | 90.0 | 91.6 | 90.9 | 89.7 |
| i_active | supply.iactive_ua | at most 320 uA | 164.7 | | | |
| i_powerdown | supply.ipd_ua | at most 3 uA | | | | 0.079 |
| vicm_release (own) | wakeup.vicm_err_mv | at most 30 mV | 2.2 | 10.7 | 5.9 | 6.5 |
| vicm_release_late (own) | wakeup_late.vicm_err_mv | at most 30 mV | 2.8 | 11.8 | 6.0 | 7.5 |

Over the six mismatch samples at tt the same run gave dc_gain -0.0015 to 0.0065 dB, gain_50k
-2.925 to -2.906 dB and thd -90.9 to -82.3 dBc.

## Test mode

The selftest bench raises test at 18 us, after the release at every corner, and runs 439 us. It
prints the period in clocks, fosc_khz, the amplitudes of v1 and v2, and periods_off, the number
of periods more than one clock from the median, held at 0 by the project's rows selftest_periods
(every corner) and selftest_periods_mismatch (four samples). The run of `.ci/run` in a fresh
clone of commit 35c63dc (ludra_int1 extracted, the rest schematic, the bench's 2 ns pulse clock)
gave:

| run | period (clocks) | fosc (kHz) | periods off | v1, v2 peak (mV) | CPU s |
|---|---|---|---|---|---|
| tt | 46 | 43.48 | 0 | 703, 568 | 2,199 |
| ss_cold | 46 | 43.48 | 0 | 701, 567 | 2,288 |
| ss_hot | 46 | 43.48 | 0 | 696, 565 | 2,156 |
| ff_hot | 46 | 43.48 | 0 | 705, 570 | 2,456 |
| tt, sample 1 | 45 | 44.44 | 0 | 704, 569 | 2,333 |
| tt, sample 2 | 45 to 46 | 43.96 | 0 | 703, 569 | 2,300 |
| tt, sample 3 | 46 | 43.48 | 0 | 703, 569 | 2,191 |
| tt, sample 4 | 45 to 46 | 43.96 | 0 | 703, 569 | 2,251 |

The ideal loop gives 46 clocks, as every corner now does. Before the comparator's latch nodes
got their capacitors the count moved from 44 to 46 over the corners and, with a leaner
flip-flop or a layout trial, some samples had periods two clocks off the median: the latch
decided within time steps far longer than its regeneration (design notes).

The selftest run is the longest of all: at tt it is the whole wall time of the main command. It
keeps the pulse clock, because with the rounded clock of the other benches a long time step can
swap the StrongARM's decided state. Three attempts to bring it to half its CPU time at tt, with the
tolerances unchanged, failed, and the deck is unchanged: the best correct candidate cost 2% more
than today's deck (Run times; design notes, Simulation, the test-mode run at half its CPU time).

## The drawn first integrator

layout/ludra_int1.py draws ludra_int1 with klayout.db (`make layout` writes
build/gds/ludra_int1.gds; `make layout-png` draws the picture below). All transistors sit in one
row under a channel of met3 tracks, one track a net, and the capacitor array stands above it.

![ludra_int1](doc/ludra_int1_layout.png)

- The capacitor array is 14 by 15 units in a ring of dummy units whose plates are both on vss. The
  units of Cin, Cfb, Cq (fixed and test parts), CI1 and the CMFB capacitors are spread
  symmetrically about the centre in both axes, with the p side's top-plate spines on the left and
  the n side's on the right. Odd counts cannot centre exactly: the test part of Cq sits 0.1 pitch
  off centre and CI1 0.04.
- The OTA's input pair is interdigitated ABBA four times on a shared tail; sinks and top sources
  are ABBA, and the cascodes are interdigitated. The p-side switch strips are mirrored to make the
  n side.
- signoff/ludra_int1.toml (kind analog) checks it: zero DRC errors in KLayout's deck and in
  Magic's full rules, and an LVS match in netgen. With the CMFB shielded, `signoff run
  signoff/ludra_int1.toml` reported an area of 98,975 um2 and 4,639 fF of extracted wiring
  (96,093 um2 and 4,511 fF before), and the planted layout fault was caught by LVS.
- Its one row, int1_pm_ota1, runs benches/int1_loops.sp, a loop bench of the extracted
  integrator alone. The second integrator's sampling switches and Ca and the comparator's input
  pair are kit devices in the deck, and the bias lines and references are sources behind the
  impedances that ludra_bias shows at its pins, so signoff judges the row on the extraction. It
  gave 86.1 deg at tt, 87.8 at ss_cold, 86.8 at ss_hot and 85.6 at ff_hot, against at least 60,
  in the CI run of 35c63dc (extraction); in the same run the whole-filter loops bench, with
  ludra_int1 extracted and the rest schematic, gave the same 86.1 deg at tt.
- Left open: the extraction moved gain_50k from -3.003 dB (schematic) to -2.910 dB at tt, and
  from -3.012 to -2.902 dB at the worst corner, so 0.1 dB of the 0.25 dB allowance goes to
  wiring. The long side-by-side tracks of the routing channel are the first suspect. It is not
  repaired, as it is within the limit; it is to be taken up when the whole filter is drawn.

## Power-up

In power-down, and until the bias is valid, the integrators are precharged: the OTA-side plates
sit at vcmi and the outputs at vcm. ludra_bias raises bok once the reference current flows and vcm
and vcmi have settled, and the clock generator, whose ready count and test synchroniser are
cleared while en or bok is low, releases the precharge two to three clocks after bok. ibias and en
can come in either order. bok is a latch, set when three checks pass together for about 300 ns
and cleared while en is low or the reference current is missing:

| check | passes when |
|---|---|
| reference current | a half unit of the ibias mirror (1.25 uA) pulls nobias below a weak pull-up |
| vcm buffer | its input pair carries 15% to 85% of its tail, so the buffer no longer slews |
| vcmi buffer | its input pair is balanced within 10% (2.25 to 2.75 uA of 5 uA) |

The vcmi check does most of the work. While the precharge is on, about 20 pF of integrating
capacitors tie vcm to vcmi, so as long as vcm moves the vcmi buffer carries the current and bok
stays low. That holds through a supply ramp too, where vcm follows vdd/2. The window references
go off about 300 ns after bok is set, so the detector adds about 0.3 uA in operation.

The wakeup_late bench steps ibias in 5 us after en. Both wake-up benches print the OTA input
common mode at release against its settled level (vicm_err_mv), held by the project's rows
vicm_release and vicm_release_late within 30 mV. In the drawn first integrator the phase lines
once coupled into the CMFB's floating node cmc (9 fF from phi1), which held v1's common mode
95 mV above vcm in phi2; the second integrator samples v1 then, and by charge balance its summing
node settles at vcmi + 0.8 (vcm - v1cm), so vicm_err was 89 mV at tt. The layout now shields the
CMFB's risers and tracks with vss, and the CMFB's switches to cmc and vcmb are 0.42 um wide
(design notes). In `signoff sim signoff/ludra.toml wakeup wakeup_late` at tt, ss_cold and ff_hot
(ludra_int1 extracted, the pulse clock of that time) vicm_err was 7.5, 5.7 and 15.2 mV in wakeup
and 7.6, 6.4 and 15.2 mV in wakeup_late; ss_hot was not run there. The CI run in Results, with
the rounded bench clock, gives 2.2 to 11.8 mV at all four corners.

## Crossings

Before the corners count as closed, each block bench runs once at the crossings that the
specification's ranges allow, outside CI: `make crossings` runs the nine block benches of
crossings/ludra_crossings.toml at four corners, two runs at a time, and leaves the figures in
build/crossings/spec/table.md and values.csv. The passives-against-transistors corners are taken
at 1.62 V, slow with -40 C (threshold highest, so switch resistance and headroom are worst, and low
resistors put vcmi lowest) and fast with 125 C (least mobility and most leakage, and high resistors
put vcmi highest).

| corner | process | res, cap | vdd | temp |
|---|---|---|---|---|
| ss_cold | ss | high | 1.62 V | -40 C |
| ff_hot_low | ff | low | 1.62 V | 125 C |
| ss_passives_low | ss | low | 1.62 V | -40 C |
| ff_passives_high | ff | high | 1.62 V | 125 C |

The table comes from one run of `make crossings` on commit 3363e08 (schematic, every block as it
is today, the hand-written clock generator and the comparator with its latch capacitors).

| row | limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| ota_pm (ota_ac.pm_deg) | at least 60 deg | 85.5 | 85.1 | 85.5 | 85.1 |
| tg_ron_swing (tg_ron.ron_max_kohm) | at most 10 kohm | 2.71 | 0.90 | 2.71 | 0.90 |
| clk_nonoverlap (clkgen_phases.gap_ns) | at least 0 ns | 8.89 | 7.23 | 8.89 | 7.23 |
| clk_test_entry (clkgen_phases.tact_ok) | 1 | 1 | 1 | 1 | 1 |
| ota_ugf (ota_ac.ugf_mhz) | | 14.3 | 9.9 | 14.3 | 9.9 |
| ota_gain (ota_ac.dc_gain_db) | | 69.6 | 68.7 | 69.6 | 68.7 |
| ota_gain_swing (ota_ac.gain_swing_db) | | 68.9 | 66.5 | 68.9 | 66.5 |
| cmfb_vocm (cmfb_tran.vocm_mv) | | -2.00 | 4.48 | -1.75 | 4.13 |
| ota_wake (ota_wake.wake_ns) | | 208 | 160 | 197 | 167 |
| bias_wake (bias_wake.wake_ns) | | 2173 | 1874 | 1799 | 1999 |
| bias_valid (bias_wake.bok_ns) | | 1697 | 1428 | 1414 | 1509 |
| bias_idd (bias_wake.idd_ua) | | 38.4 | 39.8 | 37.8 | 39.4 |
| bias_ipd (bias_wake.idd_pd_ua) | | 0.00007 | 0.037 | 0.00007 | 0.037 |
| bias_vcmi (bias_wake.vcmi_v) | | 0.444 | 0.424 | 0.387 | 0.492 |
| swn_ron (swn_ron.ron_kohm) | | 1.61 | 1.04 | 1.61 | 1.04 |
| cap_unit (caps.unit_ff) | | 57.9 | 42.8 | 42.8 | 57.9 |
| comp_decision (comp_decision.tdec05_ns) | | 12.4 | 4.23 | 10.0 | 5.11 |
| comp_kick (comp_decision.kick_mv) | | 3.82 | 5.30 | 3.93 | 5.16 |
| clk_early (clkgen_phases.early_ns) | | 1.83 | 1.48 | 1.83 | 1.48 |
| clk_ready (clkgen_phases.ready_us) | | 2.03 | 2.02 | 2.03 | 2.02 |

Every block worked at every crossing and met every bounded row. The comparator decides 0.5 mV
within 12.4 ns at the slowest crossing, against about 240 ns of phi1, and the phases never
overlap. The two slow columns, and the two fast ones, differ only in the passives. vcmi moves
most, from 0.387 V (ss, low resistors) to 0.492 V (ff, high resistors), because vcmi is vdd/8 plus
a current into a poly resistor; the bias start-up moves by up to 17% (2,173 against 1,799 ns),
and the comparator's decision time from 10.0 to 12.4 ns through the MIM capacitors on its latch
nodes. The OTA, the switches and the clock generator do not move. The whole-filter benches were
not run at the crossings.

## Sign-off

Sign-off needs `signoff`, installed on the machine (see `signoff help`). `signoff run
signoff/ludra.toml` simulates every row of the specification at every corner and mismatch sample,
plants the faults, and ends with one line; `signoff run signoff/ludra_int1.toml` does the same
for the drawn first integrator with DRC and LVS. Only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed stands on the pending list, signoff/pending, which CI
prints with its reasons. The pending list holds the rows of the Python model and of the judge,
and one planted cascode fault, which signoff does not count as caught (below).

The specification's limits are in signoff/ludra.limits.toml and signoff/ludra_int1.limits.toml,
equal copies of the locked files. signoff/ludra.toml lists the cells (ludra_int1 with its layout),
benches and faults and adds the project's own rows: tg_ron_swing, vicm_release, vicm_release_late,
selftest_periods and selftest_periods_mismatch. The planted faults are three cascode slips in
ludra_ota aimed at pm_ota2 and a layout slip that takes the n side's CMFB sense from v1p
(tests/faults/int1_sense_one_output.patch), caught by LVS. The cascode slips reach only the second
OTA, since the first is simulated from its layout. In the fault run of `.ci/run` on commit 35c63dc
(ludra_int1 extracted, the rest schematic), both folding cascodes ten times wider and ten times
longer (tests/faults/ota_cascode_area.patch) gave pm_ota2 of 19.8, 20.3, 21.4 and 17.6 deg at tt,
ss_cold, ss_hot and ff_hot, and ten times wider and six times longer
(tests/faults/ota_cascode_wide.patch) 44.8, 45.9, 45.9 and 42.7 deg; both are caught. Both folding
cascodes 10 um long (tests/faults/ota_cascode_length.patch) gave 70.6, 72.2, 72.1 and 70.7 deg
against 88.4, 91.0, 89.2 and 87.7 without the slip, no catch, and that case stands on the pending
list as a miss. In the run of commit bba0641 the area slip had given no value at ss_cold, where
the second OTA's loop gain stayed below unity; which change of bf98a08 moved that was not traced.
The run of 35c63dc ended SIGNOFF PASS for ludra_int1 and SIGNOFF OPEN for the whole filter, with
nothing failed outside the pending list.

## Two commands

On a fresh machine with the tools of the kit (ngspice, Magic, netgen, KLayout with $PYTHON_EXE,
signoff, Python 3 with pip):

```
make -j8 typical     # the whole filter at tt, each bench once, figures printed
make test            # the measurement code's tests
```

Both install the Python packages of requirements.txt first, and `make typical` draws ludra_int1
first. Until the judge exists, `make -j8 typical` exits non-zero for one reason alone: the
selftest bench prints no pass flag, so the rows selftest_pass and selftest_mismatch have no value.
Every other bench prints its figures. Each bench writes to its own folder under build/typical/. In
a fresh clone of commit 35c63dc with an empty HOME, on a machine of 8 cores, `make -j8 typical`
(ludra_int1 extracted, the rest schematic) took 2,117 s (35 minutes) and exited with 2 for that
reason. The eight other benches were done within 6 minutes (thd, the longest, 355 CPU-seconds);
the selftest run took 2,077 CPU-seconds, all on one core, with 46 clocks in all 17 periods and
periods_off 0. So the main command does not finish within 15 minutes, and will not while the
test-mode deck costs what it does (Test mode). `make signoff` runs both sign-offs as CI does;
`.ci/run` is the CI script.

## Run times

Each whole-filter bench prints its simulated time and the CPU time of its run (cpu_s).

| bench | simulated | CPU s at tt, bf98a08 | CPU s at tt, 35c63dc | CPU s all runs, bf98a08 | CPU s all runs, 35c63dc |
|---|---|---|---|---|---|
| dcgain | 85 us | 206 | 229 | 1,903 | 2,224 |
| response | 100 us | 241 | 203 | 2,220 | 2,301 |
| thd | 145 us | 329 | 372 | 3,199 | 3,493 |
| wakeup | 80 us | 152 | 138 | 736 | 698 |
| wakeup_late | 80 us | 124 | 139 | 561 | 687 |
| startup | 80 us | 178 | 175 | 856 | 800 |
| supply | | 78 | 71 | 145 | 148 |
| loops | AC | 21 | 20 | 120 | 131 |
| selftest | 439 us | 1,645 | 2,199 | 13,366 | 18,174 |

Both columns are runs of `.ci/run` in a fresh clone, eight runs sharing the eight cores, with the
same whole-filter circuits and decks: every figure of the two runs is the same. bf98a08 took
3,059 s (51 minutes) and 23,100 CPU-seconds, and the run of b7d43ba, with the same circuits,
2,978 s (50 minutes). 35c63dc, which adds the drawn integrator's own loop bench (four AC runs of
about 20 CPU-seconds), took 3,776 s (63 minutes) and 28,656 CPU-seconds, on a machine on which
the same selftest run at tt took 2,199 CPU-seconds against 1,645: the selftest runs, all eight
at once on eight cores, grew by 36% and the other benches by 8%. So CI took 18 minutes more
than the 45 that it is to take. Earlier runs, with the clock generator's first flip-flops, took
4,382 s (3b3955e) and 3,721 s (bba0641); the design notes (Simulation) give what each change
saved.

The selftest run at tt before and after the attempts at a cheaper test-mode run, side by side on
one machine (dev copies of the deck, ludra_int1 extracted and the rest schematic, two runs at once
on a machine that also carried other runs, so both are longer than in CI; design notes,
Simulation):

| selftest at tt | CPU s | Newton iterations | periods off |
|---|---|---|---|
| today's deck, pulse clock (kept) | 4,258 | 805,879 | 0 |
| attempt 2, rounded clock with a time point forced before each decision | 4,356 | 825,231 | 0 |

A single run's CPU time moves with what shares the cores, so the totals compare better than
single runs.

## Files

| folder | what |
|---|---|
| cells/ | one SPICE subcircuit a block: ludra_ota, ludra_cmfb, ludra_tg, ludra_swn, ludra_cap1, ludra_cap2, ludra_bias, ludra_clkgen, ludra_comp, and the levels ludra_int1, ludra_int2, ludra_top |
| layout/ | the klayout.db script of ludra_int1 and the script of its picture |
| benches/ | plain ngspice decks: the whole-filter benches, loops, and the block benches |
| ludra/ | measurement code run as each bench's post (`python3 -m ludra.post BENCH`), and the ideal unit-set model |
| tools/ | generator of ludra_cap1 and ludra_cap2 (`make cells`) |
| tests/ | tests of the measurement code; tests/cases/ holds their waveforms, written by tests/cases/make_cases.py; tests/faults/ the planted faults |
| signoff/ | the configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run once outside CI (`make crossings`) |
| doc/ | design notes (each failure met and its fix), the review table, the judge description, the layout picture |
