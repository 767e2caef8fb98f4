# jundac

jundac is an 8-bit current-steering DAC for the analog output pin of a
general-purpose microcontroller on IHP SG13G2. It drives 1 mA full scale
(3.922 uA a step) into 1 kohm in parallel with 10 pF from AVDD of 3.0 to
3.6 V, with a DVDD of 1.08 to 1.32 V for its logic, over -40 to 85 C. The pin
carries its own protection: dual diodes, a series resistor and a secondary
pair at the pad, and an RC-triggered clamp from AVDD to AVSS that conducts
through a discharge, holds AVDD below oxide damage, and stays off at power-up
and in operation. No part of the DAC is trimmed.

```
 D[7:0], CLK, RST_N     DVDD domain                       AVDD domain
 ─────────────► jundac_logic ──SEL[11:0]──► level_shifter x12 ──SW, SWB──► cascode_switches ──CORE──► pad_network ──► PAD
                (3-to-7 decoder,                                        ▲ S[11:0]   ▲ VBC               (1 kohm || 10 pF)
                 12-bit register)       IREF ──► bias_mirror ──VBP──► unit_array    │
                                                             └─VBC──────────────────┘         esd_clamp: AVDD to AVSS
```

The three MSBs drive seven unary groups of 32 units and the five LSBs drive
binary groups of 16, 8, 4, 2 and 1 units. Every unit is its own PMOS source
(5.8 um by 4.7 um) under a per-group cascode and switch pair, so each unit
draws its own mismatch.

## Results

Figures from the clean-clone runs of `.ci/run` on commits fa6f0f2 and
0a3da3e (`signoff run signoff/jundac.toml`, 8 cores), which printed the same
figures, with ss at 3.0 V and -40 C and ff at 3.6 V and 85 C unless the row
sets its own condition, and tt at 3.3 V, DVDD 1.2 V, 27 C. The dnl, inl and
settling rows simulate the extracted unit array (capacitance only) with every
other block from its schematic, and the other rows do the same. The run on
0a3da3e ended SIGNOFF PASS for unit_array and SIGNOFF OPEN for jundac, whose
three failing rows (model_inl, flow_slack, flow_violations) are listed in
`signoff/pending`. The run on fa6f0f2 ended SIGNOFF FAIL only because its
`signoff/pending` was empty.

| Row | Limit | tt | Worst of tt, ss, ff | Bench and condition |
|---|---|---|---|---|
| function_typical | 0.98 to 1.02 mA | 1.0001 mA | (tt only) | function, full-scale pad current through the logic |
| function_corners | at most 0.5 LSB | 0.0008 LSB | 0.0026 LSB (ff) | function, largest distance from the endpoint line over the clocked codes |
| dnl | within 0.5 LSB | 0.097 LSB | 0.108 LSB (ss, sample 2) | linearity, extracted array, worst of 20 mismatch samples |
| inl | within 0.7 LSB | 0.078 LSB | 0.086 LSB (ss, sample 16) | linearity, extracted array, worst of 20 mismatch samples |
| settling | at most 200 ns | 83.7 ns | 84.4 ns (ss) | settling, extracted array, worse of the rising and falling full-scale steps, from the clock edge |
| zero_code | at most 0.39 uA | 0.013 uA | 0.060 uA (ff) | leakage, code 0 after reset, 3.6 V, 85 C |
| power | at most 8 mW | 3.49 mW | (tt only) | power, full scale, 50 MHz clock (AVDD 3.49 mW, DVDD 2.5 nW) |
| hbm_2kv | below 5.0 V | 2.87 V | 2.96 V (ss, 85 C) | hbm, AVDD peak over the 3.2 us record, worse of two testers, -40 C and 85 C |
| hbm_4kv (stretch) | below 5.0 V | 4.20 V | 4.57 V (ss, 85 C) | hbm at 4 kV, worse of two testers, -40 C and 85 C |
| clamp_idle | below 1 uA | 0.014 uA | 0.058 uA (ff) | clamp_idle, 3.6 V, 85 C |
| clamp_powerup | below 100 uA | 0.76 uA | 1.37 uA (ss) | clamp_powerup, 100 us ramp |
| logic_bench | 0 | 0 failures | (no corners) | logic, every code and a reset in mid-sequence against a reference model |
| logic_reset | 0 | 0 unknown outputs | (no corners) | logic, Icarus reset test |
| model_inl | at most 0.15 LSB | not built |  | model |
| sfdr (stretch) | at least 50 dBc | not built |  | spectrum |
| flow_slack, flow_violations | 0 or better | not built |  | flow |

