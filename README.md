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

The figures below come from `signoff run signoff/pemrx.toml` (signoff 1.6c, 2026-12-22, run by `.ci/run` on a clean clone of commit 7e3af71) on the schematic netlists, with estimated wire loads and no extracted layout. The tt column is the worst of the three channels (2.402, 2.441 and 2.480 GHz) at the typical corner, and the last column is the worst over tt, ss_hot, ss_cold and ff_cold. The trim procedure picked code 15 at tt, 27 at ss_hot, 20 at ss_cold and 8 at ff_cold.

| Row | Limit | tt | Worst corner | Unit |
|---|---|---|---|---|
| gain after trim | 11 to 13 | 12.15 | 11.78 (ff_cold) | dB |
| noise figure after trim | at most 6 | 2.20 | 2.61 (ss_hot) | dB |
| return loss after trim | at most -7 | -10.57 | -10.19 (ss_hot) | dB |
| insertion loss, transmit | at most 1.8 | 0.75 | 0.80 (ss_hot) | dB |
| isolation, transmit | at least 20 | 32.2 | 31.7 (ss_hot) | dB |
| input 1 dB compression, transmit | at least 5 | 21.4 | 21.2 (ss_hot) | dBm |
| compression at 85 C and 1.08 V | at least 5 | 21.2 | 21.1 (ff process) | dBm |
| supply power, largest over codes | at most 10 | 9.66 | tt only | mW |
| receive IIP3 (stretch) | at least -10 | 3.3 | tt only | dBm |
| gain from code 15 to 31 | at least 3 | 3.34 | 3.24 (ss_hot) | dB |
| gain from code 0 to 15 | at least 3 | 4.47 | 4.47 (ss_hot) | dB |
| largest step between codes | at most 0.5 | 0.375 | 0.377 (ss_hot) | dB |
| largest step, 20 mismatch samples | at most 0.5 | 0.381 | tt only | dB |
| gain at mid code before trim | reported | 12.09 | 9.46 to 13.72 | dB |
| gain at mid code, mismatch sigma | reported | 0.13 | tt only | dB |
| width gap of the chosen series width | at most 0.1 | 0.00 | tt only | dB |
| swept widths beyond the least loss | at least 1 | 2 | tt only | |
| whole front end, receive gain at mid code | 9 to 15 | 11.98 | 9.30 (ss_hot) | dB |
| stability factor mu, 0.1 to 10 GHz | at least 1 | 1.0003 | 1.0003 | |
| reference current after start-up, ratio | 0.95 to 1.05 | 1.00 | 1.00 | |
| rppd noise over 4kTR | 0.9 to 1.1 | 1.00 | tt only | |
| model gain error | at most 0.5 | not built | not built | dB |

From the same run: the chosen series width is 240 um, against 242.8 um from the equivalent circuit, and the transmit loss in the whole-front-end transient is 0.78 dB at tt. At 5 dBm the peak drain-source voltage of the switch transistors is at most 0.56 V at every corner, while the gate-drain and drain-body peaks reach 1.63 V at ff_cold, where vdd is 1.32 V. After a txen edge the LNA gate settles within 5 mV in 4.3 us at tt. The output-conductance term k of the trim curve fits to 0.002 at tt. The mu figure is least at 0.1 GHz, where the output MIM makes the output port nearly lossless and mu tends to 1 from above. One rppd resistor alone in .noise gives 1.00 times 4kTR at tt (row rppd_noise, also `make noise-check`), so the poly resistors make thermal noise in the noise figure.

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
