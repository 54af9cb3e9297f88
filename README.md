# pemvcotest: 2.4 GHz LC VCO macro on IHP SG13G2

pemvcotest is a differential LC voltage-controlled oscillator for the radio of a
wearable patch, built from sg13_lv devices on IHP SG13G2 for a 1.2 V supply
(1.08 to 1.32 V, -40 to 85 C). A complementary cross-coupled pair drives a tank
made of an external 3 nH spiral, a 4-bit cap_cmim bank and a MOS varactor. The
PMOS gates are coupled from the opposite tank node through MIM capacitors and
biased from a replica, so that the stack fits a 1.08 V supply at -40 C. It
covers 2.36 to 2.52 GHz at every corner. The varactor is split into two
sections on VSS-referenced gate biases with offset knees, so that a PLL that
locks it anywhere in the VTUNE range sees KVCO within twice its mean. A test
mode reports the amplitude on DC pins and counts the divided clock over a
reference window, so that a tester can screen every band code. EN low puts the
whole macro to sleep, and LP high runs the core at 1.0 mA instead of 1.5 mA
for a short link.

```
   IREF --> [ diode | tail 20 + 10 --[ LP drain switch ] ] --[ EN series switch ]--+ (1.5 or 1.0 mA)
        \-> [ replica | rppd divider ] --> VBP            |
        \-> [ copies | diodes + MIM ] --> VBA, VBB (varactor gates, 18 kohm feeds)
                                      [ PMOS pair, gates Cc-coupled, biased at VBP ]
                          VP o--------------+-------------o VN
                          |   [ bank 4b ] [ varactor ] [ inductor pi, outside ]
                                      [ NMOS pair ]
   VP/VN --Cc--> [ self-biased inverter x2 ] --> TSPC /2 x4 --> DIV --> [ counter 16b ] --> COUNT, DONE
   VP/VN --Cc--> [ follower peak detector | replica ] --TM--> DET, DREF
```

## Results

