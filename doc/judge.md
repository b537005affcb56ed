# ludra_judge: description of the judging logic (not built yet)

The judge is synthesisable SystemVerilog still to be written; this page holds its rules so that the
logic bench and the RTL start from them. Nothing here has been simulated.

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | the 2 MHz filter clock, gated off inside the judge while test is low |
| rst_n | in | asynchronous reset, active low |
| test | in | test mode; a rising edge starts a test |
| cmp | in | the comparator decision, asynchronous to the judge |
| lim_lo, lim_hi | in | count window, default 704 and 768 (44 to 48 clocks a period) |
| done | out | the test has ended |
| pass | out | the count of the 16 periods fell inside the window |

## Behaviour

- cmp passes two flip-flops before it is used.
- The count starts one oscillation period after the first synchronised rising edge of cmp and
  counts clocks over the next 16 periods into a counter that saturates instead of wrapping.
- done rises after the 16th period, with pass = lim_lo <= count <= lim_hi, or after 2,048 clocks
  from the start of the test with pass low, so every test ends.

## Mode changes

- While test is low the judge is held in its cleared state asynchronously: counters, period
  counter, synchroniser, done and pass are all zero. The clear is released through a two-stage
  synchroniser on clk after test rises, so the first counted clock is a whole one.
- A test therefore always starts from zero. Lowering test aborts a test in progress and drops
  done and pass at once; raising it again starts a fresh test, never one that carries a partial
  count or an earlier verdict.
- The verdict is read while test is high, after done has risen. With test low, done and pass are 0.
- rst_n clears the same state as a low test; either suffices.

## Cases the logic bench must hold

Besides a healthy oscillation, a slow one, a fast one, one at each window edge and none at all:

- repeated test: a passing test, test lowered, the oscillation stopped, test raised again; done
  and pass must be 0 from the moment test falls and the second test must end with pass low;
- aborted test: test lowered after 400 clocks and raised again; the second test must count from
  zero and give the same verdict as a test run alone.
