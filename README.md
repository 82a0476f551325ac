# PEMRX

PEMRX is the 2.4 GHz receive front end of a Bluetooth-class radio on IHP SG13G2, built from 1.2 V MOS with the kit's MIM capacitors and poly resistors. A series-shunt transmit/receive switch connects the antenna either to the transmitter or to an inductively degenerated cascode LNA. The LNA gain is set at production test by a 5-bit code on pins, which steers binary-weighted cascode units between the load and the supply. The series width of the switch is chosen by gate-width optimisation on a lossy substrate, from an equivalent circuit fitted to the switch as drawn and extracted at several widths and a body-to-substrate resistance stated from the drawn rings, and a width sweep of the whole extracted switch shows that the chosen width lies at the minimum.

```
             +-------------------------- pemrx_core ---------------------------+
  tx ---||---|--+                                                               |
             |  | tx arm                                                        |
  ant --||---|--+=== trsw ===+                                                  |
             |  | rx arm     |rxsw     lna_g           lna_d                    |
             |  +------------+---||----+---Lg---+  +----+----Ld---- vdd        |
             |                                  |  |    |                       |
             |  txen -> trsw_drive      bias ---+--lna  +---||--- out (50 ohm)  |
             |            | tx_on        ^ tx_on   |  \                         |
             |            +--------------+         |   Ls -- vss                |
             |  trim4..trim0 -> trim_dac ----------+                            |
             |                                                                  |
             |  lo, txp2..txp0 -> txdrv (segments, mims) --- drv                |
             +------------------------------------------------|-----------------+
                                                              +-- match -- pa (joined to tx)
```

The core (cells/pemrx_core.spice) holds the switch, its drivers, the LNA transistors, the trim DAC and the bias, and is drawn by layout/pemrx_core.py from the kit's PCells. The coils Lg, Ls and Ld, the output MIM, the output pad's DC return and snubber, and the body resistor R_body are outside it, in the subcircuit pemrx_board of cells/pemrx.spice. Coils are lumped with a Q of 10 at 2.441 GHz. R_body is stated from the drawn rings around the four switch devices (inner sides summed to 69.92 by 38.14 um, 20 ohm cm, 925 ohm).

The LNA's input device is 80 fingers of 5 um at l = 0.13 um, biased at 6.6 mA (tt) by a constant-gm loop built from the same finger. The cascode array has 19 base units and five steering pairs of 1 to 16 units. The base cascode gates and the high level of the trim buffers sit on vcas, a level from the bias block that does not follow vdd, and the replica that sets the input device's current stands under a cascode on the same level, so that the gain at a code set at test holds over supply and temperature (design notes, gain over supply and temperature). The series switch devices are 240 um wide in 20 fingers, which the gate-width study of the drawn switch places 0.0017 dB above the least loss of its sweep (row switch_width, run ci-8c24403, extracted layout). The switch holds the specified bias: in the off arm the series channel sits at the supply and its gate at ground, in the on arm the series gate sits at the supply and its channel at 0 V, and the drivers swap them. The shunt channels sit at half supply when off.

## Layout

![pemrx_core](doc/pemrx_core.png)

The core is drawn by layout/pemrx_core.py (`make layout`) and plotted by `make layout-png`. The switch is drawn as an RF floorplan at the bottom, with ant, tx and rxsw on the bottom edge. Each series device lies between its two 75 um rfcmim capacitors, with drain and source brought out on opposite sides, each shunt lies beside its port-side MIM, and each of the four devices has its own contact ring (net sub). The bias and gate resistors lie beside the rings on vss's substrate, and a metal1 plate on vss over the substrate beside each port column holds sub against the transmit swing, which sets the isolation. The same script draws the switch alone at any series width for the width bench (`klayout -zz -rd cell=trsw -rd series_width=W -rd out=FILE -r layout/pemrx_core.py`). The LNA input device, the 3 by 29 cascode array (common-centroid from one unit, with dummies), the bias mirror and loop, the drivers and the trim buffers with their bypass MIMs lie in the upper region under the kit's DIGITALID marker, so that extraction keeps their bodies on vss apart from sub. The transmit driver lies in the lower left corner beside the tx port's MIM column, under its own DIGITALID marker. Its output stage is drawn in two tiers, the base segment and code segment 1 at the bottom and code segments 0 and 2 above them. In each tier a segment's nmos and pmos face each other across a short metal bar that is the segment's output, and the segment's cmim lies directly below its bar, with the bottom plate joined to the bar on Metal5. The top plates are joined on TopMetal1 to a strap along the bottom edge, which is the drv port beside tx. The final inverters sit over each tier, and the NAND gates and first inverters, and the three enable gates, in rows above. The lower tier's supplies and inputs rise to the upper tier's row in a channel at the driver's left edge, so that no spine crosses the upper tier. Nets of the driver alone take spine columns that start above it, and lo and txp2 to txp0 are labelled on their spines like the other ports. `signoff run signoff/pemrx_core.toml` holds its DRC, LVS, extraction and the one row on the core alone, and a planted fault (tests/faults/layout_base_gate_rail.patch, the base cascode gates joined to vss) must fail its LVS.

