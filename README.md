# pemvcotest: 2.4 GHz LC VCO macro on IHP SG13G2

pemvcotest is a differential LC voltage-controlled oscillator for the radio of a
wearable patch, built from sg13_lv devices on IHP SG13G2 for a 1.2 V supply
(1.08 to 1.32 V, -40 to 85 C). A complementary cross-coupled pair drives a tank
made of an external 3 nH spiral, a 4-bit cap_cmim bank and a MOS varactor. The
PMOS gates are coupled from the opposite tank node through MIM capacitors and
biased from a replica, so that the stack fits a 1.08 V supply at -40 C. It
covers 2.36 to 2.52 GHz at every corner. A test mode reports the amplitude on DC
pins and counts the divided clock over a reference window, so that a tester can
screen every band code.

```
   IREF --> [ diode | tail 1:30 ] --[ EN series switch ]--+ (1.5 mA)
        \-> [ replica | 5 kohm ] --> VBP                  |
                                      [ PMOS pair, gates Cc-coupled, biased at VBP ]
                          VP o--------------+-------------o VN
                          |   [ bank 4b ] [ varactor ] [ inductor pi, outside ]
                                      [ NMOS pair ]
   VP/VN --Cc--> [ self-biased inverter x2 ] --> TSPC /2 x4 --> DIV --> [ counter 16b ] --> COUNT, DONE
   VP/VN --Cc--> [ follower peak detector | replica ] --TM--> DET, DREF
```

## Results

The core (pair, tail, bank and varactor) is simulated as extracted from its
layout by Magic, with the buffer, prescaler and detector as schematics
(transistors with junction areas and estimated wire loads). The sign-off
report marks these rows "met on the schematic", because part of each bench's
netlist is schematic. Phase noise is a Leeson estimate from .noise of the
extracted core at its oscillation bias, because ngspice has no periodic noise
analysis. The model row compares the Verilog-A model (model/vco.va) with
transistor runs of the extracted core at codes that were not used to fit it.
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user's guide,
with every row's margin, the model's fitted parameters, the tuning sweep, the
current by block and the main curves.

| Row | Specification | tt | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency, GHz | at most 2.36 | 2.220 | 2.149 | 2.301 | extracted core | band |
| Highest frequency, GHz | at least 2.52 | 2.646 | 2.576 | 2.727 | extracted core | band |
| Overlap of adjacent codes, steps | at least 0.3334 | 1.42 | 1.15 | 1.72 | extracted core | band |
| Start-up, enable to 90%, ns | at most 100 | 15.1 | 25.7 | 10.3 | extracted core | startup |
| Differential swing, Vpp | at least 0.6 | 1.465 | 1.368 | 1.534 | extracted core | swing |
| Swing, 10 mismatch samples, Vpp | at least 0.6 | 1.460 (worst) | | | extracted core | swing |
| Overlap of codes 7 and 8, 10 mismatch samples, steps | at least 0.3334 | 1.485 (worst) | | | extracted core | carry |
| Phase noise at 1 MHz, Leeson estimate from .noise, dBc/Hz | at most -108 | -119.8 | -121.2 | -118.7 | extracted core | pnoise |
| Whole circuit, f_osc / f_DIV | 15.99 to 16.01 | 15.9997 | 15.9990 | 16.0001 | extracted core | top |
| Supply current, whole circuit, mA | at most 4 | 2.26 | | | extracted core | top |
| Counting run, error, counts | at most 1 | 0.010 | | | extracted core | count |
| Detector slope, V/Vpp | at least 0.12 | 0.170 | 0.182 | 0.158 | schematic | detector |
| Buffer self-bias loop, phase margin, deg | at least 60 | 86.3 | 79.3 | 89.2 | schematic | buffer |
| Buffer self-bias start-up, ns | at most 100 | 0.85 | 3.32 | 2.90 | schematic | buffer |
| Model against transistors, frequency at codes 5 and 10, % | at most 1 | 0.069 | 0.054 | 0.076 | model against extracted core | model |
| Counter testbench, failed checks | 0 | 0 | | | RTL, Icarus | logic |
| Counter testbench, checks made | at least 100 | 276 | | | RTL, Icarus | logic |
| Counter outputs unknown after reset | 0 | 0 | | | RTL, Icarus | logic |
| Counter setup slack, worse of slow and fast, 5% derate, ns | at least 0 | 2.744 | | | routed counter | flow |
| Counter hold slack, worse of slow and fast, 5% derate, ns | at least 0 | 0.123 | | | routed counter | flow |
| Counter detailed-route violations | 0 | 0 | | | routed counter | flow |
| Core swing, drawn core alone, Vpp | at least 0.6 | 1.465 | 1.368 | 1.534 | extracted core | swing (vco_core) |

