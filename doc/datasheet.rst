PEMRX datasheet
===============

PEMRX is the 2.4 GHz receive front end of a Bluetooth-class radio on IHP SG13G2. It is built from the kit's
1.2 V MOS, MIM capacitors and poly resistors. A series-shunt transmit/receive switch connects the antenna
either to the transmitter or to an inductively degenerated cascode LNA. The LNA's gain is set at production
test by a 5-bit code on pins, which steers binary-weighted cascode units between the load and the supply. The
series width of the switch comes from a gate-width optimisation on a lossy substrate.

Every figure in this datasheet names the run that made it and says whether it comes from the extracted layout,
the schematic or the model. "Extracted" means the core drawn by ``layout/pemrx_core.py`` and extracted by Magic
through signoff, with the schematic pemrx_board (coils, output match, pad network, R_body) around it.

Design
------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Design
   * - switch (trsw)
     - Series devices of 240 um in 20 fingers and shunt devices of 60 um in 6 fingers, at l = 0.13 um. The RF
       path is coupled through 75 um rfcmim capacitors, eight in all, so that gates and channels are biased
       apart, as the specification puts them: gates float through 20 kohm from the driver rails, and each
       series channel is fed through 200 kohm from the other arm's rail, so that the off series channel sits at
       the supply with its gate at ground and the on series gate at the supply with its channel at 0 V. The
       shunt channels are fed through two 400 kohm halves and sit at half supply when off. Each device lies in
       its own contact ring (inner sides summed over the four rings, 69.92 by 38.14 um).
   * - drivers (trsw_drive)
     - Inverters from txen to the tx_on and rx_on gate rails.
   * - LNA (lna)
     - Input device of 80 single fingers of 5 um at l = 0.13 um, inductively degenerated (Ls 0.4 nH, Lg 9 nH),
       cascode array of 19 base units and five steering pairs of 1 to 16 units, load Ld 3.1 nH.
   * - trim (trim_dac)
     - Two inverters a bit from each trim pin to the steering gates, with 0.45 pF of bypass a unit.
   * - bias
     - Constant-gm loop from the input device's own finger (k = 16), pmos mirror, replica of one finger,
       6.4 mA in the LNA at tt.

Block diagram
-------------

::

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

Lg, Ls, Ld, the output MIM, the output pad's DC return and snubber, and R_body lie outside the core, in the
subcircuit pemrx_board of ``cells/pemrx.spice``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - ant
     - inout
     - antenna, 50 ohm, DC blocked
   * - tx
     - input
     - transmitter output, 50 ohm, DC blocked
   * - out
     - output
     - LNA output into 50 ohm, DC blocked
   * - pa
     - output
     - transmit driver's output after its match, 50 ohm, joined to tx in transmit
   * - txen
     - input
     - 1 selects transmit, 0 selects receive
   * - trim4 to trim0
     - input
     - gain code, binary, trim4 is the MSB, mid code 15, set at test
   * - txp2 to txp0
     - input
     - transmit power code, binary, txp2 is the MSB, mid code 4, set at test
   * - lo
     - input
     - the synthesizer's square wave at the channel frequency, CMOS levels; the driver passes it in transmit
       only; it meets the four segments' NAND inputs directly, on 44 fF of extracted wire
   * - vdd
     - supply
     - 1.08 to 1.32 V, ideal at the core
   * - vss
     - ground
     - ideal at the core

The ports of pemrx are in the order ant, tx, out, pa, txen, trim4 to trim0, txp2 to txp0, lo, vdd and vss. The
core (``cells/pemrx_core.spice``) has the ports ant, tx, rxsw, lna_g, lna_s, lna_d, txen, trim4 to trim0, lo,
txp2 to txp0, drv, vdd, vss and sub, in that order, and the layout keeps that order.

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - vdd and vss at the core
     -
     - ideal, no series inductance
     -
     -
   * - temperature
     - -20
     - 27
     - 85
     - C
   * - channels
     - 2.402
     - 2.441
     - 2.480
     - GHz
   * - source and load impedance at ant, tx and out
     -
     - 50
     -
     - ohm
   * - trim code
     - 0
     - 15
     - 31
     -
   * - txen and trim pins, high level (driven through 1 kohm in every bench)
     -
     - vdd
     -
     - V

The corners judged are tt (1.2 V, 27 C), ss_hot (ss, wcs passives, 1.08 V, 85 C), ss_cold (ss, wcs, 1.08 V,
-20 C), ff_cold (ff, bcs, 1.32 V, -20 C) and ff_hot (ff, bcs, 1.08 V, 85 C). The crossings ss_bcs and ff_wcs
are run by ``make crossings`` (``doc/crossings.rst``). The gain code and the power code are picked at the test
condition of each corner's process and passives (27 C, 1.2 V) and held at the corner's own supply and
temperature. Every bench takes them from ``trim/codes.csv`` (``make codes``), and the rows gain_code_table and
power_code_table hold that table to the picks of the trim and tx benches at every corner.

Every figure in this datasheet comes from benches that drive vdd and vss at the core with no series
inductance; the start-up deck alone puts 0.1 ohm in series with vdd. The core has no decoupling between vdd
and vss. Ls returns to vss and Ld to vdd, so inductance in series with either rail adds to them, and with
bond-wire inductance in the rails the gain row fails and the LNA can oscillate.

Electrical characteristics
--------------------------

