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
- **A planted cascode slip that signoff did not count as caught.** Both folding cascodes drawn
  at W 160 um and L 10 um (tests/faults/ota_cascode_area.patch) brought pm_ota2 to 19.8, 21.4 and
  17.6 deg at tt, ss_hot and ff_hot, but at ss_cold the second OTA's loop gain stayed below unity
  (0.022 at 1 kHz), the loops post printed no pm2_deg there, and the fault run of `.ci/run` on
  commit bba0641 counted no catch, so that run ended SIGNOFF FAIL. In the fault run of `.ci/run`
  on commit bf98a08 the same slip gave 20.3 deg at ss_cold as well, and signoff counted the catch;
  which change of that commit moved the ss_cold loop gain was not traced.
- **A planted cascode slip that is caught at every corner.** Both folding cascodes at W 160 um and
  L 1 um cost the second OTA only about 5 deg at tt (pm_ota2 83.1 deg), and the loops post gave no
  value at ff_hot; at L 4 um pm_ota2 was 57.9 to 60.9 deg, on the edge of the limit. At W 160 um
  and L 6 um pm_ota2 is 44.8, 45.9, 45.9 and 42.9 deg at tt, ss_cold, ss_hot and ff_hot, and the
  loops post gives a value at every corner (`signoff sim signoff/ludra.toml loops` on a copy with
  the slip applied). It is planted as tests/faults/ota_cascode_wide.patch.
- **Output noise over the limit at ff_hot, from the sinks.** The model bench (the model's
  estimate from the OTA's .noise and kT/C) gave 191.5, 166.6, 198.7 and 217.0 uVrms at tt,
  ss_cold, ss_hot and ff_hot against the limit of 200. The NMOS sinks (W 14 um, L 1.5 um, 21 um2
  each) carried 97.6% of the OTA's flicker noise and about 20 of its 33 nV/rtHz of thermal noise;
  the input pair, which the plan sized for noise, carried about 1% of the flicker. Fix: sinks of
  W 16 um and L 2.5 um (40 um2, W/L 6.4 against 9.3, so less gm for the same current), with the
  vcmb replicas at W 4.6 um and L 2.5 um. The model bench gave 151.2, 129.0, 159.2 and 176.2 uVrms
  at the four corners. Two other sizings were run at tt and ff_hot: W 20 um and L 2 um gave 164.9
  and 190.3 uVrms, W 14 um and L 3 um gave 140.1 and 164.5 uVrms but cost 1.5 dB of OTA gain at
  ff_hot. The sinks' gate capacitance on cmc doubles, which slows the common-mode loop's
  correction per clock. The drawn integrator's sink row grew by 4 um (area 100,810 um2, DRC and
  LVS clean).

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
- **Reference-current check that never passed.** The first nobias pull-up, one pfet_01v8 of
  W = 0.42 um and L = 8 um with its gate on vss, carried more than the 0.6 uA quarter unit that
  should pull it down, so bok never rose. Fix: a half unit (1.25 uA) against four L = 7 um devices
  in series.
- **A model bin with a negative Pclm.** pfet_01v8 at W = 0.42 um and L = 8 to 20 um (pshort_model.41)
  has Pclm = -0.001 at ss. A plain ngspice run stops on it, but signoff's runs set ng_nomodcheck
  and go on with the bad bin. Fix: no pfet_01v8 longer than 8 um; the pull-up is four of 7 um.
- **The vcm window never closed at ss_cold.** With the precharge on, the OTA outputs sit on vcm
  through their switches and draw the difference between their sources and their CMFB-preset
  sinks from it: 3.5 uA at ss_cold, which holds vcm 48 mV below vcmdiv (0.762 V against 0.810 V)
  with the buffer pair at 73% of its tail. A window of 10% on that pair kept bok low for good and
  the precharge never released. Fix: the vcm window only checks that its buffer has left its slew
  (15% to 85% of the tail), and the vcmi window (10%) checks settling, because the precharged
  integrators couple vcm to vcmi through about 20 pF and any movement of vcm unbalances the vcmi
  buffer. The vcm error while the precharge is on is open (below).
- **bok set at once at ff_hot.** In power-down the window nodes rested at the levels that pass
  (cmlow and cilow low). At ff_hot they all passed together for a moment while the buffers
  started, the latch took it, and the precharge released 0.75 us after en with the OTA inputs at
  0.58 V (vicm_err_mv = 133). Fix: power-down puts every window node in its failing state, and a
  set must hold for about 300 ns (a 0.6 uA mirror discharges 0.2 pF on setb).
- **A ratioed latch that stuck half way.** Sized to win the power-up race (two pull-ups of
  1.68 um on hold, three of 0.42 um at L = 0.5 um on bok), the latch came to rest at ff_hot with
  hold at 0.72 V and bok at 0.89 V, and the gates reading them drew 59 uA. Near mid-rail the loop
  gain of such ratioed gates falls below one, so the half-way state is stable. Fix: ordinary gate
  ratios, and 50 fF capacitors (hold to vdd, bok to vss) that tip the latch on a supply ramp.