Every analog block is simulated as extracted from its layout by Magic with
capacitance only: the core (pair, tail, bank and varactor), both buffers and
their dummy loads, the detector and the prescaler (the wiring resistance is
compared under Wiring resistance below). The top level that joins them,
spice/vco_top.spice for the whole-circuit benches and the core fixture for the
others, is a schematic, and the wires between the blocks are an estimate
until the macro is drawn: 9 fF on each tank node (the buffer's 20 um tap and
the detector's 50 um), 3 fF on each buffer output, 20 fF on DIV and 10 fF on
DET and DREF. Phase noise is a Leeson estimate from .noise of the
extracted core at its oscillation bias, because ngspice has no periodic noise
analysis. The model row compares the Verilog-A model (model/vco.va) with
transistor runs of the extracted core at codes that were not used to fit it.
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user's guide,
with every row's margin, the model's fitted parameters, the tuning sweep, the
current by block and the main curves.

| Row | Specification | tt | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency, GHz | at most 2.36 | 2.204 | 2.141 | 2.277 | extracted core and periphery | band |
| Highest frequency, GHz | at least 2.52 | 2.605 | 2.548 | 2.672 | extracted core and periphery | band |
| Overlap of adjacent codes, steps | at least 0.3334 | 1.17 | 0.92 | 1.45 | extracted core and periphery | band |
| Start-up, enable to 90%, ns | at most 100 | 8.4 | 17.1 | 6.1 | extracted core and periphery | startup |
| Differential swing, Vpp | at least 0.6 | 1.357 | 1.277 | 1.372 | extracted core and periphery | swing |
| Swing, 10 mismatch samples, Vpp | at least 0.6 | 1.349 (worst) | | | extracted core and periphery | swing |
| Overlap of codes 7 and 8, 10 mismatch samples, steps | at least 0.3334 | 1.265 (worst) | | | extracted core and periphery | carry |
| Phase noise at 1 MHz, Leeson estimate from .noise, dBc/Hz | at most -108 | -119.5 | -121.1 | -118.0 | extracted core and periphery | pnoise |
| Whole circuit, f_osc / f_DIV | 15.99 to 16.01 | 16.0006 | 16.0010 | 16.0003 | extracted core and periphery, schematic top level | top |
| Supply current, whole circuit, mA | at most 4 | 2.46 | | | extracted core and periphery, schematic top level | top |
| Counting run, error, counts | at most 1 | 0.507 | | | extracted core and periphery, schematic top level | count |
| Detector slope, V/Vpp | at least 0.12 | 0.166 | 0.179 | 0.153 | extracted detector | detector |
| Buffer self-bias loop, phase margin, deg | at least 60 | 83.3 | 79.0 | 87.2 | extracted buffer and prescaler | buffer |
| Buffer self-bias start-up, ns | at most 100 | 0.98 | 1.07 | 2.67 | extracted buffer and prescaler | buffer |
| Model against transistors, codes 5 and 10 and code 0 at VDD/2, % | at most 1 | 0.080 | 0.059 | 0.110 | model against extracted core and periphery | model |
| Counter testbench, failed checks | 0 | 0 | | | RTL, Icarus | logic |
| Counter testbench, checks made | at least 100 | 276 | | | RTL, Icarus | logic |
| Counter outputs unknown after reset | 0 | 0 | | | RTL, Icarus | logic |
| Counter setup slack, worse of slow and fast, 5% derate, ns | at least 0 | 2.744 | | | routed counter | flow |
| Counter hold slack, worse of slow and fast, 5% derate, ns | at least 0 | 0.123 | | | routed counter | flow |
| Counter detailed-route violations | 0 | 0 | | | routed counter | flow |
| Core swing, drawn core alone, Vpp | at least 0.6 | 1.359 | 1.283 | 1.375 | extracted core, schematic loads | swing (vco_core) |
| Buffer loop phase margin, drawn buffer alone, deg | at least 60 | 83.3 | 79.0 | 87.2 | extracted buffer, schematic prescaler | buffer (vco_buffer) |
| Buffer start-up, drawn buffer alone, ns | at most 100 | 0.99 | 1.03 | 2.70 | extracted buffer, schematic prescaler | buffer (vco_buffer) |
| Detector slope, drawn detector alone, V/Vpp | at least 0.12 | 0.166 | 0.179 | 0.153 | extracted detector | detector (vco_detector) |
| Prescaler, f_in / f_DIV at 3.1 GHz, 0.8 Vpp drive | 15.99 to 16.01 | 15.9999 | 16.0000 | 16.0000 | extracted prescaler, schematic buffer | prescaler (vco_prescaler) |

The project's own rows (signoff/vco.toml) follow. Those of the tuning network
are taken at code 0, the highest band, where KVCO is largest, and the
low-current rows run at slow, where the loop gain is least (make modes runs
them at every corner; see Modes below). Phase noise figures are estimates from
.noise; the total adds the FM term of the noise common to the varactor gates
to the Leeson estimate, at the steepest VTUNE step below VDD/2 (the low knee)
and at the steepest above it (the high knee), and the row reads the worse.

| Own row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Total phase noise at the worse knee, 1 MHz, estimate, dBc/Hz | at most -108 (stretch -114) | -116.44 | -118.67 | -113.39 (stretch missed) | pnoise |
| Total at the low / high knee, dBc/Hz | | -117.04 / -116.44 | -118.67 / -119.58 | -115.03 / -113.39 | pnoise |
| VTUNE of the low / high knee, V | | 0.525 / 0.675 | 0.3375 / 0.6075 | 0.2475 / 0.7425 | pnoise |
| KVCO peak / mean, MHz/V | | 74.3 / 54.2 | 96.4 / 54.4 | 75.8 / 53.6 | pnoise |
| KVCO peak over mean | at most 2 | 1.371 | 1.773 | 1.414 | pnoise |
| VTUNE of the KVCO peak, V | | 0.525 | 0.3375 | 0.2475 | pnoise |
| Supply pushing, worst of VTUNE 0, the KVCO peak and VDD, MHz/V | at most 20 | 22.1 (missed) | 51.8 (missed) | 11.7 | pnoise |
| Pushing at VTUNE 0 / peak / VDD, MHz/V | | 3.6 / -22.1 / 3.6 | -16.8 / -51.8 / -18.6 | 10.6 / 7.7 / 11.7 | pnoise |
| Noise of a gate bias at 1 MHz, the larger, nV/rtHz | at most 5 | 22.5 (missed) | 18.4 (missed) | 37.4 (missed) | pnoise |
| Settling error, 120 to 140 ns against 180 to 200 ns after EN, % | at most 0.1 | 0 | 0 | 0.0061 | settle |
| Prescaler at the swing floor, f_in / f_DIV, 2.7 GHz, 0.6 Vpp | 15.99 to 16.01 | 16.0000 | 16.0000 | 16.0001 | prescaler |
| Sleep current, whole circuit, EN low, VDD less IREF, uA | at most 1 at tt, 10 at every corner | 0.56 | 0.34 | 1.83 | sleep |
| DIV asleep, highest level, V | at most 0.1 | 0.0000 | 0.0000 | 0.0000 | sleep |
| Smallest swing across both LP edges, code 15, VTUNE 0, Vpp | at least 0.6 at slow | | 0.843 | | lp |
| Swing in low current, Vpp | at least 0.6 at slow | | 0.909 | | swing, LP high |
| Start-up in low current, ns | at most 100 at slow | | 21.3 | | startup, LP high |

Every own row runs on the extracted core and periphery, with the schematic top
level for the sleep row. A settling error of 0 is within the bench's printed
resolution of 0.0004%.

Supply pushing and the bias noise
are unmet after three recorded attempts (doc/attempts, and the design notes'
section Tuning network), and stand in signoff/pending with their best figures.
The first release's figures on the same benches were -111.0, -113.2 and
-109.9 dBc/Hz for the total, 2.29, 2.28 and 2.26 for the KVCO ratio, 84, 96 and
77 MHz/V of pushing at the knee, and 0.225, 0.208 and 0.202 % of settling error
(design notes, First release at the knee).

The model bench fits the varactor's knee at each corner from transistor runs
at code 0: centre 0.36, 0.30 and 0.41 V and width 0.50, 0.34 and 0.70 V at tt,
slow and fast.

The core's tail holds at least 0.170 V across the mirror at slow (0.308 V at tt,
0.446 V at fast), and the smaller loop gain of the two band ends is 2.13 at slow
(2.09 at tt, 2.04 at fast), both printed by the swing and pnoise benches. At
1.0 V the band reaches down to 2.277 GHz or lower and up to 2.551 GHz or higher
at every corner, with at least 0.92 steps of overlap (stretch rows, met). The
drawn detector's and buffer's inputs lowered the whole band by about 20 MHz
against the schematic periphery, so the band's top at slow keeps 28 MHz above
2.52 GHz (design notes, Detector's input on the tank).

### Drawn blocks

Every analog block is drawn from the kit's PCells by a short gdstk script of its
own in layout/, and each passes the kit's DRC deck with no error and matches
its schematic in LVS in its own configuration. The project's kit-rule script
(`make kitrules`) finds every N+ area within 13.1 um of a substrate tie in the
core, 12.6 um in the detector and 2.6 um or less in the buffer, its load and
the prescaler (LU.b, at most 20 um), and no wide-line spacing violation in any
of them. Areas are the LVS areas, and the kit-rule figures those, of the CI
run named under Run time.

| Cell | Size, um | Area, um2 | Drawn as | Configuration |
|---|---|---|---|---|
| vco_core | 72.0 x 467.0 | 33,620 | pair in the middle, tail and bias above, bank, drivers and varactor below, tank lines on TopMetal2 | signoff/vco_core.toml |
| vco_buffer | 41.0 x 16.0 | 654 | coupling MIM and folded rhigh self-bias at the input end, the inverter chain in one row, FB and GATE as separate pins | signoff/vco_buffer.toml |
| vco_load | 4.6 x 7.3 | 34 | the prescaler's four clocked gates with drain and source on their rails | signoff/vco_buffer.toml |
| vco_detector | 138.0 x 79.0 | 10,904 | five MIMs in one row, followers and replica interdigitated with dummies, sinks interdigitated 8:4:1, keeper folded beside them | signoff/vco_detector.toml |
| vco_prescaler | 34.9 x 7.7 | 268 | one TSPC cell placed four times with clock wires of equal length, the output NOR and enable inverter at the end | signoff/vco_prescaler.toml |

Every tank connection runs on via arrays and thick metal: in the core the
MIMs' plates, the pair's drains and the bank's feeds reach the 14 um
TopMetal2 lines through via fields, the lines are strapped on TopMetal1, and
the varactor's gates reach their wide buses through via arrays; the buffer's
and the detector's inputs come in on TopMetal2 and reach their coupling MIMs'
bottom plates through TopVia2 and TopVia1 arrays. The blocks are drawn in few
wide fingers, because Magic extracts each finger as a device and every bench
pays for each one.

![Core layout](doc/vco_core_layout.png)

| Buffer | Detector | Prescaler |
|---|---|---|
| ![Buffer layout](doc/vco_buffer_layout.png) | ![Detector layout](doc/vco_detector_layout.png) | ![Prescaler layout](doc/vco_prescaler_layout.png) |

### Modes

EN low puts the whole macro to sleep, LP high cuts 10 of the 30 tail units at
their drains, and TM high connects the detector to DET and DREF. The sleep and
normal figures come from the CI run at commit db19cc9, and the low-current
and test-mode figures from `make modes` of 2026-12-26 at commit f1826ab on
the same circuits and benches, every block drawn. The sleep figure leaves out
the 50 uA that the bench draws out of IREF; the others include it.

| Mode | EN | LP | TM | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|---|
| Sleep, uA | low | any | any | 0.56 | 0.34 | 1.83 | sleep |
| Normal, mA | high | low | low | 2.46 | 2.15 | 2.87 | top |
| Low current, mA | high | high | low | 2.01 | 1.73 | 2.43 | top, LP high |
| Test, mA | high | low | high | 2.45 | 2.15 | 2.85 | top, TM high |

With LP high every specification row that `make modes` judges still holds at
every corner: swing at least 0.909 Vpp, start-up within 21.3 ns, the Leeson
estimate at most -117.0 dBc/Hz and the ratio within 16.0004. The total phase
noise with the FM term reads -112.1 dBc/Hz at fast, which meets -108 and
misses the -114 stretch, and supply pushing and the gate-bias noise miss their
rows with LP high as they do in normal mode. The datasheet's low-current table
gives every figure.

### Wiring resistance

The sign-off extracts every block with capacitance only, so no row sees the
resistance of the wires that carry the tank's current. `make wiring` extracts
every block a second time with its wiring resistance (Magic through `signoff
extract`, parasitics "rc") and runs on both netlists the disabled tank's
impedance at resonance, the swing bench, the detector bench, and the
prescaler bench at 2.7 GHz for the buffers' output swing. The plan's budget is
5% for the impedance and 10% for the swing at every corner and band end; the
buffers' output swing keeps the same 10%, and the detector's slope must still
meet its row. The tables give the run of 2026-12-26 at commit a6a69f6, every
block drawn (capacitive / resistive). The impedance is the disabled tank's,
with EN low, where each sleeping buffer holds its input at VSS through about
2 kohm behind its coupling MIM, which lowers both netlists' impedance alike
and leaves the running tank untouched.

| Corner, band end | Tank impedance, ohm | Drop | Swing, Vpp | Drop | Frequency, GHz |
|---|---|---|---|---|---|
| tt, high | 442.8 / 432.4 | 2.3% | 1.600 / 1.531 | 4.3% | 2.6050 / 2.5992 |
| tt, low | 340.7 / 327.0 | 4.0% | 1.357 / 1.263 | 6.9% | 2.2038 / 2.1973 |
| slow, high | 442.8 / 431.9 | 2.5% | 1.571 / 1.495 | 4.8% | 2.5464 / 2.5413 |
| slow, low | 327.5 / 314.0 | 4.1% | 1.277 / 1.174 | 8.1% | 2.1405 / 2.1336 |
| fast, high | 450.8 / 439.6 | 2.5% | 1.582 / 1.513 | 4.4% | 2.6723 / 2.6654 |
| fast, low | 357.1 / 342.4 | 4.1% | 1.372 / 1.280 | 6.7% | 2.2769 / 2.2703 |

| Corner | Detector slope, V/Vpp | Change | Buffer output at 2.7 GHz, 0.8 Vpp drive, Vpp | Drop |
|---|---|---|---|---|
| tt | 0.1660 / 0.1635 | -1.5% | 1.284 / 1.284 | 0.05% |
| slow | 0.1786 / 0.1769 | -1.0% | 1.193 / 1.192 | 0.04% |
| fast | 0.1528 / 0.1492 | -2.3% | 1.391 / 1.391 | 0.02% |

The wiring takes 2.7% of the tank's power at code 0 and 4.3% at code 15 at
tt (a share of a tank that the sleeping buffers load, as above). Before the
tank path was redrawn, the same comparison found drops of up to 26.2% in
impedance and 41.8% in swing (design notes, Wiring resistance of the tank).
The resistive netlist simulates three to five times slower, so the sign-off
stays on the capacitive one, and the margins that it reports for the swing
are larger than the resistive netlist's by the drops above. The buffers'
output swings from rail to rail, so their wiring resistance does not show
there; the detector loses at most 2.3% of its slope and still meets 0.12 V/Vpp.
The periphery comparison of that run was printed by `tools/wiring.py
periphery` at commit 390fd76 from the same run folders, after the tool was
taught the folder name that the prescaler's 2.7 GHz runs get.

Every figure above but those of the modes table's low-current and test rows,
of the wiring tables and of the drawn-block sizes comes from the whole sign-off
run that CI made on a clean clone on 2026-12-26 at commit db19cc9, in which
signoff/vco.toml ends in SIGNOFF OPEN (every failure is in signoff/pending) and
signoff/vco_core.toml, signoff/vco_buffer.toml, signoff/vco_detector.toml and
signoff/vco_prescaler.toml each end in SIGNOFF PASS. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V,
85 C, bcs passives). The four crossings of process, supply, temperature and
passives are recorded in doc/crossings.rst.