The table is made by ``make tables`` from the values that ``signoff run`` left in the run named on its first
line. Least and greatest run over every corner, channel and mismatch sample of the row; tt is the worst of the
typical corner's entries by the row's limit, and the worst corner is the worst over all corners. Rows whose
source is the schematic simulate one resistor (rppd_noise). The width rows sweep the switch drawn and
extracted alone at each width. model_gain compares the model with the extracted core. Rows whose name ends in _margin are the
project's own, set inside the specification's limits.

.. results table start

Generated by ``make tables RUN=ci-5ad63ff`` (doc/tables.tcl) from the signoff values of run ci-5ad63ff, kept in doc/records/runs/ci-5ad63ff.

.. csv-table::
   :header: "Row", "Limit", "Least", "tt", "Greatest", "Worst corner", "Source", "Result"

   "gain", "11 to 13 dB", "11.583 dB", "12.041 dB", "12.339 dB", "11.583 dB (ss_hot)", "extracted layout", "met"
   "noise_figure", "at most 6 dB", "2.373 dB", "2.761 dB", "3.234 dB", "3.234 dB (ff_hot)", "extracted layout", "met"
   "return_loss", "at most -7 dB", "-17.294 dB", "-15.216 dB", "-14.438 dB", "-14.438 dB (ff_hot)", "extracted layout", "met"
   "insertion_loss", "at most 1.8 dB", "0.9559 dB", "0.9686 dB", "1.0751 dB", "1.0751 dB (ff_hot)", "extracted layout", "met"
   "isolation", "at least 20 dB", "38.358 dB", "40.453 dB", "42.815 dB", "38.358 dB (ff_hot)", "extracted layout", "met"
   "compression", "at least 5 dBm", "19.138 dBm", "20.627 dBm", "21.025 dBm", "19.138 dBm (ff_hot)", "extracted layout", "met"
   "power", "at most 10 mW", "8.833 mW", "8.833 mW", "8.833 mW", "tt only", "extracted layout", "met"
   "iip3", "at least -10 dBm", "-0.57 dBm", "-0.57 dBm", "-0.57 dBm", "tt only", "extracted layout", "stretch, met"
   "trim_range_up", "at least 3 dB", "3.4542 dB", "3.4914 dB", "3.5307 dB", "3.4542 dB (ss_hot)", "extracted layout", "met"
   "trim_range_down", "at least 3 dB", "4.9622 dB", "4.9833 dB", "4.9911 dB", "4.9622 dB (ff_hot)", "extracted layout", "met"
   "trim_step", "at most 0.5 dB", "0.4312 dB", "0.4341 dB", "0.4355 dB", "0.4355 dB (ss_cold)", "extracted layout", "met"
   "trim_step_mismatch", "at most 0.5 dB", "0.4306 dB", "0.4417 dB (tt sample 3)", "0.4417 dB", "tt only", "extracted layout", "met"
   "gain_untrimmed", "none", "11.345 dB", "12.284 dB", "12.816 dB", "11.345 to 12.816 dB", "extracted layout", "reported"
   "gain_untrimmed_mismatch", "none", "0.22098 dB", "0.22098 dB", "0.22098 dB", "tt only", "extracted layout", "reported"
   "switch_width", "at most 0.1 dB", "0.0017 dB", "0.0017 dB", "0.0017 dB", "tt only", "extracted layout", "met"
   "function_tt", "9 to 15 dB", "11.8 dB", "11.8 dB", "11.8 dB", "tt only", "extracted layout", "met"
   "function", "9 to 15 dB", "11.312 dB", "11.8 dB", "12.131 dB", "11.312 dB (ss_hot)", "extracted layout", "met"
   "stability", "at least 1", "1.0454", "1.0503", "1.056", "1.0454 (ss_hot)", "extracted layout", "met"
   "startup", "0.95 to 1.05", "0.99999", "0.99999", "1", "1 (ss_hot)", "extracted layout", "met"
   "model_gain", "at most 0.5 dB", "0.0572 dB", "0.059 dB", "0.0699 dB", "0.0699 dB (ff_hot)", "model against extracted layout", "met"
   "compression_hot_low", "at least 5 dBm", "19.484 dBm", "19.484 dBm (tt temp=85 vdd=1.08)", "19.484 dBm", "tt only", "extracted layout", "met"
   "switch_device_voltage", "at most 1.6 V", "1.4462 V", "1.5692 V", "1.6906 V", "1.6906 V (ff_cold)", "extracted layout", "missed, pending"
   "rated_power_device_voltage", "at most 1.6 V", "1.3384 V", "1.4605 V", "1.5814 V", "1.5814 V (ff_cold)", "extracted layout", "met"
   "insertion_loss_floorplan", "at most 1.10 dB", "0.9559 dB", "0.9686 dB", "1.0751 dB", "1.0751 dB (ff_hot)", "extracted layout", "met"
   "isolation_floorplan", "at least 29 dB", "38.358 dB", "40.453 dB", "42.815 dB", "38.358 dB (ff_hot)", "extracted layout", "met"
   "switch_width_bracket", "at least 1.5", "1.686", "1.686", "1.686", "tt only", "extracted layout", "met"
   "switch_width_step", "at most 1.1", "1.0501", "1.0501", "1.0501", "tt only", "extracted layout", "met"
   "switch_width_model", "at most 0.1 dB", "0.0018 dB", "0.0018 dB", "0.0018 dB", "tt only", "extracted layout", "met"
   "rppd_noise", "0.9 to 1.1", "1", "1", "1", "tt only", "schematic", "met"
   "function_margin", "9.75 to 14.25 dB", "11.312 dB", "11.8 dB", "12.131 dB", "11.312 dB (ss_hot)", "extracted layout", "met"
   "power_margin", "at most 9.0 mW", "8.833 mW", "8.833 mW", "8.833 mW", "tt only", "extracted layout", "met"
   "stability_margin", "at least 1.01", "1.0454", "1.0503", "1.056", "1.0454 (ss_hot)", "extracted layout", "met"
   "gain_supply_temperature", "11 to 13 dB", "11.583 dB", "11.586 dB (tt temp=85 vdd=1.08)", "12.339 dB", "11.583 dB (ss_hot temp=85 vdd=1.08)", "extracted layout", "met"
   "gain_supply_temperature_margin", "11.5 to 12.5 dB", "11.583 dB", "11.586 dB (tt temp=85 vdd=1.08)", "12.339 dB", "11.583 dB (ss_hot temp=85 vdd=1.08)", "extracted layout", "met"
   "gain_code_table", "0 to 0", "0", "0", "0", "0 (tt)", "extracted layout", "met"
   "power_code_table", "0 to 0", "0", "0", "0", "0 (tt)", "extracted layout", "met"
   "trim_range_up_margin", "at least 3.3 dB", "3.4542 dB", "3.4914 dB", "3.5307 dB", "3.4542 dB (ss_hot)", "extracted layout", "met"
   "tx_output_power", "at least 0 dBm", "-1.497 dBm", "0.2118 dBm", "1.6445 dBm", "-1.497 dBm (ss_hot)", "extracted layout", "missed, pending"
   "tx_port_power", "at most 2 dBm", "-0.8788 dBm", "0.8304 dBm", "2.1458 dBm", "2.1458 dBm (ff_cold)", "extracted layout", "missed, pending"
   "tx_device_voltage", "at most 1.6 V", "1.2848 V", "1.4504 V", "1.6129 V", "1.6129 V (ff_cold)", "extracted layout", "missed, pending"
   "tx_supply_power", "at most 5 mW", "4.4951 mW", "4.5328 mW", "4.5328 mW", "tt only", "extracted layout", "met"
   "tx_supply_power_aim", "at most 4 mW", "4.4951 mW", "4.5328 mW", "4.5328 mW", "tt only", "extracted layout", "stretch, missed"
   "tx_harmonic_2", "at most -30 dBm", "-57.73 dBm", "-51.886 dBm", "-40.974 dBm", "-40.974 dBm (ff_hot)", "extracted layout", "met"
   "tx_harmonic_3", "at most -30 dBm", "-73.371 dBm", "-52.574 dBm", "-39.874 dBm", "-39.874 dBm (ff_cold)", "extracted layout", "met"
   "tx_harmonic_2_aim", "at most -41 dBm", "-57.73 dBm", "-51.886 dBm", "-40.974 dBm", "-40.974 dBm (ff_hot)", "extracted layout", "stretch, missed"
   "tx_harmonic_3_aim", "at most -41 dBm", "-73.371 dBm", "-52.574 dBm", "-39.874 dBm", "-39.874 dBm (ff_cold)", "extracted layout", "stretch, missed"
   "tx_code_step", "at most 0.6 dB", "0.588 dB", "0.588 dB", "0.588 dB", "tt only", "extracted layout", "met"
   "tx_code_span", "at least 3.5 dB", "3.5345 dB", "3.5345 dB", "3.5345 dB", "tt only", "extracted layout", "met"
   "tx_quiet", "at most -60 dBm", "-85.52 dBm", "-82.79 dBm", "-81.36 dBm", "-81.36 dBm (ff_cold)", "extracted layout", "met"
   "rx_spurious", "at most -47 dBm", "-66 dBm", "-65.19 dBm", "-64.42 dBm", "-64.42 dBm (ff_cold)", "extracted layout", "met"
   "lna_power_tx", "at most 50 uW", "6.562 uW", "6.562 uW", "6.562 uW", "tt only", "extracted layout", "met"
   "core_insertion_loss", "at most 1.8 dB", "0.9654 dB", "0.9654 dB", "1.0141 dB", "1.0141 dB (ss_hot)", "extracted layout", "met"