The core's tail holds at least 0.189 V across the mirror at slow (0.278 V at tt,
0.358 V at fast), and the loop gain at the low-frequency end is 2.32 at slow
(2.24 at tt, 2.17 at fast), both printed by the swing and pnoise benches. At
1.0 V the band covers 2.149 to 2.575 GHz at the worst corners with 1.10 steps
of overlap (stretch rows, met).

The drawn core measures 72.0 by 382.9 um (27,565 um2, from LVS). It passes the
kit's DRC deck with no error and matches its schematic in LVS, and the project's
own kit-rule script finds every N+ area within 13.1 um of a substrate tie
(LU.b, at most 20 um) and no wide-line spacing violation. Magic extracts
1.19 pF of wiring capacitance in all.

![Core layout](doc/vco_core_layout.png)

Every figure above comes from the whole sign-off run that CI made on a clean
clone on 2026-12-25 at commit f11cd28, in which both configurations end in
SIGNOFF PASS. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
passives) and fast (ff, 1.32 V, 85 C, bcs passives). The four crossings of
process, supply, temperature and passives are recorded in doc/crossings.rst,
where every row also holds.

The four planted faults are caught in CI. A tail mirror with about a quarter of
its fingers fails the swing row, a missing via on a pair drain fails LVS, a
bank MSB with half its units fails the model row (1.48% at tt in a one-off
`signoff sim` of the patched copy), and a counting window one reference cycle
long fails the counter testbench.

Rows still unmet, and parts not built yet, would be listed in signoff/pending,
which CI prints. In this release every row is met and every part is built, so
the list is empty. The sign-off reports are build/signoff/vco/report.json and
build/signoff/vco_core/report.json.

## Commands

You need the machine's `signoff` command, the sign-off tool of this project. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make main` | builds everything and runs the whole circuit on transistors at typical (`signoff sim signoff/vco.toml top --corner tt`) |
| `make test` | runs the tests (`python3 -m pytest -q tests`) |
| `make signoff` | runs `signoff run signoff/vco.toml`, every row at every corner |
| `signoff run signoff/vco_core.toml` | judges the drawn core alone: DRC, LVS, extraction and the core's swing row |
| `bash .ci/run` | what CI runs: install, build, tests, the kit-rule script and the whole sign-off of every configuration |

Longer runs are make targets outside CI.

| Target | What it does |
|---|---|
| `make layout` | draws the core into build/layout/vco_core.gds (also part of `make all`) |
| `make layout-png` | redraws doc/vco_core_layout.png from the GDS |
| `make kitrules` | measures the LU.b tie distance and the wide-line spacing on the core's GDS |
| `make crossings` | runs band, swing, startup, buffer, detector and top at the four crossings (doc/crossings.rst) |
| `make settle` | runs code 0, VTUNE 0 for 300 ns at slow against the band run's window |
| `make model` | compiles model/vco.va with OpenVAF into build/model/vco.osdi (also part of `make all`) |
| `make sweep` | fits the model at tt, slow and fast and runs every code with VTUNE in 50 mV steps (build/sweep/) |
| `make logic` | runs the counter's self-checking testbench and reset test in Icarus |
| `make flow` | takes the counter through the kit's OpenROAD flow and times it at slow and fast |
| `make datasheet RUN=... SWEEP_RUN=... LABEL=...` | writes the datasheet's tables and plots from a sign-off run's records (`SIGNOFF_RECORDS`, default build/signoff) and the sweep |

