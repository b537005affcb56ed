# Ludra datasheet

Ludra is a second-order Butterworth low-pass filter with a 50 kHz corner for SKY130. It is a fully
differential switched-capacitor biquad clocked at 2 MHz, made to sit in front of a housekeeping SAR
and to drive its 2 pF sampling capacitor. It runs from 1.62 to 1.98 V between -40 and 125 C, powers
down between readings with every branch from vdd cut (a reference current left on still flows into
ibias) and is ready within 50 us of enable. For production test it has an oscillation-based
self-test: with test high the biquad oscillates near its pole frequency, and a counter on the clock
(the judge) compares the period with a window on pins and raises done and pass.

Every figure below says where it comes from. "Extracted" means the whole filter simulated with the
first integrator (ludra_int1) from its extracted layout and every other block from its schematic,
which is how every whole-filter testbench runs. "Model" means the Python model of the filter. The
plots are made by `make plots` from the runs of `make -j8 typical` at tt in a fresh clone of
commit eddeb2f, and each names its runs in its caption. Figures in the text without a named run
come from the run of `.ci/run` of eddeb2f (extracted).

## Block diagram

```
                     ludra_int1 (drawn)                      ludra_int2
           +-----------------------------------+   +-----------------------------+
 inp,inn --+-[TG]- Cin 12u --+                 |   |                             |
 trefp/n --+-[TG]-(test)-----+--> OTA1 --+-----+---+-[TG]- Ca 15u --> OTA2 --+---+--> outp,outn
           |  v2 -[TG]- Cfb 12u -+   CI1 65u     v1 |                 CI2 125u |   |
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

The capacitors are counted in units of 50 fF (cap_mim_m3_1, one instance a unit, 242 units a
side). The first integrator samples in phi1 (clk high) and transfers in phi2, and the second one
the other way round, so the output changes in phi1 and is valid in phi2. The SAR must sample in
phi2. Each OTA is a fully differential folded cascode with a PMOS input pair and a
switched-capacitor common-mode feedback. The DC gain is Cin/Cfb, set by equal unit counts. The
ideal z-domain response of the unit set (a model, `python3 -m ludra.ideal`) has f0 = 50.1 kHz and Q = 0.705, with -0.11 dB at 20 kHz,
-3.00 dB at 50 kHz and -23.8 dB at 200 kHz.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode vdd/2, 1 Vpp differential full scale; each input samples 0.6 pF (Cin) every clock, in phi1 |
| outp, outn | output | differential output, common mode vcm, valid in phi2, for a 2 pF sampling load a side |
| clk | input | 2 MHz clock, phi1 while high |
| en | input | high for operation, low for power-down |
| ibias | input | 10 uA reference current, sunk by the filter, also while en is low |
| test | input | high for self-test, which disconnects the input |
| trefp, trefn | input | test reference, vdd/2 + 0.175 V and vdd/2 - 0.175 V |
| vcm | output | output common-mode reference, vdd/2 |
| cmp | output | comparator decision in test mode |
| rst_n | input | asynchronous reset of the judge, active low |
| lim_lo[10:0] | input | lower end of the judge's count window (default 704) |
| lim_hi[10:0] | input | upper end of the judge's count window (default 768) |
| done | output | the self-test has ended |
| pass | output | the count of 16 periods fell inside the window |

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| clock frequency | | 2 | | MHz |
| reference current ibias | | 10 | | uA |
| input common mode | | vdd/2 | | V |
| input signal | | | 1 | Vpp differential |
| input source resistance, each side (the testbenches') | | 500 | | ohm |
| load (SAR sampling capacitor, each side) | | 2 | | pF |

Each input charges Cin from its source in every phi1, so a source of higher resistance than the
testbenches' 500 ohm leaves Cin short of the input voltage and lowers the DC gain; such a source, a
resistive divider for one, needs a buffer.

The process corners that the figures cover are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high), ss_hot (ss, 1.62 V, 125 C, resistors and capacitors high) and
ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low).

## Electrical characteristics

The min and max columns are the least and greatest figure over the four corners, with the corner
in parentheses, and typical is tt. Each row names its testbench figure and the view. Every figure
comes from the run of `.ci/run` in a fresh clone of commit eddeb2f, every row at every corner and
mismatch sample. Every whole-filter run takes ngspice's truncation tolerance trtol 10; the same
circuits at trtol 7 (the CI run of c53a42b) gave a THD of -85.1 dBc at tt and -82.2 dBc at
ss_cold, a wake-up of 31.7 us at ff_hot, a start-up of 26.7 us at ss_cold and a power-down
current of 0.307 uA, which shows how far the simulation itself moves those figures.

| parameter | min | typical | max | unit | figure, view |
|---|---|---|---|---|---|
| DC gain (settled outputs at +0.5 and -0.5 V) | -0.0041 (ss_cold) | 0.0039 | 0.0039 (ff_hot) | dB | dcgain.gain_db, extracted |
| gain at 50 kHz relative to DC | -2.954 (ss_hot) | -2.909 | -2.903 (ff_hot) | dB | response.g50k_db, extracted |
| THD, 20 kHz at 1 Vpp | | -83.0 | -77.2 (ss_cold) | dBc | thd.thd_dbc, extracted |
| wake-up from enable to within 1 mV, 0.5 V input | | 31.2 | 36.7 (ff_hot) | us | wakeup.wake_us, extracted |
| start-up after a 10 us supply ramp with en high, from the ramp's end to within 1 mV, 0.5 V input | 23.7 (ff_hot) | 24.7 | 31.2 (ss_cold) | us | startup.ready_us, extracted |
| active supply current | | 165.5 | | uA | supply.iactive_ua, extracted, tt only |
| power-down supply current from vdd, with the judge | | | 0.401 (ff_hot) | uA | supply.ipd_ua, extracted with the judge's synthesised cells, ff_hot only |
| OTA1 phase margin | 85.5 (ff_hot) | 86.0 | 87.6 (ss_cold) | deg | loops.pm1_deg, extracted |
| OTA1 phase margin, drawn integrator alone | 85.5 (ff_hot) | 86.0 | 87.6 (ss_cold) | deg | int1_loops pm1_deg, ludra_int1 extracted alone |
| OTA2 phase margin | 87.6 (ff_hot) | 88.3 | 90.9 (ss_cold) | deg | loops.pm2_deg, extracted |
| integrated output noise, 1 Hz to 50 kHz (estimate) | 128.9 (ss_cold) | 151.2 | 176.2 (ff_hot) | uVrms | model.noise_uvrms, model |
| output offset, untrimmed | | | 10.8 | mV | dcgain.offset_mv, 3 sigma of six samples at tt, extracted |
| test-mode period | 45.7 (ff_hot) | 46 | 46 | clocks | selftest.period_clocks, extracted |
| test-mode frequency | 43.48 | 43.48 | 43.80 (ff_hot) | kHz | selftest.fosc_khz, extracted |
| test-mode frequency, model against transistors | 0 | 0 | 0.73 (ff_hot) | % | selftest.fosc_err_pct, model |
| self-test count of a healthy part, 16 periods | 730 (ff_hot) | 736 | 736 | clocks | selftest.count, extracted with the judge's RTL |
| self-test verdict of a healthy part | pass | pass | pass | | selftest.pass, extracted with the judge's RTL |

Over the six mismatch samples at tt the same run gave a DC gain of 0.0022 to 0.0077 dB, a gain at
50 kHz of -2.920 to -2.910 dB and a THD of -86.7 to -83.4 dBc. Over four mismatch samples in test
mode the period was 45 to 46 clocks, with no period more than one clock from the median, and the
judge passed each (counts of 720 to 736).

The frequency response at tt, with the transistor figures over the model's curve (the model's
parameters from the block runs at tt):

![Frequency response at tt](ludra_response.png)

The output spectrum of the THD testbench at tt. The output is sampled once a clock late in phi2,
as the SAR would sample it, over two coherent periods of the 20 kHz tone:

![Output spectrum at tt](ludra_thd_spectrum.png)

The output noise by path at tt, the model's estimate (the OTA's .noise and every capacitor's kT/C
through each path's noise gain, with the sampling fold-over):

![Output noise by path at tt](ludra_noise.png)

## Power-down and wake-up

With en low every branch is cut except the ibias pin, which is shunted to vss, so a reference
current left on keeps flowing into ibias. Switch the reference off with en to save it. The clocks
stop, and the integrators are held precharged: the OTA-side plates sit at vcmi (about 0.45 V) and
the outputs at vcm. ibias and en can come in either order. Once en is high and the reference
current flows, ludra_bias raises bok when vcm and vcmi have settled. The clock generator releases
the precharge two to three clocks after bok, so the filter starts from zero differential state with
the OTA inputs already at their operating level. A 0.5 V differential input then settles to within
1 mV in 31.2 us at tt and 36.7 us at worst, at ff_hot (wakeup.wake_us, extracted).

Over mismatch the wake-up and the start-up are not met yet. Of six mismatch samples at ff_hot, one
did not leave precharge within its 80 us run, while the other five woke in 31.2 to 33.7 us; the six
at ss_cold woke in 31.7 to 41.7 us. Of six samples of the start-up at ss_cold, four ended the run
with the output common mode outside 20 mV of vcm (wakeup.wake_us and startup.ready_us, extracted,
`signoff sim` runs of commit 997024f).

![Wake-up from enable at tt](ludra_wakeup.png)

bok is a latch, set when three checks pass together for about 300 ns and cleared while en is low
or the reference current is missing:

| check | passes when |
|---|---|
| reference current | a half unit of the ibias mirror (1.25 uA) pulls nobias below a weak pull-up |
| vcm buffer | its input pair carries 15% to 85% of its tail, so the buffer no longer slews |
| vcmi buffer | its input pair is balanced within 10% (2.25 to 2.75 uA of 5 uA) |

The vcmi check does most of the work. While the precharge is on, about 20 pF of integrating
capacitors tie vcm to vcmi, so as long as vcm moves the vcmi buffer carries the current and bok
stays low. That holds through a supply ramp too, where vcm follows vdd/2. The window references
go off about 300 ns after bok is set, so the detector adds about 0.3 uA in operation (a figure not measured
on its own by any testbench). At release
the OTA input common mode is within 11.9 mV of its settled level at every corner, also with
ibias arriving 5 us after en (wakeup.vicm_err_mv and wakeup_late.vicm_err_mv,
extracted).

The same sequence runs after a supply ramp with en already high, because the ready count is cleared
while the bias is not valid. After a supply ramp other than the start-up row's 10 us ramp, allow
the wake-up time from the ramp's end.

## Test mode

While test is high the input switches open and the integrators are precharged for one clock. The
damping capacitor Cq drops from 13 to 8 units, which raises Q to about 1.17. The comparator strobes
v1 at the end of phi2, and in the next phi1 its decision switches the input capacitors to trefp and
trefn straight or crossed. It is a three-stage preamplifier, on only while the test is active (6.9
uA at tt, 2.2 uA at ss_cold and 12.6 uA at ff_hot, schematic: the supply current of the
comp_decision deck of eddeb2f with test high before the first strobe, read with a measure added to
a copy of the deck), which drives a StrongARM latch's gates to the rails, and a decision latch that
takes the StrongARM's decision in the first 25 to 36 ns after the strobe. It decides 0.5 mV within
8.6 ns at the slowest crossing and kicks v1 by at most 0.011 mV (Ludra crossings, schematic, run on
eddeb2f). The feedback is positive, so the biquad settles into a relay oscillation whose period is
a whole number of clocks. The ideal loop gives 46 clocks (43.5 kHz), and a shift of the pole
frequency by 2% moves the period by about one clock. At tt v1 swings 703 mV and v2 568 mV peak,
differential (selftest.amp_mv and amp2_mv, extracted).

![Test-mode oscillation at tt](ludra_selftest.png)

Every test-mode run of the CI run of eddeb2f (extracted, the judge's RTL in d_cosim):

| run | pass | count | period (clocks) | fosc (kHz) | periods off | model's fosc error (%) | v1, v2 peak (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 736 | 46 | 43.48 | 0 | 0 | 703, 568 |
| ss_cold | 1 | 736 | 46 | 43.48 | 0 | 0 | 701, 567 |
| ss_hot | 1 | 736 | 46 | 43.48 | 0 | 0 | 697, 565 |
| ff_hot | 1 | 730 | 45 to 46 | 43.80 | 0 | 0.73 | 707, 571 |
| tt, sample 1 | 1 | 732 | 45 to 46 | 43.80 | 0 | | 704, 569 |
| tt, sample 2 | 1 | 736 | 46 | 43.48 | 0 | | 703, 568 |
| tt, sample 3 | 1 | 732 | 45 to 46 | 43.73 | 0 | | 704, 569 |
| tt, sample 4 | 1 | 720 | 45 | 44.44 | 0 | | 703, 568 |

The model's block runs go into the corner runs only, where model_fosc is judged. Over 1,000
capacitor mismatch draws at each corner the model's test loop stays at 46 clocks, so no healthy
part falls outside the default window (doc/records.md).

The judge counts clocks over 16 oscillation periods and compares the count with lim_lo and
lim_hi. Its timing from the rise of test:

| step | duration |
|---|---|
| release of the clear, through a two-stage synchroniser on clk | 2 clocks |
| cmp through two flip-flops | 2 clocks |
| first edge: the release itself, as the decision starts high | |
| wait for the oscillation's first rising edge | about 51 clocks after test |
| count | 16 periods |
| done after test rises, healthy part (46 clocks a period) | 787 clocks (393.5 us), selftest at tt |
| done at the window's upper edge (48 clocks a period) | about 51 + 16 x 48 = 819 clocks |
| time-out, done with pass low | 2,048 clocks after the release |

The nominal count is 16 x 46 = 736, and the default window of 704 to 768 accepts 44 to 48 clocks
a period. pass is high when lim_lo <= count <= lim_hi. The verdict is read while test is high,
after done rises. Lowering test, or rst_n low, clears the judge at once (done and pass low), and a
new rise of test starts a fresh test from zero.

## The drawn first integrator

ludra_int1 is drawn with its OTA, CMFB, switches and a common-centroid capacitor array of 14 by 15
units inside a ring of dummy units. It passes DRC (KLayout and Magic) and LVS (netgen), and
`signoff run signoff/ludra_int1.toml` in the CI run of eddeb2f reported an area of 100,810 um2 and
4,665 fF of extracted wiring. The rest of the filter is not drawn yet. At tt the extracted wiring
moves the gain at 50 kHz from -3.003 dB (schematic, in the review of the drawn first integrator,
design review R26) to -2.909 dB.

![ludra_int1 layout](ludra_int1_layout.png)

## Not built

The rest of the filter (ludra_int2, ludra_bias, ludra_clkgen, ludra_comp and the top level) is not
drawn, and its figures come from the schematic with ludra_int1 extracted. The judge is placed and
routed by the stock flow as a block on its own, not beside the analog core. The supply testbench
holds the judge's synthesised netlist, without the clock tree that the flow adds behind the clock
gate; in a deck outside the testbenches that tree added about 0.3 uA at ff, 1.98 V and 125 C. A
programmable corner frequency and a fourth-order version of the channel are later work.