Rows of the project's own, worst over tt, ss and ff in the same run:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| hbm_tester_current | 0.60 to 0.74 A/kV | 0.642 to 0.668 A/kV | hbm, both testers into a short |
| hbm_tester_rise | 2 to 10 ns | 2.056 to 5.763 ns | hbm, both testers |
| hbm_tester_decay | 130 to 170 ns | 141.5 to 151.5 ns | hbm, both testers |
| hbm_fast_edge | 2.0 to 2.1 ns | 2.056 ns | hbm, fast-edge tester |
| hbm_fast_step | at most 0.02 ns | 0.016 ns | hbm, largest time step on the fast edge |
| hbm_charge | at least 0.9 | 0.998 | hbm, charge into PAD over 100 pF times V |
| hbm_record | at least 3 us | 3.2 us | hbm |
| shifter_overlap | 0 ns | 0 ns | level_shifter, AVDD 3.6 V, -40 C and 85 C |
| shifter_pulldown_margin | at least 1.5 | 3.42 (ss, -40 C) | level_shifter, AVDD 3.6 V |
| sequencing_pad | at most 0.39 uA | 0.21 uA (ss) | sequencing, AVDD ramped with DVDD at 0, then DVDD with RST_N low |
| array_weights | at most 0.15 LSB | 0.061 LSB (tt, sample 2) | array_weights in `signoff/unit_array.toml`, extracted array |

The unit array's own run (`signoff run signoff/unit_array.toml`) in the
same CI run gave zero DRC errors, an LVS match and an area of 37,397 um2, and
caught the planted strap fault. The hbm bench's late AVDD peak (after
0.5 us) is at most 1.98 V at 2 and 4 kV over the three corners, and PAD and
CORE peak at 8.72 V and 5.32 V (ss, 85 C, 4 kV). doc/esd.rst has each
tester's figures. The discharge figures come from compact models without
snapback or self-heating. No block holds a feedback amplifier or a
self-biased loop (the bias is driven from IREF), so no stability or start-up
row applies.

### CPU time

Each run's time is read from its folder in build/signoff/jundac/spec (the
deck written to the last file of the run) in the clean-clone run on fa6f0f2, with
eight runs in parallel. The whole `.ci/run` took 35 minutes and 265
CPU-minutes there. Eight linearity runs at once slow each other about
threefold: two at once took 77 s each (ss, one sample), against 241 s with
eight.

| Bench | Runs | Summed run time, 8 in parallel (s) |
|---|---|---|
| linearity | 60 | 14,487 |
| hbm | 12 | 630 |
| function | 3 | 439 |
| settling | 3 | 110 |
| leakage | 3 | 86 |
| sequencing | 3 | 68 |
| power | 1 | 40 |
| level_shifter, clamp_idle, clamp_powerup, logic | 12 | 7 |
| unit_array configuration (DRC, LVS, extraction, 20 samples, fault) | | 24 |

On a 2-core machine the linearity runs take about 60 times 77 s and the rest
at most the 1,400 s above, about 100 CPU-minutes, so `.ci/run` is expected
to take about 55 minutes there.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| AVDD, AVSS | supply | analog | 3.0 to 3.6 V |
| DVDD, DVSS | supply | digital | 1.08 to 1.32 V, DVSS joined to AVSS outside the macro |
| IREF | input | AVDD | 31.37 uA (8 steps) sunk from this pin to AVSS |
| CLK, RST_N | input | DVDD | code taken on the rising edge, RST_N low forces code 0 |
| D[7:0] | input | DVDD | binary code |
| PAD | output | AVDD | current output |

The SPICE top `jundac` (cells/jundac.spice) takes SEL[11:0] in place of D,
CLK and RST_N, because the logic is SystemVerilog and is co-simulated through
ngspice's d_cosim with Verilator (benches/frontend.spice). SEL[6:0] are the
thermometer lines and SEL[11:7] the binary lines of weight 1 to 16.