The build needs ngspice 45, OpenVAF, Icarus Verilog, KLayout, Magic and netgen,
Yosys, OpenROAD and OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT` and Python 3.11 with numpy, pytest, gdstk, the
klayout module and matplotlib (`requirements.txt`, matplotlib only for
`make datasheet`).

## Run time

CI aims at 30 minutes on 8 cores, or 14,400 core-seconds, with a hard limit of
120 minutes. The CI run on a clean clone at commit f11cd28 took 1,653 s in all.
The two sign-off configurations run at once and both finished 1,539 s after
they started (1,386 s for the rows and 152 s for the four faults of
signoff/vco.toml), and the build, tests and kit-rule script took the rest. The
table gives each bench's runs (corners, supply points and mismatch samples) and
their time in that run, as CI prints it with tools/bench_times.py
(`make times` after `make signoff`). Each time is the wall time of one run,
from its command file to the end of its log, with up to 8 runs at once on 8
cores. Every ngspice run is single-threaded, so its time stands for its CPU
time. The flow bench runs OpenROAD with two threads.

| Bench | Plan, transients x ns per run | Runs | Seconds, all runs | Longest run, s |
|---|---|---|---|---|
| band | 32 x 28 | 6 | 4,374 | 750 |
| startup | 2 x 120 | 3 | 1,249 | 435 |
| swing | 2 x 20 | 13 | 410 | 33 |
| carry | 4 x 28 | 10 | 876 | 93 |
| pnoise | 2 x 20 and .noise | 3 | 103 | 35 |
| top | 2 x 150 | 3 | 1,535 | 521 |
| count | 1 x 445 | 1 | 445 | 445 |
| detector | 7 x 120 | 3 | 48 | 16 |
| buffer | ac and 1 x 200 | 3 | 28 | 15 |
| model | 6 x 16 on transistors, then twice 9 x 28 on the model | 3 | 252 | 86 |
| logic | Icarus, two testbenches | 1 | 7 | 7 |
| flow | OpenROAD-flow-scripts and two OpenSTA sessions | 1 | 77 | 77 |
| swing, signoff/vco_core.toml | 2 x 20 | 3 | 169 | 62 |
| total | | 53 | 9,574 | |

The core benches run on the extracted core, where Magic gives every gate finger
its own transistor. A band setting costs about three times its schematic time,
so the fingers were drawn wide (doc/design_notes.rst, Extracted core too slow
for CI). In this run the sign-off started the runs in the order of the rows in the locked
limits, so the whole-circuit and counting runs started late and ended it.
CI on a clean clone at commit b5ef515, which adds the datasheet, gave the same
figures in every row and took 1,628 s, and CI at commit 4ca25df, which
simplifies the model bench and the datasheet generator, gave them again in
1,517 s.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for analog, prescaler and counter |
| EN | input | CMOS | oscillator enable, active high |
| IREF | input | 50 uA | tail reference, drawn out of the pin in both states of EN |
| CODE[3:0] | input | CMOS | bank code, code 0 gives the highest frequency |
| VTUNE | input | 0 to VDD | fine tuning, frequency rises with VTUNE |
| VP, VN | analog | | tank nodes, where the external inductor connects |
| DIV | output | CMOS | tank frequency divided by 16 |
| TM | input | CMOS | test mode, connects DET and DREF to their pins |
| DET, DREF | output | DC | detector and replica outputs, amplitude is DET - DREF |
| CLK_REF | input | CMOS, 40 MHz | counter reference |
| RST_N, START, WIN[3:0] | input | CMOS | counter reset, start (rising edge), window of 2^WIN reference cycles |
| COUNT[15:0], DONE, OVERFLOW | output | CMOS | result, valid while DONE is high |

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file, hand-written except where the file says which script wrote it |
| benches/ | ngspice decks, one for each bench of the sign-off, the model bench's decks in benches/model/ and the counter's testbenches in benches/logic/ |
| rtl/ | the window counter in SystemVerilog |
| tank/ | the inductor's element values and the tank budget |
| tools/ | the tank tool, the gm/ID and delay table scripts, the bank writer, the bench figures, the model bench and sweep, the counter's bench and flow report, and the kit-rule script |
| tests/ | pytest tests, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations (vco.toml for the macro, vco_core.toml for the drawn core), the locked limits and the pending list |
| layout/ | the core's layout script and the script that draws its picture |
| model/ | the Verilog-A model of the core with its inductor and loads |
| flow/ | the counter's OpenROAD-flow-scripts configuration, constraints and flow script |
| crossings/, sweep/ | configurations of the runs outside CI (crossings and settling, the model sweep) |
| doc/ | datasheet and its generator, design review, design notes, crossing runs and the plots |

The sizing tables are made by `make tables` into build/tables/ and are not
committed. Each transistor in spice/ cites the table entry that sized it.