.. results table end

Other figures from the extracted core, read from the logs of the same run:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - Range over corners
     - Unit
   * - LNA gate within 5 mV of its value 13 us after the txen falling edge, with txen held high for 6 us
       after a 1 us supply ramp from 0 V (frontend bench)
     - 4.774
     - 3.894 to 4.945
     - us
   * - transmit loss in the whole-front-end transient at 0 dBm
     - 0.988
     - 0.984 to 1.085
     - dB
   * - substrate follow at 5 dBm (p1db bench)
     - 0.319
     - 0.312 to 0.328
     -
   * - largest switch device voltage at the rated 2 dBm (p1db bench)
     - 1.461
     - 1.338 to 1.581
     - V
   * - gain code picked at the test condition by the trim procedure
     - 14
     - 13 to 16
     -
   * - output-conductance term k of the trim curve (dac bench)
     - 0.0010
     - 0.0005 to 0.0015
     -
   * - frequency of least mu (stability bench, at the codes set at test)
     - 0.1
     - 0.1
     - GHz

The settling figures hold only for the frontend bench's sequence in the first row. After a longer transmit,
once the switch bias has settled, the gate takes longer to come within 5 mV of its receive operating point,
and these figures do not hold there: the series channels are fed through 200 kohm onto their MIMs, and 6 us of
transmit leaves them short of their transmit level.

