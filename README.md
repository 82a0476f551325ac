# PEMRX

PEMRX is the 2.4 GHz receive front end of a Bluetooth-class radio on IHP SG13G2, built from 1.2 V MOS with the kit's MIM capacitors and poly resistors. A series-shunt transmit/receive switch connects the antenna either to the transmitter or to an inductively degenerated cascode LNA. The LNA gain is set at production test by a 5-bit code on pins, which steers binary-weighted cascode units between the load and the supply. The series width of the switch is chosen by gate-width optimisation on a lossy substrate, from an equivalent circuit fitted to simulations of one arm and a stated body-to-substrate resistance, and a width sweep of the whole switch shows that the chosen width lies at the minimum.

```
             +-------------------------- pemrx_core ---------------------------+
  tx ---||---|--+                                                               |
             |  | tx arm                                                        |
  ant --||---|--+=== trsw ===+                                                  |
             |  | rx arm     |rxsw     lna_g           lna_d                    |
             |  +------------+---||----+---Lg---+  +----+----Ld---- vdd        |
             |                                  |  |    |                       |
             |  txen -> trsw_drive      bias ---+--lna  +---||--- out (50 ohm)  |
             |                                     |  \                         |
             |  trim4..trim0 -> trim_dac ----------+   Ls -- vss                |
             +------------------------------------------------------------------+
```

The core (cells/pemrx_core.spice) holds the switch, its drivers, the LNA transistors, the trim DAC and the bias, and is drawn by layout/pemrx_core.py from the kit's PCells. The coils Lg, Ls and Ld, the output MIM, the output pad's DC return and snubber, and the body resistor R_body are outside it, in the subcircuit pemrx_board of cells/pemrx.spice. Coils are lumped with a Q of 10 at 2.441 GHz. R_body is stated from the drawn ring around the switch (inner sides 50 by 15 um, 20 ohm cm, 1538 ohm).

The LNA's input device is 80 fingers of 5 um at l = 0.13 um, biased at 6.4 mA (tt) by a constant-gm loop built from the same finger. The cascode array has 19 base units and five steering pairs of 1 to 16 units. The series switch devices are 240 um wide in 20 fingers, the width that the gate-width study of the series switch places within 0.001 dB of its least loss.

## Layout

![pemrx_core](doc/pemrx_core.png)

The core is drawn by layout/pemrx_core.py (`make layout`) and plotted by `make layout-png`. The switch sits in its own contact ring (inner sides 50 by 15 um, net sub) at the bottom, with its eight 70 um rfcmim capacitors above it. The LNA input device, the 3 by 29 cascode array (common-centroid from one unit, with dummies), the bias mirror and loop, the drivers and the trim buffers with their bypass MIMs lie in the upper region under the kit's DIGITALID marker, so that extraction keeps their bodies on vss apart from sub. `signoff run signoff/pemrx_core.toml` holds its DRC, LVS, extraction and the one row on the core alone, and a planted fault (tests/faults/layout_base_gate_rail.patch, the base cascode gates joined to vss) must fail its LVS.

## Ports

| Port | Direction | Description |
|---|---|---|
| ant | inout | antenna, 50 ohm, DC blocked |
| tx | input | transmitter output, 50 ohm, DC blocked |
| out | output | LNA output into 50 ohm, DC blocked |
| txen | input | 1 selects transmit, 0 selects receive |
| trim4 to trim0 | input | gain code, binary, trim4 is the MSB, mid code 15 |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Results

The figures below come from `signoff run signoff/pemrx.toml` and `signoff run signoff/pemrx_core.toml` (signoff 1.6c, 2026-12-22, run by `.ci/run` on a clean clone of commit 5cb40a7), and every one of them simulates the extracted core (layout/pemrx_core.py, extracted by Magic through signoff) with the schematic pemrx_board around it. The tt column is the worst of the three channels (2.402, 2.441 and 2.480 GHz) at the typical corner, and the last column is the worst over tt, ss_hot, ss_cold, ff_cold and ss_bcs (ss transistors with bcs passives at -20 C and 1.08 V, kept from the crossings). The trim procedure picked code 14 at tt, 21 at ss_hot, 20 at ss_cold, 10 at ff_cold and 16 at ss_bcs.