## Transmit

In transmit the driver (cells/txdrv.spice, drawn in the core left of the tx port) takes lo, the synthesizer's square wave, straight into the NAND gate of each of its four segments. The base segment's NAND takes tx_on as its other input, and each code segment's NAND takes a static enable, txp0, txp1 or txp2 gated with tx_on, so in receive every NAND holds high and the chain rests while lo runs. lo carries 44 fF of wire and the four NAND inputs. Four segments of 48, 6, 12 and 24 output units (base, txp0, txp1, txp2), drawn four units to a finger (three in the txp0 segment), each reach drv through their own MIM, a switched-capacitor stage, and a segment that is off holds its plate low. The match on the board (a series coil, a shunt arm of two traps at 3 f0 and 2 f0, and a series coil) takes drv to pa, which the transmit benches join to tx. The power code txp2 to txp0 is set once at production test, at the test condition (27 C and 1.2 V), by `trim/txpower.tcl` from one antenna-power measurement at mid code 4 and the typical curve trim/txpower_curve_tt.csv (`make txpower-curve`), and a part that no code brings within 0 to 0.9 dBm at the antenna is rejected with status 3. The part then runs at that code over supply and temperature, as the tx bench judges it. In transmit the bias loop is off, kick is held low and lna_g is held at vss.

From the runs of the tx and spurious benches in `.ci/run` on a clean clone of commit 5ad63ff (run ci-5ad63ff, extracted core), at the codes set at test for each corner's process and passives and the worst of 2.402, 2.441 and 2.480 GHz:

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| antenna power at mid code at 27 C and 1.2 V (dBm) | 1.36 | 0.95 | 0.95 | 1.61 | 1.61 | |
| picked code | 2 | 3 | 3 | 2 | 2 | |
| output power at ant (dBm) | 0.21 | -1.50 | -1.19 | 1.62 | -0.91 | at least 0 |
| power into tx (dBm) | 0.83 | -0.76 | -0.49 | 2.15 | -0.29 | at most 2 |
| 2nd harmonic at ant (dBm) | -51.9 | -54.8 | -56.0 | -46.6 | -41.0 | at most -30 |
| 3rd harmonic at ant (dBm) | -52.6 | -65.2 | -65.8 | -39.9 | -44.0 | at most -30 |
| largest device voltage (V) | 1.450 | 1.288 | 1.297 | 1.613 | 1.298 | at most 1.6 |
| supply power in transmit (mW) | 4.53 | | | | | at most 5 at tt |
| lo harmonics at ant in receive (dBm) | -65.2 | -65.9 | -66.0 | -64.4 | -65.9 | at most -47 |
| LNA, bias and idle driver in transmit (uW) | 6.6 | | | | | at most 50 at tt |

With the code set at the test condition the stage's power follows vdd squared, so the slow part falls below 0 dBm at 1.08 V, hot or cold, the fast part falls below it at ff_hot, and at ff_cold it puts more than the rated 2 dBm into tx and 1.613 V across the on tx series switch device. These three rows and the fault tx_base_enable_rail, whose row then cannot catch it, stand in signoff/pending until the output stage runs on its regulated rail, the next work. At tt the power code steps by 0.588 dB at most over 3.5345 dB (the txcode bench, and `make txpower-curve`). With lo held still, a 5% supply step at 0.1 ns reaches the antenna at about -51 dBm, and from 10 to 20 ns after it every tone lies below -81 dBm (row tx_quiet). doc/records/attempts/tx_driver.rst keeps the five sizings tried on the extracted core.

## Model