Receive over the band
~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/rx_band.png

Gain and noise figure of the extracted core at the code that the trim procedure picks at each corner, from
``make band`` (``doc/records/band.csv``, run of 2026-12-24 on the design of 3f360d1). From 2.41 to 2.48 GHz the
gain lies between 11.94 and 12.15 dB at every corner, and the return loss stays at or below -7 dB from 2.02 GHz
to the end of the sweep at 2.9 GHz at every corner.

Transmit over the band
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/tx_band.png

Insertion loss and isolation of the extracted core in transmit at mid code, same run, with the LNA powered
down as txen does. From 2.40 to 2.48 GHz the loss lies between 0.95 and 1.05 dB and the isolation between
40.7 and 43.9 dB at every corner.

Compression and device voltages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/compression.png

.. image:: plots/device_voltage.png

Insertion gain from tx to ant and the largest of VGS, VGD, VGB, VDS, VDB and VSB over the four switch devices,
against the power available at tx, from ``make p1db-full`` (``doc/records/p1db_full.csv``, run of 2026-12-23
at five corners, extracted core, one short transient a power). The switch compresses by 1 dB at 19.76 dBm
(ss_bcs) to 21.16 dBm (ff_cold). The CI row compression takes five powers (0, 5, 15, 20 and 25 dBm) and
interpolates between them. The substrate follows 0.333 (ff_cold) to 0.347 (ss_hot) of the swing at the on
series device's antenna-side node at 5 dBm, which the p1db bench prints at every power as
substrate_follow. Above about 10 dBm the device voltages reach 2 to 5 V, far outside the kit's rated range,
so the curves there show only the trend.

Receive IIP3 at tt, from two tones of -30 dBm at 2.440 and 2.450 GHz at mid code, was 4.09 dBm
(``make iip3-record``, ``doc/records/iip3.txt``, run of 2026-12-23, extracted core, design before vcas). On the
design with vcas the iip3 row of run ci-5ad63ff gives -0.57 dBm at the codes set at test, still above the
stretch limit of -10 dBm: the input device's drain now sits near 0.3 V, where it sat near 0.6 V at 1.2 V
before, and the record has not been run again.

Transmit power code
-------------------

The driver's output stage has a base segment and three code segments, enabled by txp0, txp1 and txp2 (binary,
txp2 the MSB). The code is set at production test by ``trim/txpower.tcl`` from one measurement of the antenna
power at mid code 4 at 2.441 GHz at the test condition (27 C and 1.2 V), using the typical curve
``trim/txpower_curve_tt.csv``, and held over supply and temperature. It picks the code whose
predicted power lies nearest 0.45 dBm, and rejects a part whose prediction lies outside 0 to 0.9 dBm.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Status
     - Meaning
   * - 0
     - code picked, printed as ``code = N`` with the predicted antenna power
   * - 1
     - no pick: the measurement is not a finite number, or the curve is missing or garbled
   * - 2
     - usage
   * - 3
     - part rejected, with a plain reason

The typical curve (extracted core, ``make txpower-curve``, 2026-12-23, the design of commit 8794452) runs from
-0.90 dBm at code 0 to 2.63 dBm at code 7 at the antenna, in steps of 0.59 dB at most. The transmit figures
at every corner, at the picked code, are in the README's transmit section.

Largest voltage across any terminal pair of a driver or switch device at every code, in V, at 2.441 GHz with pa
joined to tx (``make txpower-cases``, txcode bench on the extracted core, 2026-12-23, design of 8794452, kept in
``doc/records/tx_codes.csv``). The row tx_device_voltage holds 1.6 V at the code that the power trim picks, code 0
at ff_cold; there a code two or more above the pick puts more than the rated 2 dBm into tx and more than 1.6 V
across a device, so the code is set by the power trim alone.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ss_bcs
     - ff_hot
     - ff_wcs
   * - 0
     - 1.415
     - 1.246
     - 1.253
     - 1.572
     - 1.251
     - 1.267
     - 1.270
   * - 1
     - 1.430
     - 1.258
     - 1.266
     - 1.589
     - 1.264
     - 1.280
     - 1.283
   * - 2
     - 1.446
     - 1.271
     - 1.280
     - 1.609
     - 1.278
     - 1.294
     - 1.297
   * - 3
     - 1.460
     - 1.284
     - 1.292
     - 1.626
     - 1.291
     - 1.307
     - 1.310
   * - 4
     - 1.479
     - 1.297
     - 1.306
     - 1.649
     - 1.305
     - 1.324
     - 1.327
   * - 5
     - 1.494
     - 1.309
     - 1.319
     - 1.666
     - 1.317
     - 1.337
     - 1.340
   * - 6
     - 1.509
     - 1.321
     - 1.331
     - 1.685
     - 1.331
     - 1.351
     - 1.354
   * - 7
     - 1.524
     - 1.332
     - 1.343
     - 1.702
     - 1.343
     - 1.364
     - 1.367

Trim procedure
--------------

