# Ludra crossings

Before the corners count as closed, each block testbench runs once at the crossings that the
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

The table comes from one run of `make crossings` on commit 0a76e2b (schematic, every block as it
is today, with the OTA's 40 um2 sinks). Against the run of 3363e08, before the sinks grew, only the
OTA's rows moved: the phase margin by -0.2 deg, the gain at the swing by -0.3 dB at the fast
crossings, the release from power-down by up to 25 ns, and the output common mode after the
precharge release to 8.7 mV at ff_hot_low (4.5 mV before), as the larger sink gates slow the
common-mode loop's correction per clock. The two comparator rows come from a later run,
`signoff sim crossings/ludra_crossings.toml comp_decision` on the comparator with its
preamplifier (commit eddeb2f); the other rows were not rerun, as no other cell changed.

| row | limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| ota_pm (ota_ac.pm_deg) | at least 60 deg | 85.3 | 84.9 | 85.3 | 84.9 |
| tg_ron_swing (tg_ron.ron_max_kohm) | at most 10 kohm | 2.71 | 0.90 | 2.71 | 0.90 |
| clk_nonoverlap (clkgen_phases.gap_ns) | at least 0 ns | 8.89 | 7.23 | 8.89 | 7.23 |
| clk_test_entry (clkgen_phases.tact_ok) | 1 | 1 | 1 | 1 | 1 |
| ota_ugf (ota_ac.ugf_mhz) | | 14.3 | 9.9 | 14.3 | 9.9 |
| ota_gain (ota_ac.dc_gain_db) | | 69.9 | 68.5 | 69.9 | 68.5 |
| ota_gain_swing (ota_ac.gain_swing_db) | | 69.2 | 66.2 | 69.2 | 66.2 |
| cmfb_vocm (cmfb_tran.vocm_mv) | | 0.19 | 8.67 | 0.47 | 8.30 |
| ota_wake (ota_wake.wake_ns) | | 227 | 185 | 217 | 192 |
| bias_wake (bias_wake.wake_ns) | | 2173 | 1874 | 1799 | 1999 |
| bias_valid (bias_wake.bok_ns) | | 1697 | 1428 | 1414 | 1509 |
| bias_idd (bias_wake.idd_ua) | | 38.4 | 39.8 | 37.8 | 39.4 |
| bias_ipd (bias_wake.idd_pd_ua) | | 0.00007 | 0.037 | 0.00007 | 0.037 |
| bias_vcmi (bias_wake.vcmi_v) | | 0.444 | 0.424 | 0.387 | 0.492 |
| swn_ron (swn_ron.ron_kohm) | | 1.61 | 1.04 | 1.61 | 1.04 |
| cap_unit (caps.unit_ff) | | 57.9 | 42.8 | 42.8 | 57.9 |
| comp_decision (comp_decision.tdec05_ns) | | 8.61 | 3.79 | 7.22 | 4.48 |
| comp_kick (comp_decision.kick_mv) | | 0.0026 | 0.011 | 0.0028 | 0.011 |
| clk_early (clkgen_phases.early_ns) | | 1.83 | 1.48 | 1.83 | 1.48 |
| clk_ready (clkgen_phases.ready_us) | | 2.03 | 2.02 | 2.03 | 2.02 |

Every block worked at every crossing and met every bounded row. The comparator decides 0.5 mV
within 8.6 ns at the slowest crossing, against about 240 ns of phi1, its kickback on v1 is at most
0.011 mV behind the preamplifier, and the phases never overlap. The two slow columns, and the two
fast ones, differ only in the passives. vcmi moves
most, from 0.387 V (ss, low resistors) to 0.492 V (ff, high resistors), because vcmi is vdd/8 plus
a current into a poly resistor; the bias start-up moves by up to 17% (2,173 against 1,799 ns),
and the comparator's decision time from 7.2 to 8.6 ns through the MIM capacitors on its latch
nodes. The OTA's gain and phase margin, the switches and the clock generator do not move with the
passives. The whole-filter benches were
not run at the crossings.
