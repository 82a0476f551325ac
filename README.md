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

The core (cells/pemrx_core.spice) holds the switch, its drivers, the LNA transistors, the trim DAC and the bias. The coils Lg, Ls and Ld, the output MIM and the body resistor R_body are outside it, in cells/pemrx.spice. Coils are lumped with a Q of 10 at 2.441 GHz.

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

RESULTS

## Use

The main job runs the whole front end (supply ramp, transmit slot, txen edge and a receive tone at mid code) and the trim procedure at the typical corner:

    make sim

The tests are the Tcl unit tests and `signoff run` on every configuration in signoff/:

    make check

Both need ngspice 45, tclsh with tcllib, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk) and the `signoff` command on the path. `signoff` is the project's sign-off tool and is required. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. `.ci/run` installs the distribution packages it uses, runs `make check` and prints signoff/pending.

Other targets are `make trim-curve` (regenerates trim/gain_curve_tt.csv from the dac bench at tt), `make iip3` (two-tone bench at tt), `make noise-check` (one rppd resistor in .noise) and `make unit`.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: trsw, trsw_drive, lna, trim_dac, bias, pemrx_core, coil, pemrx |
| benches/ | ngspice decks, Tcl post-processors and the two command benches (width, trim) |
| lib/ | Tcl procedures for every figure the project computes |
| trim/ | the trim procedure and the typical gain curve it uses |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | design review and design notes |