The gain code is set once, at production test, at the test condition: the part at 27 C and 1.2 V. The part
then runs over 1.08 to 1.32 V and -20 to 85 C at that code. The trim procedure (``trim/trim.tcl``) takes one
gain measurement at mid code 15 at 2.441 GHz at the test condition and picks the code whose gain on the typical
curve, shifted by the measured offset, lies nearest 12 dB:

::

    tclsh trim/trim.tcl GAIN_AT_MID_DB

The typical curve ``trim/gain_curve_tt.csv`` comes from the dac bench at tt on the extracted core
(``make trim-curve``, regenerated on the core with the driver, design of 8794452). Where 12 dB lies beyond
the curve, the procedure clamps to code 0 or 31 and says so. In run ci-5ad63ff it picked code 14 for the typical
part, 16 for the slow part (ss, wcs passives) and 13 for the fast part (ff, bcs passives), each from its gain at
mid code at 27 C and 1.2 V (12.284, 11.745 and 12.634 dB).

Gain at the code set at test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gain from ant to out in dB at the code picked at the test condition, least and greatest over 2.402, 2.441 and
2.480 GHz, from the trim bench over the grid of -20 and 85 C by 1.08 and 1.32 V (rows gain_supply_temperature
and gain_supply_temperature_margin, run ci-5ad63ff, extracted core). The base cascode gates and the trim buffers'
high level sit on vcas, which the bias block holds apart from vdd, so the gain moves at most 0.68 dB over the
grid at any process.

.. list-table::
   :header-rows: 1
   :widths: 22 8 17 17 17 17

   * - Process
     - Code
     - -20 C, 1.08 V
     - -20 C, 1.32 V
     - 85 C, 1.08 V
     - 85 C, 1.32 V
   * - tt
     - 14
     - 11.88 to 11.93
     - 12.17 to 12.23
     - 11.59 to 11.65
     - 11.94 to 12.01
   * - ss, wcs passives
     - 16
     - 11.86 to 11.87
     - 12.18 to 12.20
     - 11.58 to 11.60
     - 11.94 to 11.96
   * - ff, bcs passives
     - 13
     - 11.94 to 12.06
     - 12.20 to 12.34
     - 11.65 to 11.78
     - 11.99 to 12.14

The test floor reads the exit status:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Status
     - Meaning
   * - 0
     - trimmed: the code and the predicted gain are printed, and the predicted gain lies within 12 +/- 1 dB
   * - 1
     - no trim: the measurement is no finite number (garbled, nan, or an overflow such as 1e400 or -inf), or the
       curve is missing or garbled; the reason goes to standard error and no code is printed
   * - 2
     - usage error
   * - 3
     - part rejected: the code and the predicted gain are printed, and standard error says that the predicted
       gain after trim lies outside 12 +/- 1 dB (for example a part 18 dB above typical, which code 0 cannot
       bring in)

.. image:: plots/trim_curve.png

Gain against code at 2.441 GHz at every corner, the extracted core as points and the model as lines, from
``make model-record`` (``doc/records/model.csv``).

Trim yield
~~~~~~~~~~

.. include:: records/trim_yield.rst

Model
-----

``model/pemrx.sv`` is a real-number SystemVerilog model of the front end. Its inputs are txen and the trim
code; its real outputs are the receive gain and noise figure and, in transmit, the insertion loss and
isolation.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Type
     - Description
   * - txen
     - logic
     - 1 transmit, 0 receive
   * - trim[4:0]
     - logic
     - gain code
   * - gain_db
     - real
     - ANT to out gain in receive, nan in transmit
   * - nf_db
     - real
     - noise figure in receive, nan in transmit
   * - il_db
     - real
     - TX to ANT insertion loss in transmit, nan in receive
   * - iso_db
     - real
     - TX to RX isolation in transmit, nan in receive

An unknown bit on txen or the code makes every output nan and prints an error. A parameter left unset stops
the simulation. The equations, with c the code and B the base units:

::

    gain_db = lna_gain_db - switch_loss_db + 20 log10((B + c) / ((B + c) + (31 - c)(1 + k (B + c))))
    nf_db   = 10 log10(noise_factor_full + partition (31 - c) / (B + c))

B is the drawn count of base units (19, from ``cells/lna.spice``, which LVS holds the layout to). The model
bench (``benches/model.tcl``, CI) simulates the extracted core at all 32 codes, at the power code set at test,
and fits the other parameters at each corner and channel: the receive switch loss from the core with rxsw
into 50 ohm, lna_gain_db and k from the whole front end at codes 0, 15 and 31, the noise terms from codes 0
and 15, and the transmit figures from the switch in transmit. It then runs the model in Icarus at all 32
codes and prints gain_error_db, the largest difference over the codes and the three channels. The self-checking testbench
``model/pemrx_tb.sv`` runs in CI through ``make check`` (``tests/unit/model.test``).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - switch loss (dB)
     - lna gain (dB)
     - k
     - F at code 31
     - partition
     - gain error (dB)
   * - tt
     - 0.956
     - 16.85
     - 0.001
     - 1.727
     - 0.263
     - 0.0945
   * - ss_hot
     - 1.005
     - 15.21
     - 0
     - 1.948
     - 0.375
     - 0.0882
   * - ss_cold
     - 0.950
     - 15.42
     - 0.0005
     - 1.646
     - 0.269
     - 0.0859
   * - ff_cold
     - 0.964
     - 18.00
     - 0.0015
     - 1.587
     - 0.203
     - 0.1069
   * - ss_bcs
     - 1.040
     - 16.36
     - 0.001
     - 1.643
     - 0.243
     - 0.0915