- **The references went before the latch had flipped.** In one of eight mismatch draws at tt
  (the kit's mismatch switch on, seed 1) bok stopped at 0.79 V with hold at 0.80 V, and ludra_bias
  drew 60 uA. bok switched the window references off directly, so its own first rise made the
  flags fail and took the set away while the latch was still half way; gear with long steps then
  held the balance point. Fix: the references go off through a 0.6 uA mirror into 0.2 pF, about
  300 ns after bok, and three inverters sharpen the slow set. All of ten draws then set bok
  within 1.25 to 1.80 us.
- **The set filter won the power-up race.** With the 0.2 pF from setb to vss, setb started at 0 V
  on a supply ramp, which is a set, and bok rose with the supply at 1.08 V. Fix: the capacitor
  goes from setb to vdd, so setb follows the ramp.
- **vcm loaded by the precharged OTAs (open).** See above: 3.5 uA at ss_cold. vcm is then about
  48 mV low when the precharge releases, and the OTA outputs step by that much as the CMFB takes
  over. The OTA inputs start at vcmi all the same, so the row on the input common mode at release
  does not see it. The cure belongs to the CMFB and the precharge (release the sinks' preset, or
  precharge the outputs with the output branches off), not to a stronger buffer, which would cost
  tens of uA.

## Comparator and clock generator (ludra_comp, ludra_clkgen)

- **Comparator hysteresis.** The latch load differed with the previous state. Fix: equal
  inverters on both sides and a NOR SR latch.
- **Delay stage polarity.** A delay stage delayed the wrong edge. Fix: the slow stage delays only
  the falling edge, and the phase latch takes its feedback from the phase outputs.
- **Non-overlap too long.** The first gap was 14.3 ns at tt. Fix: 18 fF delay capacitors, 9.4 ns at
  tt, 5.9 ns at ff_hot, 18.8 ns at ss_cold. The gap spreads 2:1 over the corners.
- **Missing save.** A bench saved too few vectors to see vdd. Fix: the save list names it.
- **Clock generator rewritten by hand.** The generated cell had 422 transistors and RC delay
  stages (a long PMOS into a MIM load), whose slow ramps cost Newton iterations. The hand-written
  cell has 235 transistors (with the NAND flip-flops) and takes its delays from long-channel inverters: L = 1 um for the
  early lead, L = 1.5 um and 4 um for the non-overlap. In the clkgen_phases bench (100 fF on every
  output) the gap is 6.2 ns at tt, 9.0 ns at ss_cold and 5.2 ns at ff_hot, and the early phases lead
  by 1.26, 1.83 and 1.06 ns (figures of the first version of the cell, whose phase chain is
  today's). The flip-flops are master-slave latches on phi1 and phi2, so the non-overlap itself
  keeps the hold time. The ready count is a two-bit Gray count from the clear
  (en and bok), which releases the precharge two to three clocks after bok rises instead of four
  from en.
- **Strobe in the middle of the transfer.** The first strobe gate was g2 and tse and tact, with g2
  one slow inverter behind phi2. At the start of the first phi2 of a test, tse rose as soon as its
  slave opened while g2 was still high, so the comparator strobed for about 1 ns during the
  transfer. Fix: p2eb in the strobe gate, which ends every strobe at the start of phi2.
- **Flip-flop outputs held by weak devices.** The first slave NOR had a series pull-up of
  0.42 um, chosen so that q would power up low, and q drove up to eight gates. The selftest run at
  ss_cold traced two one-clock precharges that nothing had raised (76.02 and 237.02 us). A run of the
  first 77 us of the same deck with more nodes saved took other time steps and traced none, so a
  long step had carried a weakly held node to the other state. Fix: slave NOR 1.68 um in series and
  its loop inverter 0.84/1.68 um, master NAND pull-down doubled. The precharge pulse now follows
  only a rising ts (ts and not tsd), so a ts that falls when test is low cannot raise it.
- **Latch nodes that floated.** In the next version each latch's loop gate opened on the early
  phase, before the input gate turned on with the late one, so the latch node floated for that
  lead. The startup bench at tt (with bok still following en) released the precharge during the
  supply ramp and raised it again at 6.29 us, and at ss_cold the integrated filter traced 33
  unbidden precharges. Fix: the loop gate takes the same late phase as the input gate, inverted,
  so the loop closes as the input opens. With trtol 7 (Simulation, below) the startup bench at
  ss_cold then ran clean.
- **The StrongARM latch decided within steps far longer than its regeneration.** In the selftest
  run of mismatch sample 4 with the layout trial (Layout of the first integrator), the decision
  fell 10 ns after the falling clock edge while v1 stood at +0.2 to +0.27 V, and the next strobe
  set it again, at the same point of every period from 179 us on. A rerun of that deck to 182 us
  with the comparator's nodes saved caught it at 178.5 us: with cclk still high, op at 1.800 V,
  on, xp, xn and tail at 0 V, one time step of 0.46 ns, 0.7 ns before cclk fell, ended with op at
  0.16 V and on at 1.51 V, the latch's other stable state, which no current in the circuit can
  reach in that time. A wider reset of the pair drains, tried first on a wrong guess at the cause,
  made such flips more frequent and was not kept. Ending the strobe in the non-overlap gap (cclk =
  g2 and (ck or the late phi1) and tse and tact), so that the comparator resets before the early
  phi2 edge moves v1, was tried next: in `signoff sim signoff/ludra.toml selftest` (four corners
  and four samples) it gave periods_off 2 at tt and 7, 8 and 4 in samples 2 to 4, with periods of
  46 and 43 clocks in turn in sample 3. A rerun of sample 3 to 41 us with the comparator's nodes
  saved showed the first strobe of the test deciding against 70 mV of input: ngspice crossed the
  regeneration in two steps of 0.27 ns, inside the bench's time-step guard. The same rerun of the
  committed design decided that strobe right, but at two zero crossings it decided against the
  sign of v1, at +13.8 and -25.6 mV. Cause: op and on carried about 10 fF, so the regeneration's
  time constant was an estimated few picoseconds, a hundredth of the steps, and their charge swing
  (18 fC) was within ngspice's charge tolerance (chgtol, 10 fC, times trtol 7), so the truncation
  error never saw the regeneration; with steps that long the implicit method can land on either
  stable state. The comp_decision deck alone, rerun by hand with the time step capped at 1 ns,
  gave wrong decisions at tt, and at 0.6 ns at ss_cold. Fix: 98 fF MIM capacitors on op and on.
  The same deck then decided right with steps capped anywhere from 20 ps to 3 ns at tt and at
  ss_cold; a decision of 5 mV takes 3.6 ns at tt and 6.8 ns at ss_cold (2.1 and 3.4 ns before),
  well inside phi1, and the references it steers settle by the end of phi1 whatever they saw
  first. The selftest bench's time-step guard is gone with it. In `signoff sim signoff/ludra.toml
  selftest` of commit bb8dc3c (eight runs sharing the eight cores) every period was 46 clocks at
  all four corners, as in the ideal loop, and 45 to 46 over the four samples, periods_off 0 in all
  eight, with 7.5% less CPU time than with the guard (2,211 s at tt against 2,387 s for the strobe
  trial in the same setting). The strobe trial is not kept.
- **A preamplifier, for a test-mode deck on the rounded clock.** The test-mode deck kept the 2 ns
  pulse clock because the StrongARM latch, fed from v1 directly, decided and swapped in single long
  steps with the rounded one (Simulation, below). In copies of the deck at tt, 120 us each, run
  side by side: the pulse clock took 312 CPU-seconds; the rounded clock took 130 and its periods
  ran from 2 to 42 clocks; with a behavioural preamplifier of gain 30 and a track-and-hold ahead
  of the latch (dev copies only, no circuit of the IP) 126, with every decision following v1 but
  the latch, held decided through phi1, went to its balance point (op 0.69 V, on 0.86 V) in one
  13 ns step just before clk fell, so that the SR latch turned and the input capacitors took the
  crossed reference at the end of phi1 (v1 jumped by about -115 mV every few clocks); with a
  behavioural preamplifier that takes the latch's gates to the rails (gain 100, output 0 to vdd)
  152, with and without the track-and-hold, and 46 clocks in every period. A latch input pair that
  sees rails has one side off, so the decided latch has one state only. Fix: ludra_comp gets a
  preamplifier on only while test is high: three NMOS pairs with lvt diode loads (about 4.5 each,
  swings bounded so that no stage saturates far and each recovers in a few ns; lvt loads, as
  regular ones left no headroom for three stages at 1.62 V and ss_cold) and two common-source
  stages, each a PMOS at twice a stage-3 load against one reference current, so that at balance
  both outputs sit high at every corner and a stage-3 swing of about 0.1 V takes one low. Its
  bias is a PMOS and an NMOS lvt diode in series across the supply (about 1 uA at tt), cut while
  test is low. A first cut of two mirror-loaded two-stage amplifiers was too slow: from a +5 mV
  state it had not recovered 130 ns after a step to -0.5 mV (tens of nA into a node carrying the
  Miller capacitance of the second stage), and with regular-Vt diode loads the stages collapsed at
  ss_cold (gain about 1). Its bias chain was also wrong twice: the PMOS and NMOS diodes first sat
  on two nodes with nothing between them, so no current flowed (the comp_decision deck found no
  decision), and the pull-down that holds the tails off while test is low then fought the PMOS
  diode, a path of about a microampere in power-down; the chain is now cut at its top by a PMOS
  on testb, so the pull-down has nothing to fight. The comp_decision bench then gives 5 mV in 2.9, 5.9, 4.8 and 1.9 ns at
  tt, ss_cold, ss_hot and ff_hot, 0.5 mV in 3.7, 8.6, 6.1 and 2.4 ns, and a kickback on v1 of
  0.01 mV or less, against several mV before.
- **The decision turned at the latch's reset (fixed).** With the preamplifier alone the selftest
  runs at tt and ss_hot gave 46 clocks in every period, but at ss_cold, at ff_hot and in mismatch
  samples the judge counted 236 to 721 clocks over its 16 periods: the decision turned the wrong
  way at the clock's falling edge, where the strobe ends and the latch resets, and back at the
  next strobe (the post, reading the decision late in phi1, saw none of it). A listening window
  (the decision passes to the SR latch only in the first 25 to 36 ns after the strobe) moved the
  turns to the window's closing edge and made them more frequent (periods of 2 clocks, periods_off
  up to 27): the static SR latch of strong NOR gates turned whenever its set or reset input fell
  within a long step. Fix: a decision latch built as the clock generator's flip-flops are, each
  held node forced by strong devices only while the window is open (or while test is low, for the
  preset) and otherwise held by a weak cross-coupled pair (NMOS L 8, PMOS L 4, at most about 7 uA)
  into 200 fF, so that a step of up to 20 ns moves a held node by at most 0.7 V. The outputs are
  strong inverters of the held nodes. In `signoff sim signoff/ludra.toml selftest` of that design
  (window of about 40 ns) tt, ss_hot, ff_hot and the four samples passed with periods_off 0.

## Whole filter

- **Simulator tolerances.** The first whole-filter transient took 868 CPU-seconds for 120 us at tt,
  7.2 s per simulated microsecond, 56,694 accepted time points; the CI estimate for all rows came
  to 17 CPU-hours. On 10 us of the response bench, looser tolerances cut the analysis time from
  63 s (defaults) to 23 s (reltol = 3e-3, trtol = 20) and moved the output at the sampling
  instants by at most 0.06 mV from a run at reltol = 1e-4, as the defaults did. A larger maximum
  step (100 ns) moved it by 2.5 mV and was not taken.
- **A flip-flop flipped by the simulator.** With reltol = 3e-3 and trtol = 20, the dcgain bench at
  tt read -2.94 dB and -144 mV of offset: the precharge had come back at 15.75 us and again at
  26.2 us. The ready chain had been cleared, but en and enb never moved: ngspice took one 0.86 ns
  step across a clock edge and converged on the other state of three master latches at once,
  which no current in the circuit could cause. With the defaults, and with reltol = 2e-3 and
  trtol = 10, the same 30 us ran with the chain intact. Fix: reltol = 2e-3, trtol = 10 (22.6 s on
  the 10 us test, 0.05 mV from the reference), and every whole-filter post now traces pre and
  fails a run in which the precharge rises where its bench does not raise it.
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
- **KLU brought the flips back.** ngspice's KLU solver ran the 10 us test 12% faster with the same
  output, but in a whole CI run with it the dcgain, thd and startup benches at ss_cold each traced
  a precharge that nothing had raised (at 40.5, 95.3 and 69.5 us); about thirty whole-filter runs
  without it, at every corner and over the mismatch samples, traced none. Fix: KLU left out.
  The flip-flops stay a weak point of the simulation: without KLU, the CI run of the startup
  bench at ss_cold still traced an unbidden precharge at 60.3 us (an earlier run of the same
  bench at ss_cold, before the strobe enable was added to ludra_clkgen, had traced none), so
  start_up is pending. A flip-flop whose nodes a long step cannot carry to the other state is the
  lasting fix (open).
- **Wake-up and start-up inputs were half the specified step.** The wakeup and startup benches
  first drove 0.25 V differential where their rows name 0.5 V. Fix: 0.5 V differential in both.
- **Test loop never started: the first strobe came in the first phi1.** At tt the selftest run
  toggled the decision every clock with v1 and v2 flat at zero. The strobe clock was
  cclk = p2b and tact; tact rises at the start of phi1, so cclk rose at once and the comparator
  decided on the precharged v1 of exactly 0 V, where the symmetric latch left both outputs low
  and no reference was switched in. Gating with p2 instead did not help: the late p2 outlasts the
  rise of ck by more than tact's delay. Fix (ludra_clkgen): a strobe enable sen, set while p2 is
  high and ck is low with tact high, cleared at once when tact falls; cclk = p2b and sen. The
  first phi1 of a test now uses the preset decision, and the first strobe falls at the end of the
  first phi2.
- **Comparator decisions that did not follow v1.** With the strobe fixed, decisions still
  disagreed with the sign of v1 (up to 100 mV) in about half the clocks. ngspice crossed the
  strobe edge in one 1.3 ns step: with gear the latch was held at its balance point for the whole
  phase (op = on = 0.75 V), with the trapezoidal method it regenerated and then rang over to the
  wrong side. The comp_decision bench, with a 20 ps step, had decided correctly. Fix (selftest
  bench only): a source connected to nothing whose corners put breakpoints every 1 ns from 1 to
  16 ns after each rising clock edge; 47 of 47 decisions then followed v1 and the loop ran at 46
  clocks, for 37% more time points. Breakpoints every 0.5 ns cost 72% more and decided no better.
  The guard was a bench's cover for the latch's bare nodes and is gone since the latch got its
  capacitors (Comparator and clock generator, the last entry).
- **Self-test period read from latch dips.** In CI the selftest post printed 13.4 clocks at tt:
  it counted every rising edge of the decision, and the SR latch dips while the comparator
  regenerates. v1 crossed zero every 46 clocks in all 20 periods. Fix: the post reads the
  decision once a clock, late in phi1 where the input switches use it; the same waveform then
  gives 46 clocks, 43.48 kHz. A test case with such dips holds it. Read the same way, the CI
  waveforms give 46 clocks at ss_hot and ff_hot; at ss_cold 18 of 20 periods between v1's rising
  zero crossings are 46 clocks and two are 43 and 44, where a stray decision (one lasting 3
  clocks) cut a half period short; whether that is the comparator or the simulator's step across
  the strobe is open.
- **vcm and vcmi not settled when the precharge released.** The ready chain released pre 4
  clocks after en. At tt, vcm had reached only 0.74 V by then and the OTA inputs, held at vcmi,
  sat at 0.58 V against 0.44 V in operation (0.66 V at ff_hot, 0.46 V at ss_cold): the vcm and
  vcmi buffers charge about 20 pF of integrating capacitors through the precharge switches. With
  ibias 7 us late, pre still fell 1.75 us after en with the OTA input common mode near 0 V. Fix:
  ludra_bias raises bok once the reference current flows and vcm and vcmi have settled, and the
  clock generator is to count its 4 clocks from bok. With the ready chain cleared while bok is
  low, the OTA inputs sit 21 mV (tt), 6 mV (ss_cold) and 29 to 32 mV (ff_hot) from their level in
  operation at release, in the wakeup bench and in wakeup_late, where ibias comes 5 us after en.
  At ff_hot that misses the 30 mV row (open): in operation the inputs settle about 30 mV below
  vcmi, most likely by the injection of the top-plate switches, so a later release does not help.
- **Summing nodes that settle below vcmi.** The wakeup deck at tt, rerun for 25 us with
  the common-mode nodes saved, shows where the 87 mV of vicm_release comes from. At the release
  both summing nodes sit at vcmi (0.46 V). In operation int1's output common mode is 1.001 V at
  the end of phi2, against vcm at 0.904 V, and 0.937 V at the end of phi1. The second integrator
  samples v1 on Ca's bottom plates in phi2 and returns them to vcm in phi1, so its summing node
  settles where Ca and the 190 fF on each top plate bring no net charge:
  vcmi + 0.8 (vcm - v1cm) = 0.453 + 0.8 (0.902 - 1.001) = 0.374 V, as read from the run. The
  first integrator's node settles lower too, through Cq, which samples v1 in phi1. Injection of
  the top-plate switches, first suspected, is a few millivolts. The cause of v1's common mode was
  in the drawn CMFB and is mended there (Layout of the first integrator, phase lines coupled
  into the CMFB).
- **SAR load on edges of its own.** The benches drove the SAR's sampling switches from three
  pulse sources with corners at 10, 245, 260 and 489 ns into each clock, four edges that the
  filter does not have. On 20 us of the dcgain bench at tt they cost 6,189 time points against
  4,540 with the SAR switches on the filter's own phi2, phi2b and phi1 (63.4 against 48.8
  CPU-seconds). Fix: the SAR load takes the filter's phases, as a SAR clocked from the same clock
  would; its switch gates add about 70 fF to the phase lines.
- **KLU taken back.** With the static flip-flops, the same 20 us ran in 34.7 CPU-seconds with KLU
  against 48.8 without. KLU is in the configuration's options again.

- **A false operating point in the loop bench.** With the 40 um2 sinks the loops bench at
  ss_cold found, in phi1, a DC solution with OTA1's summing nodes near 1.3 V, its input pair cut
  off and its outputs near 1.3 to 1.5 V, reached through ngspice's transient fallback after gmin
  and source stepping failed, so the loop gain stayed below unity and no row got a value there
  (CI run of 0c4af2a). Cause: the frozen phase's DC paths carried the outputs' common mode into
  the summing nodes, which made a cut-off pair hold itself. Nodesets near the operating levels
  only moved the failure. Fix: the DC paths carry only the differential level, so the summing
  nodes' common mode sits at vcmi; ss_cold then converges without the fallback, and at tt, ss_hot
  and ff_hot the four phase margins moved by at most 0.12 deg. ff_hot still reaches its point only
  through the transient fallback, at the right levels (outputs within 15 mV of vcm).

## Layout of the first integrator (ludra_int1)

- **Latch-up rules.** With well taps only at the ends of each well zone, the middle of long zones
  was more than 15 um from a tap (Magic's LU.2 and LU.3), and a tap bar without contacts did not
  count. Fix: a contacted tap bar under every zone.
- **Tap bar contacts.** The first bar had li ending at a contact's centre (li.5) and contacts cut
  short at the bar's ends (licon.1). Fix: contacts and li set in from the ends.
- **Wiring that added to the capacitors.** In the array's channels each unit's top-plate and
  bottom-plate tracks ran side by side, which added about 8% to Cin, Cfb and Cq and coupled gp to
  v1n by 44 fF. Fix: top-plate tracks, then a vss track, then the bottom-plate tracks.
- **Long tracks.** All transistors sit in one row under a routing channel of met3 tracks, one a
  net, so the extracted wiring is 4.5 pF in all (gp 349 fF, v1p 469 fF, cmc 189 fF against the
  25, 40 and 5 fF once estimated). Gain at 50 kHz moved from -3.003 to -2.902 dB at tt with
  ludra_int1 extracted (open: a second row of devices would shorten the channel).
- **Phase lines coupled into the CMFB.** cmc floats for the whole clock, and its met2 risers ran
  beside the phi1 gate risers of the CMFB switches for about 45 um (9 fF), as those of vcmb did
  beside phi2 (9 fF). In the wakeup run at tt with ludra_int1 extracted, v1's common mode stood
  95 mV above vcm at the end of phi2 and vicm_err was 89 mV. Moving the CMFB's tracks to the
  bottom of the channel gave 51 mV and one off period in selftest sample 4, and was not kept.
  Fix: a vss riser between every two risers of that switch strip and a vss track under the
  CMFB's tracks, which leave 0.2 fF from cmc to phi1. Three smaller causes then showed in 35 us
  of the wakeup deck with the common-mode nodes saved. The spine of rcp lay beside that of gp
  (12.8 fF), whose common mode steps by about 16 mV between the phases, so the vss spine now lies
  between them. Putting the CMFB's spines outermost instead set gp beside bqbp and tfbp (20 fF
  each) and moved gain_50k from -2.906 to -3.110 dB at tt. pref and pcmb had 8 um fingers
  against 6.4 um on the tail and top sources, and the model's current density differs between
  the two widths, which put vcmb 4.7 mV below the sink gate (extracted, tt), so pref now has
  6.4 um fingers and pcmb 5.34 um. The CMFB's switches to cmc and vcmb leave channel charge on
  cmc and on the refresh plates. In the schematic at ff_hot they held v1's common mode 13.5 and
  33.0 mV above vcm at the ends of phi1 and phi2 at W = 1 um, and 11.8 and 23.1 mV at 0.42 um,
  the width they now have in ludra_cmfb. A phi2 stub of 6.5 um (1.2 fF) between two cmc risers
  gives back the part left on cmc. With all of it v1's common mode is 5.8 mV above vcm at the
  end of phi1 and 2.5 mV below it at the end of phi2 at tt, and 13.3 and 8.3 mV above it at
  ff_hot (extracted). The cell grew from 96,093 to 98,975 um2. vicm_err in the wakeup runs:

  | corner | vicm_err (wakeup) | vicm_err (wakeup_late) |
  |---|---|---|
  | tt | 7.5 mV | 7.6 mV |
  | ss_cold | 5.7 mV | 6.4 mV |
  | ff_hot | 15.2 mV | 15.2 mV |

- **The drawn integrator's row judged on the schematic.** The row int1_pm_ota1 ran on the
  whole-filter loops bench, which also holds the bias, the comparator and the second integrator
  from their schematics, so signoff left it met on the schematic and open. Fix: a loop bench of
  ludra_int1 alone (benches/int1_loops.sp), with the second integrator's sampling switches, Ca
  and the comparator's input pair written as kit devices, and the bias lines and references as
  sources behind the impedances that ludra_bias shows at its pins (3 to 17 Mohm and 10 to 40 fF
  at the mirrors, 13 to 29 kohm at the buffers, from AC runs of ludra_bias at the four corners).
  With ludra_int1 listed alone, LVS then stopped on a schematic with no ludra_ota, as the leaves
  had come from the other listed cells; the configuration now names their files in the cell's
  schematic list.

## Judge (ludra_judge)

- **pass read as 1.8.** The selftest deck first wrote `let pass_end = v(pass)[last] > 0.8`, and
  ngspice took `>` as a redirection: pass_end held the pin's voltage, and a file named 0.8 held the
  output. Fix: the comparison operator `gt`, for pass and done.
- **The first edge at the release.** The comparator's decision starts high (its preset for the
  first phi1 of a test), so the judge's synchroniser, cleared to 0 while test is low, sees a
  rising edge as soon as the clear is released, a few clocks after test, not at the oscillation's
  first rise. The judge counts no clock for its first edge and waits one period before it counts,
  so the count still covers 16 whole periods (736 clocks at 46), and done rises 787 clocks after
  test at 46 clocks (selftest at tt), earlier than the plan's 28 + 17 x 46 clocks.

- **Clock buffers ahead of the clock gate.** With the gate written as a latch and an AND gate,
  the stock flow built its clock tree from clk: the routed judge of the flow bench held eight
  clkbuf_16 on clk ahead of the gate, five in the tree and three as delay buffers, and 78 hold
  delay cells. Taken as the kit's transistors (a copy of `make judge`'s netlist writer on the
  flow's final netlist, a deck outside the benches), it drew 3.42 uA at ff, 1.98 V and 125 C
  with test low and the clock running, more than the 3 uA allowed for the whole IP, while the
  synthesised netlist, which has no tree, drew 0.24 uA. Fix: the kit's integrated clock gate
  (dlclkp_1) in synthesis, so clk reaches one cell and the tree starts behind the gate; the RTL
  simulation keeps the latch and the AND gate. The routed judge then draws 0.57 uA in the same
  deck and the synthesised one 0.28 uA. The supply bench holds the synthesised netlist, so its
  power-down figure leaves out about 0.3 uA of clock tree.
- **Hold buffers for a clock uncertainty.** The 0.5 ns clock uncertainty applied to hold as well
  as setup, and the flow inserted 78 delay cells (dlygate4sd3_1) to meet it, all of it leakage
  for a judge that idles. Fix: the uncertainty applies to setup only, and the 5% derate stays on
  both. The flow bench then gave a hold slack of 0.13 ns and one delay cell.

- **The flow bench failed under the main command.** In a fresh clone of 9df44ce `make -j8
  typical` exited with 2: the stock flow's make stopped at once ("No rule to make target
  2_1_floorplan.sdc"), while the same bench passed under `signoff run`. Cause: the outer make's
  jobserver reached the stock flow's make through MAKEFLAGS and ran its steps in parallel. Fix:
  the flow bench starts the stock flow without the outer make's variables.

## Simulation

- **Latches flipped across a clock edge at trtol 10.** With the hand-written clock generator the
  wakeup bench at ff_hot traced a precharge at 33.75 us: at one rising clock edge the slaves of the
  ready count (rb) and of the test synchroniser (ts, tsd) all went to the other state in the same
  time step, with rst, en and bok still. ngspice had taken two steps across the whole clock edge,
  the second 1.3 ns long, and the same run with more nodes saved took other steps and traced none.
  Loop gates on the same late phase as the input gates (no floating node), wider loop gates and a
  9 fF MOS capacitor on each latch node did not stop it; it came back at trtol 8, with and without
  KLU. At trtol 7, ngspice's default, the same deck and the startup bench at ss_cold ran clean
  (ready_us 37.2). Fix: trtol 7 for every whole-filter run. Whether the flip is in the latch or in
  the solver is open: a latch that must be guarded by a tolerance is not yet the robust storage
  the design asks for.
- **Test-mode period one clock short, and the stray decisions.** With the hand-written
  clock generator the selftest bench at tt gave 45 clocks in every one of 20 periods (44.44 kHz),
  where the first clock generator gave 46: at each rising zero crossing the decision went high
  one strobe early, with v1 at about -20 mV, while the falling crossings followed v1. The strobe
  now comes one slow inverter after phi2 falls. Both this and the stray decisions that cut 2 of
  20 periods short at ss_cold with the first clock generator fit the comparator's latch deciding
  in steps far longer than its regeneration, though neither was rerun to show it; with the
  latch's capacitors every corner gives 46 clocks (Comparator and clock generator, the last
  entry).
- **Self-test entered before the release.** With the release waiting for bok, the precharge
  released 7 to 12 us after en, later than the test raised at 5 us, so the test entry's own
  precharge never showed and the post failed the run. Fix: test rises at 18 us, and the run is
  439 us (the release, then 17.5 periods of 48 clocks).
- **Latches still flip at trtol 7.** In the run of `.ci/run` in a fresh clone of commit
  fb7a16e, the dcgain run at tt traced an unbidden precharge at 28.76 us, the selftest run at
  ss_cold 37 of them and the selftest run of mismatch sample 4 two more. trtol 7 is therefore no
  fix. The storage itself had to change. Fix: each latch of the flip-flops is now a gated
  set-reset latch of four NAND gates (the clear on the set gate and on one latch gate), so every
  node is the output of a static gate and none is held through a pass gate; master on phi1,
  slave on phi2. With it the dcgain run at tt (gain_db 0.0036) and the wakeup run at ff_hot,
  which had both flipped, ran clean, and startup at tt gave 27.7 us. The startup run at ss_cold
  traced no flip but its output still wandered by about 3 mV at 80 us, so start_up at ss_cold
  failed as not settled. Only these four runs were made with it; the two entries below found the
  causes, and with both mended start_up at ss_cold gave 27.2 us in the CI run of commit 5fdbd58.
- **The slave's output dropped at an opening edge.** In the run of `.ci/run` of commit 9e4cd08
  nine runs traced unbidden precharges (dcgain at ss_cold and sample 4, response at tt, thd at
  ss_cold and sample 5). The dcgain deck of sample 4, rerun here with the latch nodes saved,
  traced three (63.01, 72.51 and 81.51 us), other instants than in CI. Each time the ready count's
  output ra fell for 3 ns just after phi2 rose, while its master held a one. Cause: the reset gate
  of each NAND latch took the set gate's output, so when the latch opened with its data and its
  output both at one, the reset gate fell before the set gate and pulled the output down for a
  moment, the static hazard of the four-NAND gated latch. Fix: the reset gate takes the inverted
  data (an inverter on d in the master, mb in the slave), so it never falls while the data is
  one. The same deck then ran clean, as did samples 5, dcgain at ss_cold and thd at ss_cold
  (thd_dbc -84.0).
- **Every master flipped at once in the non-overlap gap.** With the hazard gone, the response
  bench at tt still traced one precharge at 61.02 us, as the CI run had (61.01 us). The saved
  nodes showed all four masters of the clock generator going to the other state within one
  0.76 ns step, 7 ns after the clock fell, with phi1 and phi2 both low, so every latch was
  holding, and rstb and the supply still. Without KLU the same flip came at the same instant, so
  the solver is not the cause. The bare latch nodes carry about 10 fF, so a step of 0.76 ns is long
  against a node that a gate can swing by 1.8 V, and the discretised circuit has a solution with
  the latch on either side. Fix: 50 fF MIM capacitors on each latch node of the flip-flops.
- **Decisions that changed between strobes.** The selftest run at ss_cold with reltol 3e-3 and
  trtol 20 (outside CI, with the flip-flop repairs above) traced no unbidden precharge, but 8 of
  its 21 periods were off the median (16 to 46 clocks against 46). Reading each edge of the
  decision against v1 showed where: every short period held a pulse of the decision of 0.4 to 0.9
  clocks that began 40 to 60 ns after a clock edge, between strobes, against the sign of v1
  (v1 at -283 mV and the decision going high, for example), and the next strobe put it back. The
  comparator's SR latch holds in that time, so nothing in the circuit can set it: it is the flip
  of the flip-flops again, on latch nodes of about 20 fF. Fix: 50 fF MIM capacitors on q and qb.
  The comp_decision bench still decides 5 mV in 2.06 ns at tt and 3.47 ns at ss_cold, and the
  preset holds.
- **Leaner flip-flops, for CPU time.** The NAND-latch flip-flops held 42 transistors each,
  210 of the clock generator's 400. A flip-flop of 22 was tried: each latch a transmission gate
  into a static gate (a NAND with the clear in the master, a NOR in the slave), closed by a
  clocked inverter that is off while the transmission gate is on, with 50 fF on each held node.
  In the clkgen_phases bench at tt it gave the same gap (6.16 ns), early lead (1.26 ns) and
  ready time (2.01 us). Run side by side at tt, the dcgain bench took 253.9 CPU-seconds against
  277.5 with the NAND latches, 8.5% less, with the same gain (0.0036 dB). startup at ss_cold gave
  27.24 us and selftest at tt and ss_cold 45 and 46 clocks in every period, but mismatch samples
  1 and 4 gave periods_off 1 and 4 (44 to 46 clocks) where the CI run of the NAND latches gave 0
  in every sample. A rerun of sample 4 with more nodes saved took other time steps and gave
  other decision instants from the first period on, so near a zero crossing the count of clocks
  follows numerical detail as well as the circuit (the traced flip of the comparator's latch
  under Comparator and clock generator is one such detail), and whether the flip-flop moved it
  is not known. With so small a saving and that risk to a met row, the NAND latches stayed at
  first. With the comparator's latch capacitors (Comparator and clock generator, the last entry)
  the same flip-flop was run again, in `signoff sim signoff/ludra.toml selftest` of commit
  d49f43e: 46 clocks in every period at the four corners, 45 to 46 over the four samples,
  periods_off 0 in all eight; startup gave 27.24 us at ss_cold and 33.74 us at ff_hot and wakeup
  32.2 and 36.7 us (`signoff sim signoff/ludra.toml startup wakeup --corner ss_cold,ff_hot`). It
  is now the clock generator's flip-flop: 300 transistors in all, 22 in each of five flip-flops.
- **Device bypass, tried for CPU time.** ngspice's bypass option (a device whose terminal voltages
  moved less than the tolerances keeps its last currents) cut the dcgain bench at tt, with the
  leaner flip-flops above, from 268 to 177 CPU-seconds, with the gain moving from 0.0036 to
  0.0119 dB. The startup bench at ss_cold, though, gave a ready time of 32.74 us against 27.24 us
  without it, so it changes what the slow bias start-up does, and it was not taken.
- **The trapezoidal method, tried for CPU time.** On 11 us of the dcgain bench trap took 43% fewer
  Newton iterations than gear. Over whole runs it flipped latches: the response run at tt traced
  two precharges and thd at ss_cold five. phi2, at rest, rang from step to step (+-75 mV), the
  steps then grew to 1.7 ns across phi1's rising edge and the ready count's latches came out of
  that step half way. gear stays. Two other options gave nothing: an iteration limit of 40 (itl4)
  left every count unchanged, since the rejected steps are rejected on truncation error, and a
  50 ns step limit saved 3% of the iterations.
- **Looser tolerances at ss_cold (open).** startup and selftest at ss_cold were run with reltol
  3e-3 and trtol 20 (KLU, as in every run), twice: with the leaner flip-flops above and the
  committed layout, and with the NAND flip-flops and the layout trial of the CMFB tracks. The
  committed design itself was not run at these tolerances. In all four runs no precharge rose
  unbidden, so the clock generator's flip-flops held; startup gave 27.24 and 32.74 us. Both
  selftest runs, though, had decisions that changed between strobes, mostly going high, some 50 or
  70 to 80 ns after a clock edge where the steps are long (periods_off 4 and 2, one period of 5
  clocks). Only the decision was saved in those runs, so which of the comparator's latches was
  carried across (the StrongARM, as in the traced flip under Comparator and clock generator, or
  the SR latch) is not known. With the comparator's preamplifier and decision latch, every
  whole-filter run now takes trtol 10 (The truncation tolerance, for CPU time, below), and in the
  CI run of eddeb2f no precharge rose unbidden and every test-mode run at the four corners and
  four samples had periods_off 0; reltol 3e-3 and trtol 20 were not run again.
- **The clock source's corners, for CPU time.** The benches' clock was a 2 ns pulse, whose four
  corners a clock are breakpoints: at each, ngspice restarts at first order with a short step. In
  20 us of the dcgain bench at tt, 77% of the 131 time points a clock lay in the 20 ns after the
  two clock edges. A clock with the same 2 ns edges (10 to 90%), rounded by a tanh
  (benches/sources.spice), has no corners: 30 us of the same deck took 2,823 accepted time points
  against 7,560 and 40.6 against 61.9 CPU-seconds. With it, latches flipped in single long steps (the
  next entries): the bias latch and the flip-flops are mended, and the test-mode deck keeps the
  pulse, as its comparator is not mended. With the mended
  latches, dcgain, response and startup at tt gave 0.0040 dB, -2.9073 dB and 27.72 us against
  0.0036, -2.9061 and 27.74 with the pulse, and the wake-up waveform lay within 0.05 mV of the
  pulse's (`signoff sim signoff/ludra.toml` of those benches at tt, their posts rerun by hand on
  the same records once the reading had moved to 220 ns, as in Readings interpolated across the
  next edge, below).
- **A bias latch flipped by one 13 ns step.** With the rounded clock, the wakeup bench at tt traced
  the precharge coming back at 39.5 us: bok fell from 1.80 to 0.04 V within one step of 13 ns just
  before a clock edge, with set and reset idle. The NOR gates of the latch can carry the 50 fF on
  bok across mid-rail in well under a nanosecond, so the discretised circuit had a solution with
  the latch on either side. Fix: bok is driven weakly (NMOS of L 10, three PMOS of L 2 in series,
  at most 11 uA at ff and -40 C) into 0.5 pF, so a 20 ns step moves it by at most 0.22 pC against
  the 0.45 pC to mid-rail.
- **Flip-flops flipped by one 3.5 ns step.** Next, dcgain at tt traced a precharge at 40.5 us: in
  one step of 3.5 ns across the fall of phi1, the master of ra and the slave of rb, both holding,
  went to the other state (mi from 1.80 to 0.23 V, si from 1.80 to 0.22 V). Fix: the data device
  of each holding clocked inverter is long (NMOS L 16, PMOS L 8; at most 6.8 uA at ff and -40 C
  with its clock device in series, 3.7 uA at ff_hot), into 200 fF on mi and si, so a 20 ns step
  moves a held node by at most 0.7 V. clkgen_phases at tt still gives a gap of 6.13 ns, an early
  lead of 1.27 ns and a ready time of 2.016 us.
- **Readings interpolated across the next edge.** With no time point forced at the clock edges,
  the outputs read at 240 ns, 10 ns before clk rises, were interpolated within steps that ended
  inside the edge, 4 to 15 mV off in single clocks, and the wakeup and startup records never
  stayed in their 1 mV band. A source of corners at 240 ns, tried first, put no time points
  there (a pulse whose rise and fall filled its period). Fix: the posts read the outputs at
  220 ns, where the step around the reading lies before the edge; in the clock traced, the
  output there was within 0.1 mV of its value at 240 ns.
- **The StrongARM latch swapped while it waited (fixed by the preamplifier).** With the rounded
  clock, the selftest bench at tt gave periods of 2 to 45 clocks (periods_off 34). Traced: with
  cclk still high, the decided latch swapped op and on within one step of 3.2 ns across the fall
  of phi1, and the SR latch behind it followed. Three repairs were tried and none is kept. An
  output latch set from both sides by the decision and held by weak clocked keepers into 200 fF
  left the swaps of the StrongARM itself (periods_off 30, 72 and 56 at tt, ss_hot and ff_hot). A
  strobe ended 60 to 120 ns after it began (a weak NMOS into 0.4 pF) left a quiet decided state
  inside the strobe, and at ss_hot the latch swapped there in one 13 ns step. A self-timed strobe
  that reset the latch a few nanoseconds after its decision gave decisions that no longer
  followed v1 (about half of them right, at up to 139 mV) for a cause not found, with and without
  a time-step guard at the strobe. The test-mode deck therefore keeps the 2 ns pulse clock, whose
  corners hold the steps short at the strobe and at the fall of phi1, as in every run before; its
  runs cost what they did. The comparator's preamplifier (Comparator and clock generator) now
  takes the latch's gates to the rails, so the decided latch has one state only, and the
  test-mode deck runs on the rounded clock.
- **The test-mode run at half its CPU time, four attempts (two thirds reached).** The aim was
  the selftest run at tt in at most half of the pulse deck's CPU time, tolerances unchanged. The
  first three attempts failed and are not kept; the fourth is kept and reaches two thirds.
  1. A short strobe and a weakly held decision. The StrongARM was strobed for about 15 ns (two
     L 6 um inverters delayed cclk), then reset, and its decision was kept on a node driven
     strongly only while the latch was decided and otherwise held through L 8 and 16 um devices
     into 200 fF, so a decided latch never waited through phi1. With the rounded clock the
     decisions still went wrong (periods of 2 to 44 clocks, periods_off 11 in the first 120 us
     at tt). Traced at 19.75 us: one step of 4.36 ns crossed the clock edge and the whole
     integration phase of the StrongARM, and ended with op 11 mV below on while v1 stood at
     +66 mV. The comp_decision bench gave 3.35 ns for 5 mV at tt and 11.8 ns for 0.5 mV at
     ss_cold with this cell, a strobe of 14.5 and 17.5 ns.
  2. The same comparator with time points forced only at the decision: a sawtooth source in the
     deck whose one corner a clock falls 2 ns before the clock's rising edge. Every decision was
     right (46 clocks in all 17 periods, periods_off 0, 439 us at tt), but the run took 4,356
     CPU-seconds against 4,258 for today's deck run beside it (825,231 against 805,879 Newton
     iterations). Once a step is forced short before the edge, ngspice resolves the edge and
     all that follows it, which costs what the pulse's corners did. Guards of pulse corners at
     the strobe gave 91% of today's iterations over 70 us. With the pulse clock the same
     comparator took 15% more iterations than today's (247,264 against 214,835 over 120 us).
  3. A slower StrongARM, so that the step into its regeneration would be shorter than the
     regeneration. In a deck of the comparator alone with a rounded strobe, a 0.7 V tone at
     43.5 kHz and steps of up to 20 ns, eight sizings (tail L 0.15 to 4 um, 98 to 800 fF on op
     and on, latch devices L 0.15 to 4 um) gave 6 to 128 wrong decisions of 235, against none
     with a pulse strobe (today's cell gave 48). Traced with the tail at L 2 um and vin at
     -8 mV: op and on went from 1.174 and 1.292 V to 1.068 and 0.894 V in one step of 5.97 ns.
     An implicit step longer than the regeneration's time constant can land on either side, and
     the integration phase before it lets the steps grow to several times that constant,
     whatever the latch's speed.

  A bound on the lever: with an ideal sampling comparator (a behavioural stand-in in a copy of the
  deck, not a circuit of the IP) the rounded clock needed 54% of today's Newton iterations over
  the first 70 us (65,909 against 122,583), and 60% with the comparator of attempt 1 deciding
  wrongly, so with this clock no comparator brings the test-mode run to half: the rest of the
  filter in test mode costs that much. The runs above were made in dev copies of the selftest
  deck at tt. Newton iterations, which do not move with the machine's load, compare the short
  runs; the CPU times of attempt 2 come from two full runs made side by side.
  4. A preamplifier ahead of the StrongARM and a decision latch with weak keepers (Comparator and
     clock generator), with the rounded clock. Every corner and sample passes with periods_off 0,
     and it is kept. The selftest run at tt took 531,766 Newton iterations and 50,797 accepted
     time points against 807,079 and 122,524 with the pulse clock (66% and 41%): the steps across
     the clock edges are longer, but each needs more Newton iterations (7.6 a time point tried,
     against 4.9). Over 60 us the window's own closing edge cost 4.5% of the iterations with 98 fF
     on its delay node (74,446 against 71,126 with 50 fF, which is kept; the kept design took
     516,924 Newton iterations at tt in the CI run of c53a42b, 64%), and between the edges
     the steps are held at the bench's 20 ns limit, which the latches' hold margins assume. The
     half is not reached; this attempt brings the run to two thirds.
  Three other levers were measured on 60 us of the pulse deck at tt and not taken. Device bypass
  took 25% off the CPU time with the same decisions (118.5 against 158.4 CPU-seconds side by
  side), but it moved the start-up at ss_cold (Device bypass, above). An iteration limit of 20
  changed nothing. The drawn integrator's extraction costs half as much again as its schematic
  (125 against 83 CPU-seconds, both with bypass; 1,974 wiring capacitors and 53 more transistors,
  as the fingers are extracted one by one), but the extraction is the view to be signed off.
- **The truncation tolerance, for CPU time.** Every whole-filter bench ran at trtol 7, ngspice's
  default. On 60 us of the test-mode deck (dev copies of the selftest deck of c53a42b, the judge
  in d_cosim, one option changed at a time), the Newton iterations at tt were 70,249 at trtol 7,
  50,245 at 10, 41,314 at 14 and 37,292 at 20, and at ss_cold 122,277 at 7, 87,462 at 10 and
  74,905 at 14; at tt the rejected time points fell from 2,415 to 1,046 at trtol 10. Three other
  levers gave less and are not taken: abstol 1e-10 took 8% off the iterations at trtol 7 and
  nothing at trtol 10 (50,056); moving every coupling capacitor under 1 fF of the extracted
  ludra_int1 (1,546 of 1,974, 0.32 of 4.67 pF) to ground took 5% off (66,904), and the extraction
  is the view to be signed off; ludra_int1 from its schematic took 77,898 iterations, more than
  the extraction, in less CPU time (170 against 207 CPU-seconds side by side). Fix: trtol 10 for
  every whole-filter bench (signoff/ludra.toml) and xtrtol 10 in the test-mode deck. The runs of
  `.ci/run` of c53a42b (trtol 7) and eddeb2f (trtol 10), with the same circuits, give the cost of
  the looser tolerance in the figures: thd at ss_cold -82.2 against -77.2 dBc and at tt -85.1
  against -83.0 dBc (over the corners and samples thd moved by -4.0 to +4.9 dB, both ways),
  wake_up at ff_hot 31.7 against 36.7 us, start_up at ss_cold 26.7 against 31.2 us, i_powerdown
  0.307 against 0.401 uA, i_active 164.9 against 165.5 uA, vicm_release at most 12.2 against
  11.9 mV, and test-mode counts that moved by up to 3 clocks in one run (tt sample 3, 735 against
  732); dc_gain and gain_50k moved by at most 0.0004 and 0.004 dB, and the phase margins, from
  AC runs, not at all. Every row stays met; of the rows that moved, the stretch rows come nearest
  to their limits, wake_up_stretch at ff_hot (36.7 against at most 40 us) and thd_stretch at
  ss_cold (-77.2 against at most -66 dBc). These moves are the simulation's accuracy at these
  tolerances, not the circuit's: THD near -80 dBc, a wake-up read against a 1 mV band, where one
  clock more or less moves the figure by 0.5 us, and a power-down current averaged over 15 us of
  slowly settling nodes all follow the time steps. At trtol 14 (a dev clone, dcgain and thd at tt
  and startup at ss_cold) thd at tt gave -82.3 dBc and start_up at ss_cold 26.7 us; it was not
  taken, as trtol 10 already brought CI within its 45 minutes.
- **CI over its 45 minutes.** The run of `.ci/run` in a fresh clone of 35c63dc took 3,776 s
  (63 minutes) with the same whole-filter circuits and decks that took 2,978 and 3,059 s before,
  and gave the same figures. Cause: the eight selftest runs, 18,174 of its 28,656 CPU-seconds,
  fill the cores, and on that machine each took a third more than before (2,199 against 1,645
  CPU-seconds at tt). No fix is kept: the three attempts above at a cheaper test-mode run failed.
  The runs of `.ci/run` in fresh clones of 9df44ce and e7a2502, with the judge, the model and the
  flow, took 2,562 s and 2,501 s (42.7 and 41.7 minutes): the selftest runs stop once done rises
  (412 us against 439 us) and took 1,292 to 1,558 CPU-seconds each in e7a2502's run, 11,661 in
  all; the rest of the difference from 35c63dc's run was not traced. With the comparator's
  preamplifier and the rounded clock in the test-mode deck, a run on a commit of the same
  circuits that is not on main took 2,408 s (40.1 minutes), its selftest runs 778 to 1,900
  CPU-seconds each and 9,456 in all, and a run with the judge's count in steps of 16 as well
  (also not on main) took 2,915 s (48.6 minutes), every bench slower (21,458 against 17,352
  CPU-seconds in all), with the same verdicts. The run of c53a42b, which holds both, took 4,225 s
  (70.4 minutes), over the 45, with the same verdicts: its eight selftest runs took 1,168 to 3,550
  CPU-seconds, at tt 1,891 for 516,924 Newton iterations (3.66 ms each, where a 60 us deck alone
  on the same machine took 1.78 ms each), and the one at ss_cold, 3,550 CPU-seconds for 925,455
  iterations, set the wall time; dev runs of 60 us ran beside it from its 40th minute on. The
  eight runs that share the cores slow one another by a factor that moved from about 1.1 to 2
  between runs, so the wall time of CI follows the machine as much as the count of iterations.
  Fix: trtol 10 (The truncation tolerance, for CPU time, above). The run of eddeb2f took 2,135 s
  (35.6 minutes), exit 0: its selftest runs took 627 to 1,737 CPU-seconds (at tt 1,007 for
  394,235 Newton iterations, 2.55 ms each; at ss_cold 1,737 for 684,566), 8,379 in all, and the
  whole filter's benches 15,176. The selftest run at ss_cold stays the longest: every bench takes
  about twice the iterations at ss_cold that it takes at tt, and in the test-mode deck most of the
  extra time points fall in the 20 ns after the clock's rise (1,961 points there over 80 clocks at
  ss_cold against 285 at tt, at trtol 10), where phi2 falls, phi1 rises after a wider gap than at
  tt, and the StrongARM's strobe kicks the preamplifier's rail output ap from 1.59 to 1.12 V, which
  recovers over some 15 ns (traced in a 22 us dev run at ss_cold).
- **The main command over its 15 minutes (met at the fourth attempt).** `make -j8 typical` runs
  every bench once at tt; every bench but selftest is done within about 4 to 5 minutes, and the
  selftest run at tt, one ngspice run on one core, is the rest of the wall time. Four attempts,
  each in a fresh clone with an empty HOME on this machine of 8 cores:
  1. With the 2 ns pulse clock in the test-mode deck (e7a2502): 1,510 s, the selftest run 1,496
     CPU-seconds.
  2. The comparator's preamplifier and decision latch, and the rounded clock in the test-mode
     deck (a commit of the circuits of c53a42b, not on main): 1,024 s (17.1 minutes), exit 0, the
     selftest run 1,008 CPU-seconds, the other benches done within 316 s.
  3. The judge's count out of d_cosim in steps of 16 until done, as each change of a d_cosim output
     is an event that the analog steps stop at (in c53a42b): over 60 us of the deck at tt a count
     held at zero took 2.5% off the Newton iterations (69,337 against 71,126), but over the whole
     run at tt no saving showed: 517,230 Newton iterations in a run on a commit not on main, and
     516,924 in the CI run of c53a42b, against 514,377 with the count whole. The main command
     took 1,387 s (exit 0, the selftest run 1,368 CPU-seconds) in a fresh clone of a commit with
     this change (not on main), with two 60 us dev decks running beside it during its first seven
     minutes.
  4. trtol 10 for every whole-filter bench and the test-mode deck (eddeb2f; The truncation
     tolerance, for CPU time, above): 758 s (12.6 minutes), exit 0, all 26 rows at tt met, the
     selftest run 745 CPU-seconds and 394,235 Newton iterations, the other benches done within
     about 240 s.
  The machine's own speed moves the figure too: the same 60 us dev deck took 122.5 CPU-seconds
  beside the selftest run of attempt 2 and 135.5 alone half an hour later, and on the day of
  attempt 4 a 60 us dev deck of c53a42b at trtol 7 took 125.1 alone (70,249 Newton iterations).
  What is left to gain, if a slower machine needs it: the judge's clock input
  and its other bridges cost about 5% of the iterations over 60 us (65,785 without the judge), the
  latches' hold margins fix the bench's 20 ns step limit, which holds about a third of the
  test-mode deck's time points, and the extraction of ludra_int1 costs half as much again as its
  schematic (the test-mode run at half its CPU time, above).
- **The judge's bridges doubled the test-mode run (fixed).** With ludra_judge in d_cosim the
  selftest run at tt took 3,887 CPU-seconds and 1,678,678 Newton iterations, about twice the deck
  without the judge. Any A device did it: in copies of the deck a lone dac_bridge fed by a
  constant, a d_source clock, or the adc_bridge with d_cosim and no dac_bridge each doubled the
  time points (40 us of the deck: about 149,000 Newton iterations against 68,000), and the
  bridges' delays made no difference. Cause: ngspice lowers trtol from 7 to
  1 in a deck that holds an A device and prints "Reducing trtol to 1 for xspice 'A' devices"; a
  deck of one RC and a pulse, 20 us, gave 1,246 time points alone and 1,454 with an unconnected
  d_pulldown and d_inverter, with a gain code model, or with trtol = 1, and `.option trtol=7`
  does not undo it. Fix: `set xtrtol=7` in the selftest deck's control block, so the deck keeps
  the truncation tolerance of every other bench (1,246 points in the RC deck); the bench fails
  when ngspice does not report "Override trtol to 7".