The six planted faults are caught in that CI run. A tail mirror with about a
quarter of its fingers fails the swing row (no oscillation at any corner), a
missing via on a pair drain fails LVS, a bank MSB with half its units fails the
model row (1.29 to 1.44%), a VBB diode drawn at L 0.2 um where 2 um was meant
fails the KVCO flatness row (2.47 to 2.74), a dummy-side buffer whose EN pin is
tied to VDD fails the sleep row (147 uA at tt), and a counting window one
reference cycle long fails the counter testbench (171 failed checks).

Rows still unmet, and parts of the plan not built yet, are listed in
signoff/pending, which CI prints: supply pushing and the gate-bias noise of
the tuning network, the run-time budget, and the macro drawn as one GDS with
its LEF abstract, which is not built in this release. The sign-off reports
are build/signoff/NAME/report.json for each configuration.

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
| `signoff run signoff/vco_buffer.toml` | judges the drawn buffer and its dummy load: DRC, LVS, extraction and the buffer's loop and start-up rows |
| `signoff run signoff/vco_detector.toml` | judges the drawn detector: DRC, LVS, extraction and the slope row |
| `signoff run signoff/vco_prescaler.toml` | judges the drawn prescaler: DRC, LVS, extraction and the division at 3.1 GHz through a schematic buffer |
| `bash .ci/run` | what CI runs: install, build, tests, the kit-rule script and the whole sign-off of every configuration |

