Design review of the Ludra plan: the project's table
=====================================================

The findings R1 to R11 come from the review of the plan that was made before any circuit was
drawn; the cases S1 and S2 come from a second review of the plan; R12 to R21 come from the review
of the first build and of the plan for drawing the first integrator, R22 to R26 from the
review of the drawn first integrator, and R27 and R28 were met while the model and the judge
were built. For each: what fails, how bad it is, what was done, and
which bench, row or test covers it now. Where the covering part is not built yet, the table says
so, and the part stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The test loop stalls on a few millivolts of comparator or OTA2 offset, or does not start
       when the held decision matches the output's sign.
     - serious
     - Cq is 13 units in normal mode and 8 in test mode (ludra_int1, the qb part parked); test
       reference 0.35 V differential (trefp, trefn); precharge at test entry (ludra_clkgen's
       tedge); the comparator strobes at the end of phi2 (cclk) and steers the next phi1; the
       first phi1 of a test uses the preset decision (strobe enable sen in ludra_clkgen).
     - tests/test_measure.py, test_relay_loop_stalls_outside_offset_window (ideal loop: 46 clocks
       from -50 to +60 mV). The selftest bench runs the oscillation on transistors with the judge acting; rows
       selftest_pass and selftest_mismatch (pass at every corner and over four samples) and
       selftest_periods_mismatch (periods_off 0).
   * - R2
     - The test run ends before the judge is done.
     - serious
     - The judge waits one period, counts 16, and ends every test after 2,048 clocks; the
       selftest run stops once done rises and ends at 462 us at the latest (R18).
     - The selftest bench (rows selftest_pass, selftest_mismatch); the logic bench's
       no-oscillation, slow and fast cases (rows logic_bench, logic_cases).
   * - R3
     - Shorted integrating capacitors put the OTA inputs near vdd/2 at wake-up.
     - serious
     - In power-down and until the ready chain releases, the OTA-side plates are held at vcmi
       and the outputs at vcm (ludra_int1, ludra_int2, ludra_cmfb, pre); the CMFB capacitors
       are preset.
     - The wakeup bench prints vicm1_v and vicm2_v at release and the startup bench the ready
       time, at every corner of the rows wake_up and start_up. At tt the inputs sit at 0.58 V at
       release against 0.44 V in operation: vcmi has not settled when pre falls (design notes).
   * - R4
     - The noise budget left out paths; 175 to 195 uVrms at ff_hot with the first unit set.
     - serious
     - Unit set Cin = Cfb = 12, Cq = 13, CI1 = 65, Ca = 15, CI2 = 125 units of 50 fF, in
       ludra_cap1 and ludra_cap2.
     - Row noise (the model's estimate from the OTA's .noise and kT/C) at every corner (R28).
   * - R5
     - The stated unit counts could not give -3 dB at 50 kHz.
     - minor
     - The unit set of R4: -3.00 dB, f0 50.1 kHz, Q 0.705 in the ideal z-domain response.
     - tests/test_measure.py, test_unit_set_response; on transistors the rows gain_50k,
       lowpass_typ and gain_50k_mismatch.
   * - R6
     - Period sensitivities were wrong; periods need not be even.
     - minor
     - Test period 46 clocks; the judge counts 16 periods of any length.
     - The selftest bench prints period_clocks beside the model's period; row model_fosc at
       every corner. `make records` gives the model's distance to a step edge and the periods
       over 1,000 capacitor mismatch draws at each corner (doc/records.md).
   * - R7
     - vcmi was put on the bottom plates while sampling.
     - minor
     - vcmi on the top plates in sampling (ludra_int1, ludra_int2).
     - The netlists as written; the gain rows on transistors.
   * - R8
     - One extra clock of comparator delay locks the loop into a 1 MHz chatter.
     - minor
     - The decision steers the next phi1 and must come inside it: the reference switches close
       on the late phi1, and what settles on Cin by the end of phi1 follows the decision whatever
       the switches saw first. The strobe falls at the end of phi2 only once the enable sen has
       seen a whole phi2 of the test (design notes).
     - Block benches comp_decision (0.5 mV decided in 8.6 ns at ss_cold with the preamplifier,
       against about 240 ns of phi1, from `signoff sim crossings/ludra_crossings.toml
       comp_decision` on commit eddeb2f) and clkgen_phases (gap 8.89 ns at ss_cold with the
       hand-written clock generator, from `make crossings` on commit 3363e08), run outside CI, as
       no row uses them. The selftest bench runs in CI and gives the ideal loop's
       46 clocks at every corner (R14).
   * - R9
     - The judge could wrap its count and never end without oscillation.
     - minor
     - Saturating count and the 2,048-clock timeout.
     - The logic bench's no-oscillation cases (cmp low, cmp high: done at clock 2,050, fail),
       rows logic_bench and logic_cases.
   * - R10
     - The power-down budget left out the judge's leakage.
     - minor
     - The judge's clock is gated off outside test mode; its leakage is measured in the supply
       bench with the judge's cells (R20).
     - Row i_powerdown at ff_hot; the datasheet's power-down current.
   * - R11
     - The CI estimate left out faults and a 2-core machine.
     - minor
     - Planted circuit faults aim at short rows (the first one at loops); each bench prints its
       CPU time.
     - The CI log and the README's table of measured run times.
   * - S1
     - Standard-threshold transmission gates do not conduct over the signal range at ss_cold
       (1.06 V on a 1.62 V supply), so settling fails there first.
     - serious
     - Low-threshold nfet and pfet in ludra_tg for every switch carrying input, output or vcm
       levels; standard nfet switches (ludra_swn) only at the 0.45 V top plates.
     - The project's row tg_ron_swing (tg_ron bench, worst on-resistance from 0.45 to 1.15 V at
       every corner, at most 10 kohm; 2.71 kohm at ss_cold).
   * - S2
     - A repeated test can return the previous verdict, and an aborted one leaves a partial
       count, because the judge's clock stops while test is low.
     - serious
     - Rule for the judge: cleared asynchronously while test is low, released through a
       synchroniser, verdict read while test is high (Ludra judge description, Mode changes).
     - Repeated-test and aborted-test cases of the logic bench (rows logic_bench,
       logic_cases).
   * - R12
     - Simulation cost: CI took 88 minutes of 120 on 8 cores, a whole-filter transient 2.6 to 5
       CPU-seconds per simulated microsecond, and the clock generator held 426 of 655 transistors.
     - serious
     - A hand-written clock generator (ludra_clkgen) with gate delays instead of RC ramps; bench
       lengths set by settling (dcgain 85 us, response 100 us, thd 145 us, selftest 439 us);
       the SAR load clocked by the filter's phases; ngspice's KLU solver, taken back once the
       flip-flops were static (R13); no time-step guard, since the comparator's latch got the
       charge that lets a step follow its regeneration (R14); a bench clock with rounded 2 ns
       edges instead of a pulse's corners, which cost 2.7 times the time points, in every
       whole-filter bench, the test-mode deck too since the comparator got its preamplifier
       (R23; design notes, Simulation); trtol 10 for every whole-filter bench, which took 29% off
       the test-mode deck's Newton iterations. The run of `.ci/run` on c53a42b, at trtol 7, took
       4,225 s, over the 45 minutes; the run of eddeb2f, at trtol 10 with the same circuits,
       took 2,135 s (35.6 minutes) with the model, the judge and its flow (README, Run times).
     - Each bench prints cpu_s; the README's run-time table and the CI log's wall time.
   * - R13
     - Flip-flops that a long time step, a looser tolerance or KLU could flip raised an unbidden
       precharge (start_up at ss_cold void).
     - serious
     - Master-slave flip-flops in ludra_clkgen, each latch a transmission gate into a static
       gate, closed by a clocked inverter that is off while the gate is open, so no driver fights
       another; each held node is held only through a long device, at most about 7 uA, into
       200 fF, so no step of up to 20 ns can carry it across, and the bias latch's bok likewise
       (at most 11 uA into 0.5 pF); cleared while en or bok is low. Every whole-filter bench
       runs at trtol 10 since eddeb2f (design notes, Simulation). With 50 fF and strong hold
       devices, one 3.5 ns step flipped two held nodes and a 13 ns step the bias latch once the
       bench clock had no corners. The earlier pass-gate
       latches flipped at trtol 7 to 10, and the NAND set-reset latches that came between them
       held 42 transistors a flip-flop (design notes, Simulation).
     - Every whole-filter run in CI (the posts fail a run whose precharge rises unbidden), with
       KLU and trtol 10; start_up is met at every corner (31.2 us at worst, at ss_cold, in the CI
       run of eddeb2f). Outside CI, startup and selftest at ss_cold with
       reltol 3e-3 and trtol 20, with a trial flip-flop or a trial layout (design notes,
       Simulation): no precharge rose unbidden, but the comparator's decision changed between
       strobes in both selftest runs (open).
   * - R14
     - A stray comparator decision cut 2 of 20 test-mode periods short at ss_cold.
     - serious
     - The flip-flops and the SR latch nodes that a long step could carry across got 50 fF each
       (design notes); the SR latch has since become a decision latch held by weak keepers into
       200 fF (R23). The StrongARM latch decided within time steps a hundred times its
       regeneration, with a charge swing inside ngspice's charge tolerance, so the step could end
       on either side (design notes, the StrongARM latch decided within steps far longer than its
       regeneration). Fix: 98 fF on op and on; the comp_decision deck, rerun by hand, then
       decides right with steps capped from 20 ps to 3 ns, and the selftest bench needs no time-step guard. In
       `signoff sim signoff/ludra.toml selftest` of commit bb8dc3c every period was 46 clocks
       at the four corners and 45 to 46 over the four samples, periods_off 0 in all eight.
     - selftest prints periods_off; the project rows selftest_periods (every corner) and
       selftest_periods_mismatch (the four mismatch samples) hold it at 0.
   * - R15
     - The integrators were released on a count of clocks from en, with the references unsettled
       (OTA inputs 0.58 V against 0.44 V at tt) or with no reference current at all.
     - serious
     - A bias-valid detector in ludra_bias (bok); the ready count starts when bok rises. The
       error left after that was the operating common mode settling below vcmi: v1's common
       mode sat up to 95 mV above vcm, through the coupling of the phase lines into the drawn
       CMFB, and the second integrator's summing node followed by charge balance. The CMFB's
       risers and tracks are now shielded with vss and its switches to cmc and vcmb are 0.42 um
       wide (design notes, Layout of the first integrator).
     - The wakeup and wakeup_late benches (ibias 5 us after en) print vicm_err_mv, held by the
       project rows vicm_release and vicm_release_late within 30 mV at every corner: 2.2 to
       11.8 mV over both benches and the four corners in the run of `.ci/run` of b7d43ba.
   * - R16
     - Ideal wire-load capacitors inside the cells to be drawn, refused by LVS and counted twice
       once extracted.
     - minor
     - None left in ludra_ota, ludra_cmfb and ludra_int1; ludra_int2 and ludra_top carry
       estimates scaled from the extracted ludra_int1.
     - LVS of ludra_int1 (signoff/ludra_int1.toml); every whole-filter bench simulates
       ludra_int1 extracted.
   * - R17
     - The planted OTA fault goes blind once ludra_int1 is simulated from its layout, and the
       model's noise fault would too if the model took OTA1 from the layout.
     - minor
     - Three cascode slips in ludra_ota aimed at pm_ota2, which the second OTA, simulated from its
       schematic, carries. In the fault run of `.ci/run` on eddeb2f at tt: both folding cascodes
       ten times wider and longer gave 19.7 deg, ten times wider and six times longer 44.7
       deg, both caught; both 10 um long gave 71.6 deg against 88.3 without, not caught, and
       that case stands on the pending list as a miss. The model's fault
       (tests/faults/ota_sink_small.patch) draws the OTA's NMOS sinks at W 5.06 um, L 0.79 um
       instead of W 16 um, L 2.5 um, a slip of the area that carries most of the flicker noise,
       in the ludra_ota leaf, which every block run of the model bench takes.
     - The faults check of signoff/ludra.toml: the sink slip raised the model's noise_uvrms to
       268.8 to 330.3 (301.9 at tt) uVrms against at most 200 in the fault run of eddeb2f, caught.
   * - R18
     - The selftest run ends before the judge can decide on a period at the window's edge.
     - serious
     - The run stops 100 ns after done rises (ngspice's `stop when`) and ends at 462 us at the
       latest: test rises at 18 us, after the release at every corner. The judge's first edge is
       its release, as the comparator's decision starts high, and done rises 16 periods after
       the oscillation's first rise, which came about 51 clocks after test at tt: 787 clocks
       (393.5 us) after test at 46 clocks in the selftest run at tt, and about 51 + 16 x 48 = 819
       clocks (427.5 us) at the window's edge of 48, inside the run, which reaches 888 clocks
       after test. The model's block runs go into the four
       corner runs only.
     - The selftest bench, rows selftest_pass (every corner) and selftest_mismatch (four
       samples): pass and periods_off 0 at the four corners (a count of 736 at tt, ss_cold and
       ss_hot, 730 at ff_hot), pass with counts of 720 to 736 over the four samples, every run
       stopped by 411.8 us in the CI run of eddeb2f. The logic bench's window-edge cases decide
       a 48-clock period (pass, 768) and a 44-clock one (pass, 704) in Icarus.
   * - R19
     - A supply ramp with en high left the ready chain in whatever state the ramp gave it.
     - serious
     - The ready chain and the test synchroniser are cleared while bok is low, and bok stays low
       until the supply, the reference current and the references are valid.
     - The startup bench (en tied to the ramping supply) at every corner, row start_up.
   * - R20
     - The judge's leakage alone can approach the power-down limit.
     - serious
     - `make judge` synthesises rtl/ludra_judge.sv with Yosys onto the kit's sky130_fd_sc_hd
       cells (182 cells) and writes them as the kit's transistor-level subcircuits
       (tools/judge_netlist.py), which the supply bench simulates in place of the judge, with the
       filter's clock running and test low. No hvt header: at ff_hot the whole IP drew
       0.307 uA in power-down with the judge in the CI run of c53a42b, at trtol 7, against
       0.079 uA without it in the CI run of 35c63dc, at the same tolerance, so the judge's share
       is about 0.23 uA, below the 1 uA that would call for the header. At trtol 10 the CI run
       of eddeb2f gave 0.401 uA with the judge, as the average over 15 us of slowly settling
       nodes follows the time steps (design notes, Simulation). The clock tree that the stock
       flow adds is not in that netlist: in a deck outside the benches the routed judge drew 0.57 uA at ff, 1.98 V and 125 C, once the kit's
       clock gate put the tree behind the gate, and 3.42 uA before (design notes, Judge).
     - Row i_powerdown (supply.ipd_ua at ff_hot) with the judge's cells, in the CI runs of
       c53a42b and eddeb2f.
   * - R21
     - The crossings were not the specification's.
     - minor
     - Block benches at ss_cold, at ff with 125 C and 1.62 V, and with the passives against the
       transistors (crossings/ludra_crossings.toml, `make crossings`), outside CI.
     - The crossings table in the README, with its run.
   * - R22
     - The drawn integrator's row int1_pm_ota1 stood open on a reason that named a fault of
       signoff, but signoff works as its rules say: a row of kind analog is signed off only on a
       bench whose every listed cell is drawn, and the loops bench held the bias, the comparator
       and the second integrator from their schematics.
     - serious
     - A loop bench of ludra_int1 alone (benches/int1_loops.sp): the second integrator's sampling
       switches and Ca and the comparator's first preamplifier stage are kit devices in the deck, and the bias
       lines and references are sources behind the impedances that ludra_bias shows at its pins.
       The configuration lists ludra_int1 alone and names the leaves' files in its schematic
       list. The 'tool:' row is off the pending list (design notes, Layout of the first
       integrator).
     - Row int1_pm_ota1 (loops.pm1_deg) of signoff/ludra_int1.toml, judged on the extraction at
       the four corners: 85.97, 87.62, 86.66 and 85.52 deg at tt, ss_cold, ss_hot and ff_hot in
       the CI run of eddeb2f (SIGNOFF PASS), with the comparator's first preamplifier stage as
       the load on v1. The whole-filter loops bench keeps pm_ota1 in signoff/ludra.toml: 85.97
       deg at tt in the same run.
   * - R23
     - The test-mode deck is most of the simulation cost: the eight selftest runs took 13,366 of
       23,100 CPU-seconds of a CI run, and the selftest run at tt is the whole wall time of the
       README's main command.
     - serious
     - Repaired in part. Three attempts at the selftest run at tt in half the CPU time,
       tolerances unchanged, failed. The fourth is kept: a preamplifier in ludra_comp takes the
       StrongARM's gates to the rails, so the decided latch has one state only, and a decision
       latch with weak keepers takes the decision only in a window after the strobe; the
       test-mode deck then runs on the rounded clock, with 64% of the Newton iterations of the
       pulse deck at tt (516,924 against 807,079 in the CI run of c53a42b) (design notes,
       Comparator and clock generator; Simulation, the test-mode run at half its CPU time). With
       trtol 10 for every whole-filter bench the selftest run at tt took 394,235 Newton
       iterations and 1,007 CPU-seconds in the CI run of eddeb2f (design notes, Simulation, the
       truncation tolerance).
     - The run-time table and the main command's wall time in the README; selftest_periods and
       selftest_periods_mismatch hold periods_off at 0 at every corner and sample.
   * - R24
     - Figures that disagreed between documents: the cascode-length fault's pm_ota2 in this table
       against the pending list and the README, and the main command's wall time given as not
       measured.
     - minor
     - One figure each, from the latest run that made it: R17 above and the pending list give
       the fault run of 35c63dc; the README gives the main command's wall time from a fresh clone
       of 35c63dc with an empty HOME.
     - This table, the pending list and the README, each figure naming its run.
   * - R25
     - Two crossing rows described cells that no longer exist: clkgen_phases and comp_decision
       had not been rerun after the clock generator was rewritten and the comparator got its
       latch capacitors.
     - minor
     - `make crossings` rerun on commit 3363e08 and the whole crossings table replaced: gap 8.89
       ns at ss_cold, test entry right at every crossing, 0.5 mV decided in at most 12.4 ns.
     - The crossings table in the README, with its run.
   * - R26
     - The extraction moved the response: gain_50k went from -3.003 dB (schematic) to -2.910 dB
       at tt, and from -3.012 to -2.902 dB at the worst corner, so 0.1 dB of the 0.25 dB
       allowance went to wiring. The long side-by-side tracks of the routing channel are the
       first suspect.
     - minor
     - Not repaired: the figure is within its limit, and the layout is to be redrawn when the
       whole filter is drawn (README, The drawn first integrator, left open).
     - Row gain_50k at every corner with ludra_int1 extracted (README, Results).
   * - R27
     - The judge in d_cosim doubled the test-mode run: 3,887 CPU-seconds and 1,678,678 Newton
       iterations at tt, because ngspice lowers trtol from 7 to 1 in any deck that holds an A
       device.
     - serious
     - `set xtrtol` in the selftest deck keeps the truncation tolerance of every other
       whole-filter bench (7, and 10 since eddeb2f);
       the selftest bench fails when ngspice does not report the override (design notes,
       Simulation).
     - The selftest bench's log and cpu_s: 1,544 CPU-seconds at tt in the CI run of e7a2502
       (pulse clock), against 3,887 in a dev run without xtrtol; 1,891 in the CI run of c53a42b
       (rounded clock, trtol 7) and 1,007 in that of eddeb2f (trtol 10).
   * - R28
     - The model's output noise crossed its limit at ff_hot: 217.0 uVrms against at most 200,
       with 191.5 to 198.7 at the other corners. The OTA's NMOS sinks carried 97.6% of its
       flicker noise.
     - serious
     - Sinks of W 16 um and L 2.5 um (40 um2 against 21 um2) with their vcmb replicas at
       L 2.5 um, in ludra_ota and in the drawn first integrator (design notes, OTA and CMFB).
     - Row noise at every corner: 151.2, 128.9, 159.2 and 176.2 uVrms at tt, ss_cold, ss_hot
       and ff_hot in the CI run of eddeb2f (model).

   * - D1
     - The datasheet left out the ibias current in power-down, the start-up row's 10 us ramp and
       the testbenches' 500 ohm input source.
     - minor
     - Each stated where it belongs (Ludra datasheet: Pins; Operating conditions; Power-down and
       wake-up).
     - Documents only.