model/pemrx.sv is a real-number SystemVerilog model of the front end, with txen and the trim code as inputs and the receive gain and noise figure, or in transmit the insertion loss and isolation, as real outputs. Its gain is the receive switch loss plus the LNA's full-code gain plus 20 log10 of the loaded steering fraction (B + c)/((B + c) + (31 - c)(1 + k (B + c))), and its noise figure carries the steering partition term. The model bench (benches/model.tcl, in CI at every corner) fits the parameters from the extracted core at that corner, runs the model in Icarus at all 32 codes and compares it with the extracted core at every code and channel (row model_gain). The testbench model/pemrx_tb.sv checks every code, the mode changes and unknown inputs, and runs in `make unit`. The datasheet, doc/datasheet.rst, gives the model's parameters and its agreement at each corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| ant | inout | antenna, 50 ohm, DC blocked |
| tx | input | transmitter output, 50 ohm, DC blocked |
| out | output | LNA output into 50 ohm, DC blocked |
| pa | output | transmit driver's output after its match, 50 ohm, joined to tx in transmit |
| txen | input | 1 selects transmit, 0 selects receive |
| trim4 to trim0 | input | gain code, binary, trim4 is the MSB, mid code 15, set at test |
| txp2 to txp0 | input | transmit power code, binary, txp2 is the MSB, mid code 4, set at test |
| lo | input | the synthesizer's square wave at the channel frequency, CMOS levels; the driver passes it in transmit only; loads the synthesizer with 44 fF of wire and four NAND inputs |
| vdd | supply | 1.08 to 1.32 V, ideal at the core |
| vss | ground | ideal at the core |

Every figure in this README and in the datasheet comes from benches that drive vdd and vss at the core with no series inductance; the start-up deck alone puts 0.1 ohm in series with vdd. The core has no decoupling between vdd and vss. Ls returns to vss and Ld to vdd, so inductance in series with either rail adds to them, and with bond-wire inductance in the rails the gain row fails and the LNA can oscillate.

## Results

The table below comes from `signoff run signoff/pemrx.toml` and `signoff run signoff/pemrx_core.toml` (signoff 1.6c, 2026-12-25, run by `.ci/run` on a clean clone of commit 5ad63ff with an empty HOME and ../shared beside it, on all eight cores). pemrx_core gave SIGNOFF PASS, and pemrx gave SIGNOFF OPEN, as its missed rows and one fault stand in signoff/pending: switch_device_voltage as out of reach, and the transmit rows tx_output_power, tx_port_power and tx_device_voltage, with the fault tx_base_enable_rail, whose row fails without it, until the output stage runs on its regulated rail. Their spec/values.csv files are kept in doc/records/runs/ci-5ad63ff, and `make tables RUN=ci-5ad63ff` regenerates the table from them, with the limits of the configurations in signoff/ and the rows listed in signoff/pending. Every row simulates the extracted core (layout/pemrx_core.py, extracted by Magic through signoff) with the schematic pemrx_board around it, except where the source column says otherwise. The width rows sweep the switch drawn and extracted alone at each width, rppd_noise simulates one resistor, and model_gain compares the model with the extracted core. Least and greatest run over all entries of the row. The tt column is the worst of the row's entries at the typical corner by its limit (the three channels 2.402, 2.441 and 2.480 GHz, or the 20 mismatch samples), and the worst-corner column is the worst over tt, ss_hot, ss_cold, ff_cold and ff_hot (ff transistors with bcs passives at 85 C and 1.08 V), with the place where it lies. A row without a limit shows the range of its values. Every bench runs at the codes set at test for its corner's process and passives, judged at the corner's own supply and temperature: gain code 14 at tt, 16 for the slow part (ss_hot and ss_cold) and 13 for the fast part (ff_cold and ff_hot), and power code 2, 3, 3, 2 and 2, which the trim and tx benches picked again in the same run (rows gain_code_table and power_code_table). In the same run the planted faults unit_slip, crossed_trim_bits, kick_free, trim_buffer_rail, no_startup and stale_codes and the layout fault were caught, while tx_base_enable_rail stands in signoff/pending (below), `make sim` ran first on the clean checkout, and the unit tests passed (542 passed, 0 failed, with six power cases as listed misses).

<!-- results table start -->

Generated by `make tables RUN=ci-5ad63ff` (doc/tables.tcl) from the signoff values of run ci-5ad63ff, kept in doc/records/runs/ci-5ad63ff.