Longer runs are make targets outside CI.

| Target | What it does |
|---|---|
| `make layout` | draws the core, the buffer and its dummy load, the detector and the prescaler into build/layout/ (also part of `make all`) |
| `make layout-png` | redraws each block's picture, doc/CELL_layout.png, from its GDS |
| `make kitrules` | measures the LU.b tie distance and the wide-line spacing on every drawn cell's GDS |
| `make wiring` | extracts every drawn block with capacitance only and with wiring resistance too, runs the disabled tank's impedance, the swing bench, the detector bench and the prescaler bench at 2.7 GHz on both at tt, slow and fast, prints the loss by net and compares the two (tank impedance within 5%, swing and buffer output swing within 10%, detector slope at least 0.12 V/Vpp) |
| `make crossings` | runs band, swing, startup, buffer, detector, prescaler, top, settle and pnoise at the four crossings, every block drawn (doc/crossings.rst) |
| `make kick-settle` | runs code 0, VTUNE 0 for 300 ns at slow against the band run's window, at the band's step |
| `make model` | compiles model/vco.va with OpenVAF into build/model/vco.osdi (also part of `make all`) |
| `make sweep` | runs every code with VTUNE in 50 mV steps on the model cards that the last sign-off run fitted at tt, slow and fast (build/sweep/) |
| `make logic` | runs the counter's self-checking testbench and reset test in Icarus |
| `make flow` | takes the counter through the kit's OpenROAD flow and times it at slow and fast |
| `make modes` | runs swing, startup, pnoise and top with LP high, the lp bench, and top with TM high, at tt, slow and fast (build/modes/), and goes on past a failed run |
| `make datasheet RUN=... SWEEP_RUN=... MODES_RUN=... LABEL=...` | writes the datasheet's tables and plots from a sign-off run's records (`SIGNOFF_RECORDS`, default build/signoff), the sweep and make modes |