Parameters at 2.441 GHz and the gain error over all three channels, from ``make model-record`` on
2026-12-23 (``doc/records/model_params.csv``, model against the extracted core). The noise figure of the model
lies within 0.031 dB of the transistors at every corner in the same run.

Width optimisation
------------------

.. image:: plots/width.png

The width study runs on the switch as drawn. ``layout/pemrx_core.py`` draws the switch alone at a given series
width, in 20 fingers with its rings at that width, and the width bench extracts it at each width through
``signoff extract`` (``studies/trsw_width.toml``). The equivalent circuit is a SPICE netlist of R and C: each
series device's admittances fitted over seven extracted widths at its operating point, the drawn node
capacitances and the ring's conductance fitted linearly over width, and the shunts, MIMs and resistors as
extracted. ngspice solves it over the series width, and the least loss with the isolation at 20 dB or more is
the optimum. The swept switch is the extracted switch at 25 widths in 5% steps around the drawn width and the
optimum. At tt the equivalent circuit's least loss lies at 261.8 um and the swept least loss at 264.0 um; the
drawn 240 um lies 0.0017 dB above the swept least loss, and the equivalent circuit lies 0.0018 dB from the
swept switch at 240 um (0.9251 dB) (``make width-record``, ``doc/records/width.csv``, run of
2026-12-23, extracted switch at each width). The switch alone loses about 0.04 dB less than in the core, whose
switch bench gives 0.965 dB at tt with the LNA's input as the rx port's load.

Absolute maximum ratings
------------------------

Stress beyond these ratings may damage the part, and operation is specified only within the recommended
operating conditions. The ratings come from the kit's limits for its 1.2 V MOS. The kit's MOS model library for
ngspice (IHP SG13G2 model parameters, low-voltage MOS) sets the safe-operating-area parameters VGS_MAX, VGD_MAX,
VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX of sg13_lv_nmos and sg13_lv_pmos to 1.6 V. The extracted core holds no
other transistor, so the 3.0 V that the same library gives the 3.3 V MOS does not apply, and it holds no HBT
and no diode. The core has no ESD protection. The kit's ESD library holds diode models for pad protection
(diodevdd_2kv, diodevdd_4kv and their vss counterparts), but the core uses none of them, so no pin carries an
ESD rating and the die must be handled as unprotected.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 10 36

   * - Pin
     - Min
     - Max
     - Unit
     - Condition
   * - vdd, to vss
     -
     - 1.6
     - V
     - DC, no signal
   * - txen, trim4 to trim0, txp2 to txp0, lo, to vss
     - vdd - 1.6
     - 1.6
     - V
     - any level or edge at the pin
   * - ant, receive
     -
     - -18
     - dBm
     - available from 50 ohm at 2.441 GHz, at the codes set at test, every corner
   * - tx, transmit
     -
     - 2
     - dBm
     - available from 50 ohm, every corner
   * - out
     -
     - not derived
     -
     - an output, not to be driven
   * - pa
     -
     - not derived
     -
     - an output, joined to tx in transmit

Supply
~~~~~~

At DC every node of the core lies between vss and vdd, and several devices carry the whole supply on one pair:
the steering cascodes whose gates sit at vdd, gate to body, the cascodes' drains at lna_d, drain to body, and
the off series switch device, whose channel sits at vdd. At 1.6 V these devices reach the limit with no signal.
``signoff sim studies/pemrx_studies.toml rx_ratings --corner tt,ff_cold --at vdd=1.6 --at power_dbm=-60``
(2026-12-24, design of 8c24403, extracted core) gives 1.600 V from gate to body of a steering cascode at both
corners, and 1.598 V on the switch. A supply below vss would forward-bias the pMOS wells to the substrate, for
which the kit states no limit, so no minimum is rated.

Digital pins
~~~~~~~~~~~~

In the extracted core each of txen, trim4 to trim0, txp2 to txp0 and lo reaches only the gates of CMOS stages.
txen drives the first inverter of the switch driver, each trim pin its buffer in the trim DAC, each power-code
pin its enable gate and lo the NAND inputs of the four driver segments. No resistor or clamp lies on chip, so
the 1 kohm and 300 ohm drives of the benches carry no DC current and the pin voltage is the gate voltage. Each
nMOS gate has its body at vss and its source and drain between vss and vdd, and each pMOS gate has its body at
vdd, so a pin holds every pair when it stays at most 1.6 V above vss and at least 1.6 V below vdd. The low limit
is -0.28 V at 1.32 V and 0 V at the supply's rating of 1.6 V. These limits are derived from the extracted
netlist and the kit's limits, and were not simulated. Overshoot of lo's square wave counts against them.

Receive power at ant
~~~~~~~~~~~~~~~~~~~~

