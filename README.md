# pemvcotest: 2.4 GHz LC VCO macro on IHP SG13G2

pemvcotest is a differential LC voltage-controlled oscillator for the radio of a
wearable patch, built from sg13_lv devices on IHP SG13G2 for a 1.2 V supply
(1.08 to 1.32 V, -40 to 85 C). A complementary cross-coupled pair drives a tank
made of an external 3 nH spiral, a 4-bit cap_cmim bank and a MOS varactor. It
covers 2.36 to 2.52 GHz at every corner. A test mode reports the amplitude on DC
pins and counts the divided clock over a reference window, so that a tester can
screen every band code.

```
   IREF --> [ diode | tail 1:30 ] --[ EN series switch ]--+ (1.5 mA)
                                                          |
                                      [ PMOS pair, wells at their common source ]
                          VP o--------------+-------------o VN
                          |   [ bank 4b ] [ varactor ] [ inductor pi, outside ]
                                      [ NMOS pair ]
   VP/VN --Cc--> [ self-biased inverter x2 ] --> TSPC /2 x4 --> DIV --> [ counter 16b ] --> COUNT, DONE
   VP/VN --Cc--> [ follower peak detector | replica ] --TM--> DET, DREF
```

## Results

Every figure below is from the schematic (transistors with junction areas and
estimated wire loads), none yet from an extracted layout or from the model. The
run that made each one is named in the last column. Phase noise is a Leeson
estimate from .noise of the core at its oscillation bias, because ngspice has no
periodic noise analysis.

RESULTS_TABLE

Figures at the slow and fast corners and under mismatch are in the sign-off
report of the CI run (build/signoff/vco/report.json). Rows still unmet, and
parts not built yet, are listed in signoff/pending, which CI prints.

## Commands

You need the machine's `signoff` command, the sign-off tool of this project. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make main` | builds everything and runs the whole circuit on transistors at typical (`signoff sim signoff/vco.toml top --corner tt`) |
| `make test` | runs the tests (`python3 -m pytest -q tests`) |
| `make signoff` | runs `signoff run signoff/vco.toml`, every row at every corner |
| `bash .ci/run` | what CI runs: install, build, tests and the whole sign-off |

The build needs ngspice 45, Icarus Verilog, the IHP SG13G2 kit under
`$PDK_ROOT` and Python 3.11 with numpy and pytest (`requirements.txt`).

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
| benches/ | ngspice decks, one for each bench of the sign-off |
| rtl/ | the window counter in SystemVerilog |
| tank/ | the inductor's element values and the tank budget |
| tools/ | the tank tool, the gm/ID and delay table scripts, the bank writer and the bench figures |
| tests/ | pytest tests, with inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

The sizing tables are made by `make tables` into build/tables/ and are not
committed. Each transistor in spice/ cites the table entry that sized it.