The build needs ngspice 45, OpenVAF, Icarus Verilog, KLayout, Magic and netgen,
Yosys, OpenROAD and OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT` and Python 3.11 with numpy, pytest, gdstk, the
klayout module and matplotlib (`requirements.txt`, matplotlib only for
`make datasheet`).

## Run time

The sign-off is budgeted in core-seconds, because a later machine may have only
2 cores: its runs must stay within 11,000 core-seconds, so that CI takes about
30 minutes on 8 cores and stays well inside CI's 120 minutes on 2. The CI run
on a clean clone at commit db19cc9 took 3,222 s in all on 8 cores and spent
about 14,040 core-seconds, over the budget. At that rate a 2-core machine
would need about 117 minutes for the runs alone, so with the build and tests
CI would pass its 120-minute limit there. signoff/pending lists the miss. A
second CI run on a clean clone at commit 4d89b46, which takes the sign-off's
cores from nproc, printed the same figures and spent about 14,010
core-seconds in 3,222 s. CI
runs the four block configurations first, each on a quarter of the machine's
cores (two here) and all at once, and then signoff/vco.toml on all of them
(eight here), so that no two runs share a core and a 2-core machine runs no
more benches at once than it has cores. The
table gives each bench's runs (corners, supply points and mismatch samples)
and their time, as CI prints it with tools/bench_times.py (`make times` after
`make signoff`), against the plan's budget where the plan gives one. Each time
is the wall time of one run, from its command file to the end of its log, and
every ngspice run is single-threaded, so its time stands for its CPU time. The
flow bench runs OpenROAD with two threads.

| Bench | Plan, transients x ns per run | Runs | Core-seconds, all runs | Longest run, s | Plan's budget | Before the drawn periphery (e07903e) |
|---|---|---|---|---|---|---|
| band | 32 x 28 | 6 | 3,203 | 593 | | 3,263 |
| startup | 2 x 120, and LP high at slow | 4 | 749 | 218 | | 773 |
| swing | 2 x 20, and LP high at slow | 14 | 357 | 29 | | 376 |
| carry | 4 x 28 | 10 | 723 | 77 | | 683 |
| pnoise | 23 x 20 and .noise | 3 | 1,699 | 614 | 900 (300 a corner) | 1,512 |
| settle | 1 x 200 after EN | 3 | 603 | 207 | 1,050 (350 a corner) | 458 |
| top | 2 x 150 | 3 | 825 | 313 | | 793 |
| count | 1 x 445 | 1 | 580 | 580 | | 530 |
| sleep | 1 x 1,520, EN low from 20 ns | 3 | 100 | 35 | 180 (60 a corner) | 70 |
| lp | 1 x 80 at slow | 1 | 48 | 48 | 300 (100 a corner) | 37 |
| detector | 7 x 120 | 3 | 215 | 73 | | 82 |
| buffer | ac and 1 x 200 | 3 | 21 | 8 | | 26 |
| prescaler | 1 x 79 at 2.7 GHz, 0.6 Vpp | 3 | 48 | 19 | | |
| model | transistor runs at four codes, the knee and LP high, a sleep run, then the model | 3 | 798 | 285 | | 685 |
| logic | Icarus, two testbenches | 1 | 5 | 5 | | 8 |
| flow | OpenROAD-flow-scripts and two OpenSTA sessions | 1 | 76 | 76 | | 79 |
| five planted faults of signoff/vco.toml (pnoise, model, swing, sleep, logic) | | 11 | 3,485 | | | 3,070 (with the LVS fault) |
| signoff/vco_core.toml: DRC, LVS, extraction, swing and the LVS fault | 2 x 20 | 3 | about 120 | 28 | 150 | 112 |
| signoff/vco_buffer.toml: DRC, LVS, extraction and buffer | ac and 1 x 200 | 3 | 67 | 20 | 150 | |
| signoff/vco_detector.toml: DRC, LVS, extraction and detector | 7 x 120 | 3 | 243 | 82 | 150 | |
| signoff/vco_prescaler.toml: DRC, LVS, extraction and prescaler | 1 x 72 at 3.1 GHz | 3 | 73 | 18 | 150 | |
| total | | 85 | about 14,040 | | 11,000 | 12,559 |

The faults' times were read with tools/bench_times.py from each fault's run
folder (build/signoff/vco/faults/NAME/run/spec) of the same CI run; CI prints
the benches' times only. The VBB-diode fault's three pnoise runs took 2,127
core-seconds and the bank fault's three model runs 1,229. The DRC, LVS and
extraction times are the sign-off's own, as each block configuration prints
them, and the LVS fault of the core takes a few seconds. Each run that holds
the core now also holds the extracted buffers, loads and detector, which
changes its time against the schematic periphery by -2% (band) to +32%
(settle, with its 1 us asleep before the edge); pnoise takes 12% and the
model 16% more. The
detector bench, with the 90 devices and 440 wiring capacitors of the drawn
detector, takes 2.6 times as long as on the schematic. The pnoise bench runs
over its budget of 300 core-seconds a corner: its twenty-three 20 ns
transients (band ends, nine VTUNE points, the two varactor knees, six pushing
points and two bias shifts at each knee) are what the rows ask for, and a
coarser step saved no time there.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for analog, prescaler and counter |
| EN | input | CMOS | enable, active high; low puts the whole macro to sleep |
| LP | input | CMOS | low current, active high: the tail drops from 1.5 to 1.0 mA |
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
| signoff/ | sign-off configurations (vco.toml for the macro, and vco_core.toml, vco_buffer.toml, vco_detector.toml and vco_prescaler.toml for the drawn blocks), the locked limits and the pending list |
| layout/ | one layout script for each drawn block, the drawing module that they share (draw.py) and the script that draws their pictures |
| model/ | the Verilog-A model of the core with its inductor and loads |
| flow/ | the counter's OpenROAD-flow-scripts configuration, constraints and flow script |
| crossings/, sweep/, wiring/ | configurations of the runs outside CI (crossings and settling, the model sweep, the wiring comparison) |
| doc/ | datasheet and its generator, design review, design notes, crossing runs and the plots |

The sizing tables are made by `make tables` into build/tables/ and are not
committed. Each transistor in spice/ cites the table entry that sized it.