| Row | Limit | Least | tt | Greatest | Worst corner | Source | Result |
|---|---|---|---|---|---|---|---|
| gain | 11 to 13 dB | 11.583 dB | 12.041 dB | 12.339 dB | 11.583 dB (ss_hot) | extracted layout | met |
| noise_figure | at most 6 dB | 2.373 dB | 2.761 dB | 3.234 dB | 3.234 dB (ff_hot) | extracted layout | met |
| return_loss | at most -7 dB | -17.294 dB | -15.216 dB | -14.438 dB | -14.438 dB (ff_hot) | extracted layout | met |
| insertion_loss | at most 1.8 dB | 0.9559 dB | 0.9686 dB | 1.0751 dB | 1.0751 dB (ff_hot) | extracted layout | met |
| isolation | at least 20 dB | 38.358 dB | 40.453 dB | 42.815 dB | 38.358 dB (ff_hot) | extracted layout | met |
| compression | at least 5 dBm | 19.138 dBm | 20.627 dBm | 21.025 dBm | 19.138 dBm (ff_hot) | extracted layout | met |
| power | at most 10 mW | 8.833 mW | 8.833 mW | 8.833 mW | tt only | extracted layout | met |
| iip3 | at least -10 dBm | -0.57 dBm | -0.57 dBm | -0.57 dBm | tt only | extracted layout | stretch, met |
| trim_range_up | at least 3 dB | 3.4542 dB | 3.4914 dB | 3.5307 dB | 3.4542 dB (ss_hot) | extracted layout | met |
| trim_range_down | at least 3 dB | 4.9622 dB | 4.9833 dB | 4.9911 dB | 4.9622 dB (ff_hot) | extracted layout | met |
| trim_step | at most 0.5 dB | 0.4312 dB | 0.4341 dB | 0.4355 dB | 0.4355 dB (ss_cold) | extracted layout | met |
| trim_step_mismatch | at most 0.5 dB | 0.4306 dB | 0.4417 dB (tt sample 3) | 0.4417 dB | tt only | extracted layout | met |
| gain_untrimmed | none | 11.345 dB | 12.284 dB | 12.816 dB | 11.345 to 12.816 dB | extracted layout | reported |
| gain_untrimmed_mismatch | none | 0.22098 dB | 0.22098 dB | 0.22098 dB | tt only | extracted layout | reported |
| switch_width | at most 0.1 dB | 0.0017 dB | 0.0017 dB | 0.0017 dB | tt only | extracted layout | met |
| function_tt | 9 to 15 dB | 11.8 dB | 11.8 dB | 11.8 dB | tt only | extracted layout | met |
| function | 9 to 15 dB | 11.312 dB | 11.8 dB | 12.131 dB | 11.312 dB (ss_hot) | extracted layout | met |
| stability | at least 1 | 1.0454 | 1.0503 | 1.056 | 1.0454 (ss_hot) | extracted layout | met |
| startup | 0.95 to 1.05 | 0.99999 | 0.99999 | 1 | 1 (ss_hot) | extracted layout | met |
| model_gain | at most 0.5 dB | 0.0572 dB | 0.059 dB | 0.0699 dB | 0.0699 dB (ff_hot) | model against extracted layout | met |
| compression_hot_low | at least 5 dBm | 19.484 dBm | 19.484 dBm (tt temp=85 vdd=1.08) | 19.484 dBm | tt only | extracted layout | met |
| switch_device_voltage | at most 1.6 V | 1.4462 V | 1.5692 V | 1.6906 V | 1.6906 V (ff_cold) | extracted layout | missed, pending |
| rated_power_device_voltage | at most 1.6 V | 1.3384 V | 1.4605 V | 1.5814 V | 1.5814 V (ff_cold) | extracted layout | met |
| insertion_loss_floorplan | at most 1.10 dB | 0.9559 dB | 0.9686 dB | 1.0751 dB | 1.0751 dB (ff_hot) | extracted layout | met |
| isolation_floorplan | at least 29 dB | 38.358 dB | 40.453 dB | 42.815 dB | 38.358 dB (ff_hot) | extracted layout | met |
| switch_width_bracket | at least 1.5 | 1.686 | 1.686 | 1.686 | tt only | extracted layout | met |
| switch_width_step | at most 1.1 | 1.0501 | 1.0501 | 1.0501 | tt only | extracted layout | met |
| switch_width_model | at most 0.1 dB | 0.0018 dB | 0.0018 dB | 0.0018 dB | tt only | extracted layout | met |
| rppd_noise | 0.9 to 1.1 | 1 | 1 | 1 | tt only | schematic | met |
| function_margin | 9.75 to 14.25 dB | 11.312 dB | 11.8 dB | 12.131 dB | 11.312 dB (ss_hot) | extracted layout | met |
| power_margin | at most 9.0 mW | 8.833 mW | 8.833 mW | 8.833 mW | tt only | extracted layout | met |
| stability_margin | at least 1.01 | 1.0454 | 1.0503 | 1.056 | 1.0454 (ss_hot) | extracted layout | met |
| gain_supply_temperature | 11 to 13 dB | 11.583 dB | 11.586 dB (tt temp=85 vdd=1.08) | 12.339 dB | 11.583 dB (ss_hot temp=85 vdd=1.08) | extracted layout | met |
| gain_supply_temperature_margin | 11.5 to 12.5 dB | 11.583 dB | 11.586 dB (tt temp=85 vdd=1.08) | 12.339 dB | 11.583 dB (ss_hot temp=85 vdd=1.08) | extracted layout | met |
| gain_code_table | 0 to 0 | 0 | 0 | 0 | 0 (tt) | extracted layout | met |
| power_code_table | 0 to 0 | 0 | 0 | 0 | 0 (tt) | extracted layout | met |
| trim_range_up_margin | at least 3.3 dB | 3.4542 dB | 3.4914 dB | 3.5307 dB | 3.4542 dB (ss_hot) | extracted layout | met |
| tx_output_power | at least 0 dBm | -1.497 dBm | 0.2118 dBm | 1.6445 dBm | -1.497 dBm (ss_hot) | extracted layout | missed, pending |
| tx_port_power | at most 2 dBm | -0.8788 dBm | 0.8304 dBm | 2.1458 dBm | 2.1458 dBm (ff_cold) | extracted layout | missed, pending |
| tx_device_voltage | at most 1.6 V | 1.2848 V | 1.4504 V | 1.6129 V | 1.6129 V (ff_cold) | extracted layout | missed, pending |
| tx_supply_power | at most 5 mW | 4.4951 mW | 4.5328 mW | 4.5328 mW | tt only | extracted layout | met |
| tx_supply_power_aim | at most 4 mW | 4.4951 mW | 4.5328 mW | 4.5328 mW | tt only | extracted layout | stretch, missed |
| tx_harmonic_2 | at most -30 dBm | -57.73 dBm | -51.886 dBm | -40.974 dBm | -40.974 dBm (ff_hot) | extracted layout | met |
| tx_harmonic_3 | at most -30 dBm | -73.371 dBm | -52.574 dBm | -39.874 dBm | -39.874 dBm (ff_cold) | extracted layout | met |
| tx_harmonic_2_aim | at most -41 dBm | -57.73 dBm | -51.886 dBm | -40.974 dBm | -40.974 dBm (ff_hot) | extracted layout | stretch, missed |
| tx_harmonic_3_aim | at most -41 dBm | -73.371 dBm | -52.574 dBm | -39.874 dBm | -39.874 dBm (ff_cold) | extracted layout | stretch, missed |
| tx_code_step | at most 0.6 dB | 0.588 dB | 0.588 dB | 0.588 dB | tt only | extracted layout | met |
| tx_code_span | at least 3.5 dB | 3.5345 dB | 3.5345 dB | 3.5345 dB | tt only | extracted layout | met |
| tx_quiet | at most -60 dBm | -85.52 dBm | -82.79 dBm | -81.36 dBm | -81.36 dBm (ff_cold) | extracted layout | met |
| rx_spurious | at most -47 dBm | -66 dBm | -65.19 dBm | -64.42 dBm | -64.42 dBm (ff_cold) | extracted layout | met |
| lna_power_tx | at most 50 uW | 6.562 uW | 6.562 uW | 6.562 uW | tt only | extracted layout | met |
| core_insertion_loss | at most 1.8 dB | 0.9654 dB | 0.9654 dB | 1.0141 dB | 1.0141 dB (ss_hot) | extracted layout | met |

