# Design notes

Each design failure met while building Ludra, with its cause and its fix. Figures are from
schematic simulations at tt unless a corner is named.

## OTA and CMFB (ludra_ota, ludra_cmfb)

- **Input pair out of headroom.** A standard-threshold PMOS pair with its body on vdd had no
  headroom at the 0.45 V virtual-ground common mode. Fix: low-threshold pair with its body tied to
  the tail.
- **Output headroom and gain.** The top current sources and cascodes left too little swing for
  the gain target. Fix: L = 2 mirrors and L = 1 cascodes; 70 dB, 85 degrees, 155 uS in ota_ac.
- **CMFB replica error.** The switched-capacitor CMFB's vcmb replica sat 12 mV off the level that
  the sinks need. Fix: a wider replica fed from ibp; the error is now 3 mV or less.
- **Input capacitance.** The first pair sized for noise loaded the virtual ground with more than
  0.3 pF. Fix: W = 56 um at L = 1.5 um.
- **Common mode after precharge.** At ff_hot the precharge switches' charge injection leaves the
  output common mode 9 mV off vcm for a few clocks. Open; within the CMFB's range.

## Bias (ludra_bias)

- **Mirror headroom.** Standard-threshold PMOS mirrors ran out of headroom at ss_cold. Fix:
  low-threshold mirrors.
- **ibn error.** Channel-length modulation put ibn 9 to 14% high. Fix: L = 4 NMOS, low-threshold
  cascodes, PMOS cascodes biased from vcmi.
- **Power-down leakage.** A low-threshold PMOS rail switch leaked in power-down at ff_hot. Fix: a
  high-threshold rail switch.
- **vcm buffer offset.** Fix: L = 2 pair and L = 4 load.
- **Slow vcmi wake-up.** Fix: 5 uA tail in the vcmi buffer.
- **Ringing in the ammeter.** The trapezoidal method rang on the supply current in power-down.
  Fix: method=gear for every simulation.
- **{vdd} inside .control.** ngspice does not substitute parameters there; benches take levels
  from nodes or from B sources instead.

## Comparator and clock generator (ludra_comp, ludra_clkgen)

- **Comparator hysteresis.** The latch load differed with the previous state. Fix: equal
  inverters on both sides and a NOR SR latch.
- **Delay stage polarity.** A delay stage delayed the wrong edge. Fix: the slow stage delays only
  the falling edge, and the phase latch takes its feedback from the phase outputs.
- **Non-overlap too long.** The first gap was 14.3 ns at tt. Fix: 18 fF delay capacitors, 9.4 ns at
  tt, 5.9 ns at ff_hot, 18.8 ns at ss_cold. The gap spreads 2:1 over the corners.
- **Missing save.** A bench saved too few vectors to see vdd. Fix: the save list names it.

## Whole filter

- **Simulator tolerances.** The first whole-filter transient took 868 CPU-seconds for 120 us at tt,
  7.2 s per simulated microsecond, 56,694 accepted time points; the CI estimate for all rows came
  to 17 CPU-hours. On 10 us of the response bench, reltol = 3e-3 and trtol = 20 took 23 s against
  63 s for the defaults, and moved the output at the sampling instants by at most 0.06 mV from a
  run at reltol = 1e-4 (the defaults: 0.06 mV too). A larger maximum step (100 ns) moved it by
  2.5 mV and was not taken. Fix: method=gear reltol=3e-3 trtol=20 in the configuration, about
  2.6 CPU-seconds per simulated microsecond.
- **Gain at 50 kHz read an output offset as gain.** The response bench first took the DC gain as
  the output's mean over the input's mean with a single 0.2 V level, so a few millivolts of output
  offset became a DC gain error: over six mismatch samples the figure spread from -3.59 to
  -2.43 dB. Fix: the bench holds -0.2 V until 40 us, then a 50 kHz tone on +0.2 V, and the DC gain
  is the change of the output's mean over the change of the input's; the six samples now give
  -3.006 to -2.999 dB.
- **Loop bench without a DC point.** A frozen phase leaves the virtual grounds and the CMFB node
  with no DC path; the first DC paths of 1e12 ohm stood against ngspice's gmin of 1e-12 S on each
  junction, so the operating point put both OTA outputs at vdd. Fix: 1 Gohm paths taken from the
  load side of the injection point.
