# ludra_judge: the self-test judge

The judge turns the comparator's decision in test mode into a verdict. It counts clocks of the
2 MHz filter clock over 16 periods of the test-mode oscillation and passes the filter when the
count lies inside a window set on pins. A healthy filter oscillates at 46 clocks a period, so it
counts 736 against the default window of 704 to 768 (44 to 48 clocks a period). The judge is
synthesisable SystemVerilog (rtl/ludra_judge.sv), powered from the filter's vdd.

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | the 2 MHz filter clock, gated off inside the judge while test is low |
| rst_n | in | asynchronous reset, active low |
| test | in | test mode; a rising edge starts a test |
| cmp | in | the comparator decision, asynchronous to the judge |
| lim_lo[10:0], lim_hi[10:0] | in | count window, default 704 and 768 |
| done | out | the test has ended |
| pass | out | the count of the 16 periods fell inside the window |

## Operation

We number the clocks of a test from the first rising edge of clk after test rises (clock 1).
The clear is released by clocks 1 and 2, cmp is sampled from clock 3 on, and a rising edge seen
in the sample of clock k acts at clock k + 2, after the second synchroniser stage and the edge
detector. The first rising edge only starts the judge, because the oscillation's first period
after test rises is not a whole one. The count runs from the second rising edge to the 18th and
is the number of clocks between their samples, so a steady 46-clock oscillation counts exactly
16 x 46 = 736. done rises at the action of the 18th edge, with pass = lim_lo <= count <= lim_hi.

In the whole filter the comparator's decision starts high, its preset for the first phi1 of a
test, so the synchroniser, cleared to 0 while test is low, sees its first rising edge as soon as
the clear is released; the oscillation's first rise is the second edge, and done rises 16 periods
after it. In the selftest run at tt, a healthy part at 46 clocks, that first rise came about 51
clocks after test and done 787 clocks (393.5 us) after test; a part at the window's edge of 48
clocks would end near 51 + 16 x 48 = 819 clocks. A test that has not
ended by clock 2,050 (2,048 clocks after the clear's release) ends there with pass low, and a
count that would end on that same clock loses to the time-out. done and pass then hold until
test falls.

| register | bits | content |
|---|---|---|
| clock gate | latch | a latch open while clk is low, which passes test to an AND gate with clk |
| release_sync | 2 | the clear's release, cleared while test or rst_n is low |
| cmp_sync | 3 | two synchroniser stages and the previous sample |
| state | 2 | first edge, skip one period, count, finished |
| periods | 4 | rising edges counted |
| count | 11 | clocks over the 16 periods, saturating at 2,047 |
| timer | 11 | clocks since the release, for the time-out |
| done, pass | 1 each | the verdict |

## Mode changes

- While test or rst_n is low every register but the clock gate's latch is cleared
  asynchronously, so done and pass are 0. The clear is released through release_sync on the
  gated clock after test rises, so the first counted clock is a whole one.
- A test therefore always starts from zero. Lowering test aborts a test in progress and drops
  done and pass at once; raising it again starts a fresh test, never one that carries a partial
  count or an earlier verdict.
- The verdict is read while test is high, after done has risen.

## Verification

The logic bench (`signoff sim signoff/ludra.toml logic`, tb/logic_bench.py) runs the RTL in
Icarus against a reference model in tb/judge_model.sv, which predicts the clock of done, pass and
the count from the clocks at which cmp is seen rising. cmp is a square wave whose edges never
fall on a clock edge. Every case is checked clock by clock against the model and against its own
stated verdict and count:

| case | expected |
|---|---|
| healthy, 46 clocks | pass, 736 |
| slow, 52 clocks; fast, 40 clocks | fail, 832 and 640 |
| window edges, 44 and 48 clocks | pass, 704 and 768 |
| just outside, 703 and 769 clocks over 16 periods | fail |
| a period of 46 clocks plus 37.3 ns | pass |
| no oscillation, cmp low or high | done at clock 2,050, fail |
| a glitch between two clock edges | pass, 736 |
| a glitch across a clock edge, one period into the count | fail, 690 |
| repeated test: a pass, test lowered with the oscillation stopped, test raised again | done and pass 0 at once, then a time-out and fail |
| aborted test: test lowered after 400 clocks and raised again | pass, 736, as alone |
| rst_n low for 3 us in the middle of a test | done and pass 0, then pass, 736 |
| windows of 736 to 736 and of 768 to 704 | pass, fail |

A second judge in the testbench sees test low from power-up, and the reset test counts unknown
outputs of both after reset. The flow bench (flow/flow_bench.py) runs the stock OpenROAD flow on
sky130hd at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5%
derate. `make judge` writes the judge as the kit's transistor-level cells
(build/judge/ludra_judge.spice) for the supply bench, and benches/ludra_judge_cosim.sv wraps it
for ngspice's d_cosim with one output vector of done, pass and count[10:0].