<!-- results table end -->

Every row of the receive path and the switch is met but switch_device_voltage. At 5 dBm the largest device voltage is 1.691 V at ff_cold, from gate to body of the on tx series device, whose gate sits at the supply as specified and follows the swing while the substrate follows 0.312 of it. Three attempts inside the specified bias (doc/records/attempts) showed that a substrate follow high enough for 1.6 V at 5 dBm costs more loss and isolation than the floorplan's rows allow, so the row stands as out of reach and the switch is rated instead: the rated transmit power is 2 dBm available at tx, the highest whole dBm at which every switch device holds 1.6 V at every corner (`make p1db-full` at five corners), and the row rated_power_device_voltage holds it in CI.

Production sets the gain code once, at the test condition: the part's own process and passives at 27 C and 1.2 V. The trim bench measures the gain at mid code there, picks the code with the typical curve, and judges the gain, noise figure and return loss at that code at the corner's own supply and temperature. The rows gain_supply_temperature (11 to 13 dB) and gain_supply_temperature_margin (11.5 to 12.5 dB) run the same bench over -20 and 85 C by 1.08 and 1.32 V at one corner of each process. The gain in dB at the code set at test, least and greatest over the three channels (run ci-5ad63ff, extracted core):

| Process | Code | -20 C, 1.08 V | -20 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|---|
| tt | 14 | 11.88 to 11.93 | 12.17 to 12.23 | 11.59 to 11.65 | 11.94 to 12.01 |
| ss, wcs passives | 16 | 11.86 to 11.87 | 12.18 to 12.20 | 11.58 to 11.60 | 11.94 to 11.96 |
| ff, bcs passives | 13 | 11.94 to 12.06 | 12.20 to 12.34 | 11.65 to 11.78 | 11.99 to 12.14 |