``make rx-ratings`` (``studies/rx_ratings.tcl``, ``doc/records/rx_ratings.csv``, 2026-12-24, extracted core of
commit f5718ad) sweeps the power available from a 50 ohm source at ant at 2.441 GHz in receive, at the codes set
at test for each corner's process and passives (gain code 14 at tt, 16 at ss_hot and ss_cold, 13 at ff_cold and
ff_hot), with tx and out into 50 ohm. It starts at -30 dBm in 2 dB steps, goes on
at a corner until a device passes 1.6 V, to a top of 15 dBm, and then fills the 2 dB step that passes in
0.5 dB steps. Each point is one short transient: the tone starts at 0.2 ns, the coils settle for 5 ns, and the
largest of VGS, VGD, VGB, VDS, VDB and VSB is read over the next 8 whole periods, over every device of the
switch (body on sub), the LNA (input fingers, base and steering cascodes) and the bias (the replica on the gate
feed, the loop, the mirror and the start-up). The crossing is interpolated linearly in volts between the two
swept powers around it.

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 32

   * - Corner
     - First power past 1.6 V (dBm)
     - Device and pair
     - Largest switch voltage at the top of the sweep (V)
   * - tt
     - -13.40
     - base cascode, drain to body
     - 1.269 at -10 dBm
   * - ss_hot
     - -8.17
     - base cascode, drain to body
     - 1.321 at 2 dBm
   * - ss_cold
     - -8.52
     - base cascode, drain to body
     - 1.319 at 2 dBm
   * - ff_cold
     - -17.49
     - base cascode, drain to body
     - 1.391 at -10 dBm
   * - ff_hot
     - -11.01
     - base cascode, drain to body
     - 1.151 at -10 dBm

ff_cold comes first, at -17.49 dBm, where the supply of 1.32 V leaves the cascodes' drains at lna_d 0.28 V of
swing before they stand 1.6 V above their body at vss. The device named is the base cascode xb1. Every base and
steering cascode on lna_d shares that drain and body, so all of them pass together. The rating at ant in receive
is the highest whole dBm below every corner's crossing, -18 dBm, where ff_cold reaches 1.583 V. There the LNA
itself delivers about -5.9 dBm into 50 ohm at out (12.15 dB of gain).
The switch stays within 1.391 V at every swept point.

The rating holds at the codes set at test. A higher code raises the gain and lowers the crossing: a one-off run
of the same deck with trim4 high (code 31) at ff_cold (``signoff sim`` at -24 to -18 dBm, 2026-12-24, extracted
core of a6da28e, deck not kept) gave 17.0 dB of gain and the same device and pair past 1.6 V at -21.92 dBm, 3.3 dB
below mid code, on the design before vcas. A part whose mismatch moves its pick well above its process's code
can therefore pass 1.6 V below -18 dBm, and that case was not swept. Two things were not covered either. A tone
held for longer than the 8.5 ns of each run shifts the gate's DC through the 8 kohm gate feed, whose time
constant on the 8.4 pF port MIM of the switch is estimated near 70 ns, and the short runs do not show that. Power
at tx in receive and at ant in transmit was not swept.

Transmit power at tx
~~~~~~~~~~~~~~~~~~~~

The rated transmit power is the highest whole dBm at tx at which it and every lower swept power keep every
switch device within 1.6 V on every terminal pair at every corner. With the specified bias the on tx series
device's gate sits at the supply and follows the swing while the substrate follows about a third of it, so this
device, from gate to body, is the first past 1.6 V at every corner. The row rated_power_device_voltage holds the
four devices to 1.6 V at the rated power at every corner, and a transmit driver must stay under it. From
``make p1db-full`` (run of 2026-12-23, extracted core without the driver, design of 7c4c8b9), interpolated
linearly between its 1 dB steps:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - First power past 1.6 V (dBm)
     - Largest device voltage at 5 dBm (V)
     - Substrate follow at 5 dBm
     - 1 dB compression (dBm)
   * - tt
     - 5.90
     - 1.560
     - 0.339
     - 20.72
   * - ss_hot
     - 8.22
     - 1.437
     - 0.347
     - 19.90
   * - ss_cold
     - 8.16
     - 1.440
     - 0.342
     - 20.27
   * - ff_cold
     - 2.80
     - 1.681
     - 0.333
     - 21.16
   * - ss_bcs
     - 8.22
     - 1.437
     - 0.341
     - 19.76

