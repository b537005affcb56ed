# Ludra

Ludra is a switched-capacitor second-order Butterworth low-pass filter IP for SKY130: 50 kHz
corner, 2 MHz clock, 1.62 to 1.98 V, -40 to 125 C. It sits in front of a housekeeping SAR and
drives its 2 pF sampling capacitor, powers down completely between readings, and is ready within
50 us of enable. In test mode the input is disconnected and a latched comparator closes a relay
loop around the first integrator, so the biquad oscillates near its pole frequency; a counter on
the clock (the judge, not built yet) is to judge that frequency for a production tester.

This is a first cut: every block is transistors from the kit, and the whole filter works at the
typical corner in normal and in test mode. Nothing is drawn yet, the Python model and the judge
are not built, and every figure below comes from the schematic.

## Block diagram

```
                     ludra_int1                              ludra_int2
           +-----------------------------------+   +-----------------------------+
 inp,inn --+-[TG]- Cin 12u --+                 |   |                             |
 trefp/n --+-[TG]-(test)-----+--> OTA1 --+-----+---+-[TG]- Ca 15u --> OTA2 --+---+--> outp,outn
           |  v2 -[TG]- Cfb 12u -+   CI1 65u     v1 |                 CI2 125u |   |   (SAR: TG + 2 pF)
           |  v1 -[TG]- Cq 13u (8u in test) -+       |                          |   |
           +-------------------------------|---+   +--------------------------|--+
                                           |                                  |
                 ludra_comp (StrongARM + SR latch) <-- v1      Cfb samples v2 <+
                         | dec
   clk, en, test --> ludra_clkgen: phi1/phi2 with early phases, precharge, tact, strobe
   ibias 10 uA ----> ludra_bias: OTA currents, vcm, vcmi, power-down
```

Capacitors are in units of 50 fF (cap_mim_m3_1, one instance a unit). Integrator 1 samples in
phi1 and transfers in phi2, integrator 2 the other way round; the SAR samples the output in phi2.
Each OTA is a fully differential folded cascode with a PMOS input pair and a switched-capacitor
CMFB. The ideal z-domain response of the unit set (`python3 -m ludra.ideal`): -3.00 dB at
50 kHz, f0 = 50.1 kHz, Q = 0.705; in test mode Q = 1.17 and the ideal relay loop oscillates at
46 clocks.

## Results

Schematic simulations at each corner of the specification, one run of one bench at one corner
(`signoff sim signoff/ludra.toml BENCH --corner C --samples 0`, or with the mismatch samples
where a row has them), with the configuration's simulator options (gear, reltol 2e-3,
trtol 10). The whole-configuration run (`signoff run`) in CI judges the same rows again.

RESULTS_TABLE

## Sign-off

Sign-off needs `signoff`, installed on the machine (see `signoff help`). `signoff run
signoff/ludra.toml` simulates every row of the specification at every corner and mismatch sample,
plants the faults, and ends with one line: only **SIGNOFF PASS** is signed off. Ludra now ends
**SIGNOFF OPEN**: every failing row is on the pending list, signoff/pending, which CI prints.
That list holds the rows of the Python model (noise, model agreement), of the judge (pass flag,
logic bench, reset test, flow), and the parts not built: the model, the judge, the drawn first
integrator, three of the four planted faults and the datasheet.

The specification's limits are in signoff/ludra.limits.toml, an equal copy of the locked file;
signoff/ludra.toml lists the cells, benches and faults and adds one row of the project's own
(tg_ron_swing).

## Two commands

On a fresh machine with the tools of the kit (ngspice, signoff, Python 3 with pip):

```
make -j8 typical     # the whole filter at tt, each bench once, figures printed
make test            # the measurement code's tests
```

Both install the Python packages of requirements.txt first. `make signoff` runs the whole
sign-off as CI does; `.ci/run` is the CI script.

## Run times

Each whole-filter bench prints its simulated time and the CPU time of its run (cpu_s). Measured
at tt on this machine, one thread a run:

RUN_TIMES

A whole `signoff run` runs RUN_COUNT.

## Files

| folder | what |
|---|---|
| cells/ | one SPICE subcircuit a block: ludra_ota, ludra_cmfb, ludra_tg, ludra_swn, ludra_cap1, ludra_cap2, ludra_bias, ludra_clkgen, ludra_comp, and the levels ludra_int1, ludra_int2, ludra_top |
| benches/ | plain ngspice decks: the whole-filter benches, loops, and the block benches |
| ludra/ | measurement code run as each bench's post (`python3 -m ludra.post BENCH`), and the ideal unit-set model |
| tools/ | generators of ludra_cap1, ludra_cap2 and ludra_clkgen (`make cells`) |
| tests/ | tests of the measurement code; tests/cases/ holds their waveforms, written by tests/cases/make_cases.py; tests/faults/ the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design notes (each failure met and its fix), the review table, the judge description |