## Unit array layout

The unit array is drawn by `layout/unit_array.py` (`make layout`) into
build/gds/unit_array.gds, and `doc/plots/unit_array.png` is made from that
file by `make plots`. Its 18 by 18 positions sit at a pitch of 10.5 um by
10.0 um in one n-well at AVDD, with an n-tap strip under every row. The
16 by 16 core is a quadrant common centroid: each quadrant holds 8 units of
every unary group, interleaved so that each appears once in every row and
column of the quadrant, and the binary groups of 16, 8 and 4 units; the other
quadrants are its mirror images. The four centre positions hold the 2-unit
group on one diagonal, and the LSB and the spare on the other. A ring of 68
dummies has gate, source and drain at AVDD. Group drains run on Metal3 down
to twelve Metal4 buses and end in the ports S0 to S11 at the bottom edge,
which faces the cascodes.

`make layout` prints the placement figures below.

| Figure | Value |
|---|---|
| centroid offset from the array centre, every group but S7 | 0.000 um in x and in y |
| centroid offset of S7 (the LSB) | -5.25 um in x, +5.00 um in y |
| largest INL from a gradient of 1 % per 100 um in x | 0.00052 LSB |
| the same in y | 0.00050 LSB |
| quadrant slots of the unary groups S0 to S6 | B A E D G C F |
| outline | 194.9 um by 191.9 um |

The unary slots are assigned to S0 to S6 in the order that keeps the running
sum of their errors smallest under the first gradient term that the
placement leaves, x squared times y squared. `signoff run
signoff/unit_array.toml` judges the array alone: DRC in the kit's KLayout
deck, LVS with Magic and netgen, and the row `array_weights`, the largest
error of a group's current against its weight times the array's mean unit
at full scale, over 20 mismatch samples at tt. Its limit of 0.15 LSB is the
random share of the DNL budget, because a group's weight error enters the
DNL at the carry into that group whole.

The extraction is capacitance only. In the netlist that `signoff extract
signoff/unit_array.toml unit_array` writes, neighbouring group lines couple
by up to 0.18 pF, and VBP carries 1.3 pF to AVDD. The junction between the n-well and
the substrate is not in the extracted netlist, so AVDD carries less
capacitance in simulation than in silicon.

## Setting up and running

The sign-off command `signoff` is a tool this project needs and does not
provide. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

On a fresh machine, from a clone:

```
make setup signoff     # the main job: build, then sign-off over every corner
make setup test        # the tests: measurement code and logic benches
```

`make setup` installs what the project uses (build tools from Debian, and
numpy, pytest and gdstk from PyPI into a virtual environment at build/venv,
because a distribution's own python3 refuses pip installs) and stops if
ngspice, Verilator, Icarus, KLayout, Magic, netgen or signoff is missing.
`make signoff` draws the unit array and runs `signoff run` on both
configurations, `signoff/unit_array.toml` and `signoff/jundac.toml`. CI runs
`.ci/run`, which does both commands and prints `signoff/pending`.

While designing, one bench at one corner:

```
signoff sim signoff/jundac.toml function --corner tt
```

`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges that the sign-off corners leave out (the corners in
`benches/crossings.toml`), and writes the results to `doc/crossings.rst`.
It exits non-zero when any row there is missed or not measured, after the
record is written. It is not part of CI and takes about 6 minutes on 2 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top `jundac` |
| layout/ | the gdstk script that draws the unit array into build/gds/ |
| rtl/ | the register and decoder, its benches and its d_cosim build |
| benches/ | ngspice decks run by signoff |
| measure/ | measurement code (raw files, INL and DNL, settling, discharge figures) and the post scripts |
| sizing/ | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, the sizes drawn from them, and the unit array's netlist generator |
| signoff/ | the two sign-off configurations, the locked limits and the open items |
| doc/ | design review, design notes, crossing runs, recorded failures, and plots/ with the layout picture and its script |
| tests/ | pytest tests, their inputs in tests/cases/, and planted faults in tests/faults/ |

The unit array netlist (cells/unit_array.spice) is generated by
`make unit_array` and committed. The gm/ID tables are built by `make sizing`
into build/sizing/.