| Row | Limit | tt | Worst corner | Unit |
|---|---|---|---|---|
| gain after trim | 11 to 13 | 11.94 | 11.85 (ss_bcs) | dB |
| noise figure after trim | at most 6 | 2.95 | 3.39 (ss_hot) | dB |
| return loss after trim | at most -7 | -13.52 | -12.52 (ff_cold) | dB |
| insertion loss, transmit | at most 1.8 | 1.25 | 1.36 (ss_bcs) | dB |
| isolation, transmit | at least 20 | 26.7 | 25.7 (ss_bcs) | dB |
| input 1 dB compression, transmit | at least 5 | 18.8 | 17.3 (ss_bcs) | dBm |
| compression at 85 C and 1.08 V | at least 5 | 17.4 | 17.0 (ss_bcs process) | dBm |
| switch device voltage at 5 dBm (kit limit) | at most 1.6 | 1.495 | 1.616 (ff_cold), unmet | V |
| supply power, largest over codes | at most 10 (9.0 for margin) | 7.74 | tt only | mW |
| receive IIP3 (stretch) | at least -10 | 3.95 | tt only | dBm |
| gain from code 15 to 31 | at least 3 (3.3 for margin) | 3.50 | 3.43 (ss_hot) | dB |
| gain from code 0 to 15 | at least 3 | 4.90 | 4.88 (ff_cold) | dB |
| largest step between codes | at most 0.5 | 0.424 | 0.428 (ss_cold) | dB |
| largest step, 20 mismatch samples | at most 0.5 | 0.435 | tt only | dB |
| gain at mid code before trim | reported | 12.26 | 10.62 to 13.32 | dB |
| gain at mid code, mismatch sigma | reported | 0.20 | tt only | dB |
| width gap of the drawn series width | at most 0.1 | 0.0008 | tt only | dB |
| width study against the swept switch | at most 0.1 | 0.0053 | tt only | dB |
| least-loss width from the sweep's ends, ratio | at least 1.5 | 1.91 | tt only | |
| width sweep step, ratio | at most 1.1 | 1.048 | tt only | |
| whole front end, receive gain at mid code | 9 to 15 (9.75 to 14.25 for margin) | 12.04 | 10.35 (ss_hot), 13.16 (ff_cold) | dB |
| stability factor mu, 0.1 to 10 GHz | at least 1 (1.01 for margin) | 1.050 | 1.045 (ss_hot) | |
| reference current after start-up, ratio | 0.95 to 1.05 | 1.00 | 1.00 | |
| rppd noise over 4kTR | 0.9 to 1.1 | 1.00 | tt only | |
| core alone, TX to ANT loss (pemrx_core.toml) | at most 1.8 | 1.24 | 1.29 (ss_hot) | dB |
| model gain error | at most 0.5 | not built | not built | dB |

The switch device voltage row is the one binding row missed: the off rx series device reaches 1.616 V from drain to body at ff_cold and 5 dBm, and the row stands in signoff/pending with that figure after three recorded attempts. From the same run: the drawn series width is 240 um, read from the extracted netlist, against 251.6 um from the equivalent circuit and 251.4 um as the least loss of the swept switch. The sweep runs the schematic switch cell at each width, so at the drawn width it loses 0.817 dB and the equivalent circuit 0.812 dB, while the extracted core loses 1.25 dB. The transmit loss in the whole-front-end transient is 1.28 dB at tt, and after a txen edge the LNA gate settles within 5 mV in 4.1 us at tt (4.3 us at ss_hot). The output-conductance term k of the trim curve fits to 0.0015 at tt. The least mu lies at 0.1 GHz at every corner, where the output pad's DC return sets it. The core is 442 by 852 um, with zero DRC errors in the kit's deck and an LVS match. The whole `.ci/run` took 12 min on this 8-core machine.

The crossings (slow and cold, fast and hot at 1.08 V, ss transistors with bcs passives, ff transistors with wcs passives) are in doc/crossings.rst, from `make crossings` on the extracted core. Every row printed there is met.

## Use

The main job runs the whole front end (supply ramp, transmit slot, txen edge and a receive tone at mid code) and the trim procedure at the typical corner:

    make sim

The tests are the Tcl unit tests and `signoff run` on every configuration in signoff/:

    make check

Both need ngspice 45, tclsh with tcllib, KLayout, Magic and Netgen, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk) and the `signoff` command on the path. `make check` draws the core first, since the benches simulate its extracted netlist. `signoff` is the project's sign-off tool and is required. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. `.ci/run` installs the distribution packages it uses, runs `make check` and prints signoff/pending.

Other targets:

| Target | Does |
|---|---|
| `make layout` | draws the core into build/layout/pemrx_core.gds (never committed) |
| `make layout-png` | plots the drawn core into doc/pemrx_core.png |
| `make trim-curve` | regenerates trim/gain_curve_tt.csv from the dac bench at tt on the extracted core |
| `make trim-cases` | writes each corner's and crossing's mid-code gain and 32-code curve into tests/cases/trim_*.csv |
| `make crossings` | runs each block's shortest bench at the crossing corners and writes doc/crossings.rst |
| `make iip3` | two-tone bench at tt |
| `make noise-check` | one rppd resistor in .noise |
| `make rfmode` | the kit's RF test and the input device in four forms |
| `make unit` | the Tcl unit tests |

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: trsw, trsw_drive, lna, trim_dac, bias, pemrx_core, coil, pemrx and pemrx_board |
| layout/ | the drawing script of the core and the plot script of doc/pemrx_core.png |
| benches/ | ngspice decks, Tcl post-processors and the two command benches (width, trim) |
| lib/ | Tcl procedures for every figure the project computes |
| trim/ | the trim procedure and the typical gain curve it uses |
| signoff/ | the configurations (pemrx.toml, and pemrx_core.toml for DRC, LVS and the core alone), the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and the script behind `make crossings` |
| studies/ | the configuration of design studies run outside CI (`make rfmode`) |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review, design notes, crossing results and the plot of the drawn core |