The gain holds because the input device's drain no longer follows vdd: the base cascode gates and the trim buffers' high level sit on vcas, and the replica and the loop's nmos stand under cascodes on the same level (design notes, gain over supply and temperature at a code set at test). Before that change the same pick left a fast part at 11.05 dB at 85 C, 1.08 V and 2.402 GHz.

Every other bench runs at the codes that production sets at test for its corner's process and passives, which trim/codes.csv holds. `make codes` writes the table from the picks of the trim and tx benches at tt, ss_hot and ff_cold and at the crossings ss_bcs and ff_wcs. benches/coded.tcl runs each bench deck on the corner's header and core with gain_code and power_code taken from the table, and the decks drive the code pins through 1 kohm from benches/code_pins.spice. The trim and tx benches pick for themselves at every corner, and the rows gain_code_table and power_code_table fail when a pick leaves the table (planted fault tests/faults/stale_codes.patch). The benches that sweep one code (dac, power and model over the gain code, txcode over the power code) hold the other at its table value, and the stability bench judges mu at the codes set at test.

The extracted switch figures count Magic's metal5 plate capacitance under each rfcmim twice, as the kit's rfcmim model holds that path already. The figures of record are signoff's, with the double count. `make mim-removal` estimates it at 0.124 dB of transmit loss and 2.10 dB of isolation at tt (design notes).

From the same run: the drawn series width is 240 um, read from the extracted netlist, against 261.8 um from the equivalent circuit and 264.0 um as the least loss of the swept switch, which is the switch drawn and extracted alone at each width. At the drawn width the swept switch loses 0.9251 dB and the equivalent circuit 0.9234 dB, and the drawn width lies 0.0017 dB above the swept minimum. The transmit loss in the whole-front-end transient is 0.988 dB at tt, and in the frontend bench, where txen is held high for 6 us after a 1 us supply ramp from 0 V and then falls, the LNA gate comes within 5 mV of its value 13 us after the edge in 4.774 us at tt and 4.945 us at ss_hot, the longest, with the specified bias (figures read from the logs of the same run). After a longer transmit, once the switch bias has settled, the gate takes longer to come within 5 mV of its receive operating point, and these figures do not hold there: the series channels are fed through 200 kohm onto their MIMs, and 6 us of transmit leaves them short of their transmit level. The dac bench fits the output-conductance term k to 0.0010 at tt. The least mu lies at 0.1 GHz at every corner, where the output pad's DC return sets it. The core is 533 by 771 um, with zero DRC errors in the kit's deck and an LVS match; that deck does not report rule M2.e between two wide Metal2 plates, and the source and drain plates of its fingered row devices lie 0.24 um apart for that rule (design notes, Metal2 plates of a fingered row device). The whole `.ci/run` took 955 s of wall time and 5135 s of CPU (user and system, as it prints them) on all eight cores of this machine. The clean run of e5706b1, with the same benches, took 3511 s of wall time and 6704 s of CPU pinned to two cores (`taskset -c 0,1`, so that signoff ran two simulations at once), inside the 120 minutes that a two-core machine allows; earlier clean runs on all eight cores took 6857 s (ebf08e3) and 7742 s (95a9574) of CPU (design notes, CI time on two cores).

The crossings (slow and cold, fast and hot at 1.08 V, ss transistors with bcs passives, ff transistors with wcs passives) are in doc/crossings.rst, from `make crossings` on the extracted core of commit f5718ad (2026-12-24), with every bench at the codes set at test for the crossing's process and passives. Every row printed there is met, the start-up at ss_bcs and ff_wcs included. The transmit rows at ss_bcs and ff_wcs are in the datasheet's table of every code (`make txpower-cases`).