The row switch_device_voltage, which holds the four devices to 1.6 V at 5 dBm, is missed at ff_cold and stands
in ``signoff/pending`` as out of reach inside the specified bias, after the three attempts kept in
``doc/records/attempts`` (1.6227 V on the first floorplan, 1.654 and 1.6867 V on the rf floorplan without and
with its vss plate, 1.6813 V once its MIMs grew to 75 um, 1.686 V with the driver drawn beside the tx port
(run ci-3f360d1), and 1.6065 V with 300 fF from each antenna-side node
to sub, which misses the floorplan's loss and isolation rows).

out and pa
~~~~~~~~~~

out and pa are outputs, and no bench drives them from outside, so no rating is derived for them. A signal driven
into out would reach lna_d through the output MIM, where the cascodes' drains have 1.6 V less the supply of
headroom to their body, 0.28 V at 1.32 V. pa is joined to tx in transmit, where the row tx_device_voltage judges
every driver and switch device at the code set at test: 1.613 V at ff_cold on the tx series switch device (run
ci-5ad63ff), over 1.6 V and listed in ``signoff/pending`` until the output stage runs on its regulated rail, and in
receive each driver segment holds its plate low. MIMs block DC at ant, tx, out and pa, and the kit's model
library states no voltage rating for them, so no DC rating is given for those pins.

Logic
-----

PEMRX has no synthesised logic. The mode and the trim code come from pins, and the drivers and trim buffers
are transistors in the drawn core. ``signoff run signoff/pemrx.toml`` reports its logic, liberty, arcs and
reference checks as not applicable, with the reason that no Liberty is given and the spec rows judge the
transistors and the real-number model. No self-checking logic bench, reset test, OpenROAD flow or logic fault
is built.

Layout
------

.. image:: pemrx_core.png

The core is 533 by 698 um (``make layout``, ``make layout-png``). ``signoff run signoff/pemrx_core.toml``
holds its DRC (zero errors in the kit's deck), LVS (match) and the row core_insertion_loss on the core alone.
The switch is drawn as an RF floorplan at the bottom, with ant, tx and rxsw on the bottom edge. Each series
device lies between its antenna and port MIMs with drain and source brought out on opposite sides, each shunt
lies beside its port-side MIM, and each of the four devices has its own contact ring on sub. The bias and gate
resistors lie beside the rings on vss's substrate, away from the RF nodes, and a metal1 plate on vss over the
substrate beside each port column holds sub against the transmit swing. The LNA, the cascode array (3 by 29,
common-centroid from one unit with dummies), the bias, the drivers and the trim buffers lie under the kit's
DIGITALID marker, so that extraction keeps their bodies on vss apart from sub. The transmit driver lies
in the lower left corner beside the tx port's MIM column, under its own DIGITALID marker, its output devices
four units to a finger over their segments' MIMs.

Magic extracts the metal5 bottom plate of every rfcmim with its capacitance to the substrate, which the kit's
rfcmim model already holds, so the extracted switch figures count it twice. signoff's extracted figure stays
the figure of record. ``make mim-removal`` (one-off, tt, extracted core) estimates the double count by taking
50.2 fF off each bottom plate, the kit's metal5 area and fringe capacitance for a 75 um MIM: without it the
switch loses 0.124 dB less and isolates 2.10 dB more.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Run
     - Source
     - Figures
   * - ``.ci/run`` on a clean clone of 5ad63ff with an empty HOME on all eight cores, 2026-12-25 (signoff
       1.6c, SIGNOFF PASS on pemrx_core, SIGNOFF OPEN on pemrx with switch_device_voltage out of reach and
       the transmit rows and one fault listed), values in ``doc/records/runs/ci-5ad63ff``
     - extracted layout; model; the extracted switch alone at each width for the width rows
     - electrical characteristics, model_gain, DRC and LVS, and the other figures read from its logs
   * - ``make band``, 2026-12-24 (``doc/records/band.csv``)
     - extracted layout
     - receive and transmit over the band
   * - ``make p1db-full`` at five corners, 2026-12-23 (``doc/records/p1db_full.csv``)
     - extracted layout
     - compression curves, device voltages, substrate follow, rated transmit power
   * - ``make rx-ratings`` at five corners, 2026-12-24 (``doc/records/rx_ratings.csv``), and the no-signal
       check at 1.6 V, ``signoff sim studies/pemrx_studies.toml rx_ratings`` at tt and ff_cold, 2026-12-24
     - extracted layout
     - the receive power rating at ant and the supply rating
   * - ``make iip3-record``, 2026-12-23 (``doc/records/iip3.txt``)
     - extracted layout
     - receive IIP3
   * - ``make model-record``, 2026-12-23 (``doc/records/model.csv``, ``model_params.csv``)
     - model against extracted layout
     - trim curves, model parameters and agreement
   * - ``make trim-yield``, 2026-12-23 (``doc/records/trim_yield.rst``)
     - model, parameters from the extracted layout
     - trim yield
   * - ``make width-record``, 2026-12-23 (``doc/records/width.csv``)
     - the switch drawn and extracted alone at each width, drawn width from the extracted layout
     - width optimisation
   * - ``make mim-removal``, 2026-12-23
     - extracted layout, with and without Magic's plate capacitance under each rfcmim
     - the double count of the MIMs' bottom plates
   * - ``make crossings``, 2026-12-24 (``doc/crossings.rst``)
     - extracted layout
     - the crossings ss_cold, ff_hot, ss_bcs and ff_wcs

The gain trim's typical curve and corner cases (``make trim-curve``, ``make trim-cases``), the receive ratings
and the crossings were made on the circuits of the CI run, with vcas, on a layout whose fingered row devices
had their Metal2 source and drain plates 0.21 um apart, where the CI run's lie 0.24 um apart. On that layout
run ci-e5706b1 gave every row within 0.2 dB, 0.1 mV and 2 uW of run ci-5ad63ff. The power trim's typical curve and corner
cases (``make txpower-curve``, ``make txpower-cases``) were made on the design before vcas, whose driver is the
same, and the band record on the design of 3f360d1, before vcas and before the pick moved to the test
condition. p1db-full, iip3, model,
trim yield, width and mim-removal were made on the design of commit 7c4c8b9 (75 um MIMs), the receive front end
before the transmit driver, its power-down and the power code. The CI run's worst-corner figures differ from those
of run ci-7ec8770 on that design by 0.35 dB in gain, 0.09 dB in return loss, 0.08 dB in noise figure and
0.43 dB in compression, and its least isolation is 8.9 dB higher, since the LNA is powered down in transmit
(design notes).

Not run for this datasheet: supply outside 1.08 to 1.32 V apart from the no-signal check at 1.6 V, temperature outside -20 to 85 C,
``signoff run --release``, and any measurement of silicon.