## Sweeps

`make band` runs the band study (benches/band.tcl, a bench of studies/pemrx_studies.toml, outside CI) on the extracted core at tt, ss_hot, ss_cold, ff_cold and ff_hot. At each corner it takes the codes set at test from trim/codes.csv and sweeps the receive gain, noise figure and return loss from 2.0 to 2.9 GHz in 10 MHz steps, and the transmit insertion loss and isolation over the same range, at those codes. The run of 2026-12-24 on the design of 3f360d1, before vcas and before the pick moved to the test condition, is kept in doc/records/band.csv and drawn by `make plot-band`. That run picked its receive code from each corner's own supply and temperature, as the CI run of 3f360d1 did, and swept transmit at mid code, and the record has not been run again at the codes set at test. From 2.41 to 2.48 GHz the gain lies between 11.94 and 12.15 dB at every corner, with its peak between 2.45 and 2.54 GHz, and the return loss stays at or below -7 dB from 2.02 GHz to the end of the sweep at 2.9 GHz at every corner. In transmit, with the LNA powered down, the isolation lies between 40.7 and 43.9 dB over the band.

![receive gain and noise figure over the band](doc/plots/rx_band.png)

![transmit insertion loss and isolation over the band](doc/plots/tx_band.png)

`make width-record` runs the width bench at tt and keeps the swept loss of the extracted switch and the loss of the equivalent circuit against the series width in doc/records/width.csv (run of 2026-12-23, whose printed figures equal those of the CI run). The bench draws the switch alone at each width with the layout script, extracts it through `signoff extract` with studies/trsw_width.toml, fits the equivalent circuit from the extracted switches at seven widths, and sweeps the extracted switch at 25 widths in 5% steps. `make plot-width` draws them with the drawn width of 240 um, read from the extracted core.

![insertion loss against series width](doc/plots/width.png)

`make rx-ratings` sweeps the power available at ant in receive at 2.441 GHz, at the codes set at test, on the extracted core at tt, ss_hot, ss_cold, ff_cold and ff_hot (studies/rx_ratings.tcl, the bench rx_ratings of studies/pemrx_studies.toml). Each point is one short transient, 5 ns of settling and then 8 whole periods, over which it takes the largest of VGS, VGD, VGB, VDS, VDB and VSB over every device of the switch, the LNA and the bias. The sweep runs from -30 dBm in 2 dB steps until a device passes 1.6 V, then fills that step in 0.5 dB steps, and the crossing is interpolated linearly in volts. The run of 2026-12-24 on commit f5718ad is kept in doc/records/rx_ratings.csv. At every corner the cascodes' drains at lna_d pass first, drain to body, at -13.40 dBm at tt, -8.17 at ss_hot, -8.52 at ss_cold, -17.49 at ff_cold and -11.01 at ff_hot, while the switch stays within 1.391 V over the sweep. The datasheet rates ant in receive at -18 dBm from this run. It took 22.5 min of wall time and 41.3 CPU-minutes, with two runs at once.

## Use

The main job draws the core and runs the whole front end (supply ramp, transmit slot, txen edge and a receive tone at the codes set at test) and the trim procedure at the typical corner:

    make sim

The tests are the Tcl unit tests and `signoff run` on every configuration in signoff/:

    make check

Both need ngspice 45, tclsh with tcllib, KLayout, Magic, Netgen and Icarus Verilog (for the model), the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk) and the `signoff` command on the path. Both draw the core first, since the benches simulate its extracted netlist. `signoff` is the project's sign-off tool and is required. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. `.ci/run` installs the distribution packages it uses, runs `make sim` on its clean checkout and then `make check`, and prints signoff/pending.

The plot targets need gnuplot with the pngcairo terminal (the Debian package gnuplot-nox). CI draws no plots.

Other targets:

| Target | Does |
|---|---|
| `make layout` | draws the core into build/layout/pemrx_core.gds (never committed) |
| `make layout-png` | plots the drawn core into doc/pemrx_core.png |
| `make codes` | writes trim/codes.csv, the codes set at test for each process and passives, from the trim and tx benches' picks on the extracted core |
| `make trim-curve` | regenerates trim/gain_curve_tt.csv from the dac bench at tt on the extracted core |
| `make txpower-curve` | regenerates trim/txpower_curve_tt.csv from the txcode bench at tt on the extracted core |
| `make txpower-cases` | writes each corner's and crossing's power curve into tests/cases/txpower_*.csv and doc/records/tx_codes.csv |
| `make trim-cases` | writes each corner's and crossing's mid-code gain and 32-code curve into tests/cases/trim_*.csv |
| `make crossings` | runs each block's shortest bench at the crossing corners and writes doc/crossings.rst |
| `make iip3` | two-tone bench at tt |
| `make iip3-record` | runs the two-tone bench at tt and writes doc/records/iip3.txt |
| `make p1db-full` | a transmit sweep from -10 to 25 dBm at tt, ss_hot, ss_cold, ff_cold and ff_hot on the extracted core (the record keeps ss_bcs, its fifth corner when it was run), written to doc/records/p1db_full.csv with the substrate follow at each point and the rated transmit power (about 70 min, three runs at once; `P1DB_FULL_ARGS="-corners tt,ff_cold -powers 0,4,8 -record build/p1db.csv"` narrows it) |
| `make plot-p1db` | draws doc/plots/compression.png and doc/plots/device_voltage.png from doc/records/p1db_full.csv |
| `make rx-ratings` | a receive sweep of the antenna power from -30 dBm at tt, ss_hot, ss_cold, ff_cold and ff_hot on the extracted core, written to doc/records/rx_ratings.csv with the largest device voltage at each point and the power at which a device first passes 1.6 V at each corner (about 23 min and 41 CPU-minutes, two runs at once; `RX_RATINGS_ARGS="-corners tt -record build/rx_ratings.csv"` narrows it) |
| `make noise-check` | one rppd resistor in .noise |
| `make mim-removal` | the extracted switch at tt with and without Magic's plate capacitance under each rfcmim, an estimate of the double count |
| `make rfmode` | the kit's RF test and the input device in four forms |
| `make unit` | the Tcl unit tests |
| `make band` | runs the band study at five corners on the extracted core and writes doc/records/band.csv |
| `make plot-band` | draws doc/plots/rx_band.png and doc/plots/tx_band.png from doc/records/band.csv |
| `make width-record` | runs the width bench at tt and writes doc/records/width.csv |
| `make plot-width` | draws doc/plots/width.png from doc/records/width.csv |
| `make record-run RUN=name FROM=folder` | copies each configuration's spec/values.csv from a signoff output folder (default build/signoff) into doc/records/runs/name |
| `make tables RUN=name` | regenerates the results table of each file in TABLE_FILES (README.md and doc/datasheet.rst) from doc/records/runs/name |
| `make model-record` | runs the model bench at five corners on the extracted core and writes doc/records/model.csv and model_params.csv |
| `make plot-model` | draws doc/plots/trim_curve.png, gain against code at every corner, transistors and model |
| `make trim-yield` | runs the trim procedure against the model, with the parameters kept in doc/records/model_params.csv, for 1000 parts at five corners and writes doc/records/trim_yield.rst |

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: trsw, trsw_drive, lna, trim_dac, bias, txdrv, pemrx_core and coil; pemrx.spice holds pemrx and pemrx_board |
| model/ | the real-number SystemVerilog model (pemrx.sv), its self-checking testbench and the sweep the model bench runs |
| layout/ | the drawing script of the core and the plot script of doc/pemrx_core.png |
| benches/ | ngspice decks, coded.tcl, which runs each deck at its corner's codes set at test, their code pins (code_pins.spice), Tcl post-processors and the command benches (width, trim, model, tx, and band and mim_removal for the studies) |
| lib/ | Tcl procedures for every figure the project computes |
| trim/ | the trim procedures, the typical curves they use, the codes set at test (codes.csv), and the scripts behind the curves, the codes, the corner cases and the yield |
| signoff/ | the configurations (pemrx.toml, and pemrx_core.toml for DRC, LVS and the core alone), the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and the script behind `make crossings` |
| studies/ | the configuration of design studies run outside CI (`make rfmode`, `make band`, `make p1db-full`, `make rx-ratings`, `make mim-removal`), the configuration that extracts the switch alone at one width for the width bench, and the record scripts of p1db-full, rx-ratings and iip3-record |
| tests/ | unit tests, test inputs (tests/cases) and planted faults (tests/faults) |
| doc/ | the datasheet, design review, design notes, crossing results, the plot of the drawn core, and the scripts behind the records, plots and results tables |
| doc/records/ | generated records of the sweeps, and the signoff values of named runs (doc/records/runs) |
| doc/plots/ | gnuplot scripts and the plots they draw |
