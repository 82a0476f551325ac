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
       path is coupled through 70 um rfcmim capacitors, eight in all, so that gates and channels are biased
       apart: gates float through 20 kohm from the driver rails and sit at 0.95 vdd when on, and every channel
       is biased through two 400 kohm halves from a driver rail and vss, so that an off channel sits at half
       supply and an on channel at 0 V. The switch lies in its own contact ring (inner sides 50 by 15 um).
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
                |                                     |  \                         |
                |  trim4..trim0 -> trim_dac ----------+   Ls -- vss                |
                +------------------------------------------------------------------+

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
   * - txen
     - input
     - 1 selects transmit, 0 selects receive
   * - trim4 to trim0
     - input
     - gain code, binary, trim4 is the MSB, mid code 15
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     -

The core (``cells/pemrx_core.spice``) has the ports ant, tx, rxsw, lna_g, lna_s, lna_d, txen, trim4 to trim0,
vdd, vss and sub, in that order, and the layout keeps that order.

Operating conditions
--------------------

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
-20 C), ff_cold (ff, bcs, 1.32 V, -20 C) and ss_bcs (ss transistors with bcs passives, 1.08 V, -20 C). The
crossings ff_hot and ff_wcs are run by ``make crossings`` (``doc/crossings.rst``).

Electrical characteristics
--------------------------

The table is made by ``make tables`` from the values that ``signoff run`` left in the run named on its first
line. Least and greatest run over every corner, channel and mismatch sample of the row; tt is the worst of the
typical corner's entries by the row's limit, and the worst corner is the worst over all corners. Rows whose
source is the schematic sweep the schematic switch cell (the width rows) or simulate one resistor
(rppd_noise). model_gain compares the model with the extracted core. Rows whose name ends in _margin are the
project's own, set inside the specification's limits.

.. results table start

Generated by ``make tables RUN=ci-8061b04`` (doc/tables.tcl) from the signoff values of run ci-8061b04, kept in doc/records/runs/ci-8061b04.

.. csv-table::
   :header: "Row", "Limit", "Least", "tt", "Greatest", "Worst corner", "Source", "Result"

   "gain", "11 to 13 dB", "11.861 dB", "11.951 dB", "12.098 dB", "11.861 dB (ss_bcs)", "extracted layout", "met"
   "noise_figure", "at most 6 dB", "2.557 dB", "2.939 dB", "3.377 dB", "3.377 dB (ss_hot)", "extracted layout", "met"
   "return_loss", "at most -7 dB", "-15.154 dB", "-13.326 dB", "-12.363 dB", "-12.363 dB (ff_cold)", "extracted layout", "met"
   "insertion_loss", "at most 1.8 dB", "1.2313 dB", "1.252 dB", "1.3621 dB", "1.3621 dB (ss_bcs)", "extracted layout", "met"
   "isolation", "at least 20 dB", "25.52 dB", "26.545 dB", "26.617 dB", "25.52 dB (ss_bcs)", "extracted layout", "met"
   "compression", "at least 5 dBm", "17.235 dBm", "18.578 dBm", "20.092 dBm", "17.235 dBm (ss_hot)", "extracted layout", "met"
   "power", "at most 10 mW", "7.744 mW", "7.744 mW", "7.744 mW", "tt only", "extracted layout", "met"
   "iip3", "at least -10 dBm", "3.91 dBm", "3.91 dBm", "3.91 dBm", "tt only", "extracted layout", "stretch, met"
   "trim_range_up", "at least 3 dB", "3.4304 dB", "3.5006 dB", "3.5883 dB", "3.4304 dB (ss_hot)", "extracted layout", "met"
   "trim_range_down", "at least 3 dB", "4.8794 dB", "4.8965 dB", "4.9245 dB", "4.8794 dB (ff_cold)", "extracted layout", "met"
   "trim_step", "at most 0.5 dB", "0.4206 dB", "0.4242 dB", "0.4283 dB", "0.4283 dB (ss_cold)", "extracted layout", "met"
   "trim_step_mismatch", "at most 0.5 dB", "0.4142 dB", "0.4408 dB (tt sample 11)", "0.4408 dB", "tt only", "extracted layout", "met"
   "gain_untrimmed", "none", "10.63 dB", "12.271 dB", "13.329 dB", "10.63 to 13.329 dB", "extracted layout", "reported"
   "gain_untrimmed_mismatch", "none", "0.20449 dB", "0.20449 dB", "0.20449 dB", "tt only", "extracted layout", "reported"
   "switch_width", "at most 0.1 dB", "0.0001 dB", "0.0001 dB", "0.0001 dB", "tt only", "schematic", "met"
   "function_tt", "9 to 15 dB", "12.062 dB", "12.062 dB", "12.062 dB", "tt only", "extracted layout", "met"
   "function", "9 to 15 dB", "10.382 dB", "12.062 dB", "13.179 dB", "10.382 dB (ss_hot)", "extracted layout", "met"
   "stability", "at least 1", "1.0454", "1.0503", "1.056", "1.0454 (ss_hot)", "extracted layout", "met"
   "startup", "0.95 to 1.05", "1", "1", "1", "1 (tt)", "extracted layout", "met"
   "model_gain", "at most 0.5 dB", "0.0859 dB", "0.1061 dB", "0.129 dB", "0.129 dB (ff_cold)", "model against extracted layout", "met"
   "compression_hot_low", "at least 5 dBm", "16.899 dBm", "17.225 dBm (tt temp=85 vdd=1.08)", "17.235 dBm", "16.899 dBm (ss_bcs temp=85 vdd=1.08)", "extracted layout", "met"
   "switch_device_voltage", "at most 1.6 V", "1.3238 V", "1.4438 V", "1.5598 V", "1.5598 V (ff_cold)", "extracted layout", "met"
   "switch_width_bracket", "at least 1.5", "1.909", "1.909", "1.909", "tt only", "schematic", "met"
   "switch_width_step", "at most 1.1", "1.0481", "1.0481", "1.0481", "tt only", "schematic", "met"
   "switch_width_model", "at most 0.1 dB", "0.0064 dB", "0.0064 dB", "0.0064 dB", "tt only", "schematic", "met"
   "rppd_noise", "0.9 to 1.1", "1", "1", "1", "tt only", "schematic", "met"
   "function_margin", "9.75 to 14.25 dB", "10.382 dB", "12.062 dB", "13.179 dB", "10.382 dB (ss_hot)", "extracted layout", "met"
   "power_margin", "at most 9.0 mW", "7.744 mW", "7.744 mW", "7.744 mW", "tt only", "extracted layout", "met"
   "stability_margin", "at least 1.01", "1.0454", "1.0503", "1.056", "1.0454 (ss_hot)", "extracted layout", "met"
   "trim_range_up_margin", "at least 3.3 dB", "3.4304 dB", "3.5006 dB", "3.5883 dB", "3.4304 dB (ss_hot)", "extracted layout", "met"
   "core_insertion_loss", "at most 1.8 dB", "1.2421 dB", "1.2421 dB", "1.2888 dB", "1.2888 dB (ss_hot)", "extracted layout", "met"

.. results table end

Other figures from the extracted core, read from the logs of ``signoff run signoff/pemrx.toml --release`` on
the same commit, whose rows gave the same values:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - Range over corners
     - Unit
   * - LNA gate settled within 5 mV after a txen edge (frontend bench)
     - 2.4
     - 0.8 to 2.4
     - us
   * - transmit loss in the whole-front-end transient at 0 dBm
     - 1.27
     - 1.27 to 1.39
     - dB
   * - trim code picked by the trim procedure
     - 14
     - 10 to 21
     -
   * - output-conductance term k of the trim curve (dac bench)
     - 0.0005
     -
     -
   * - frequency of least mu (stability bench, codes 0, 15 and 31)
     - 0.1
     - 0.1
     - GHz

Receive over the band
~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/rx_band.png

Gain and noise figure of the extracted core at the code that the trim procedure picks at each corner, from
``make band`` (``doc/records/band.csv``, run of 2026-12-23). From 2.41 to 2.48 GHz the gain lies between 11.89
and 12.10 dB at every corner, and the return loss stays at or below -7 dB from 2.08 to 2.88 GHz at every
corner.

Transmit over the band
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/tx_band.png

Insertion loss and isolation of the extracted core in transmit at mid code, same run.

Compression and device voltages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/compression.png

.. image:: plots/device_voltage.png

Insertion gain from tx to ant and the largest of VGS, VGD, VGB, VDS, VDB and VSB over the four switch devices,
against the power available at tx, from ``make p1db-full`` (``doc/records/p1db_full.csv``, run of 2026-12-23,
extracted core, one short transient a power). The switch compresses by 1 dB at 19.29 dBm at tt and 20.08 dBm at
ff_cold. The CI row compression takes five powers (0, 5, 15, 20 and 25 dBm) and interpolates between them,
which gives 18.58 dBm at tt in the run named in the table. Above about 15 dBm the device voltages reach 2 to
5 V, far outside the kit's rated range, so the curves there show only the trend.

Receive IIP3 at tt, from two tones of -30 dBm at 2.440 and 2.450 GHz at mid code, is 3.91 dBm
(``make iip3-record``, ``doc/records/iip3.txt``, run of 2026-12-23, extracted core).

Trim procedure
--------------

The trim procedure (``trim/trim.tcl``) takes one gain measurement at mid code 15 at 2.441 GHz and picks the
code whose gain on the typical curve, shifted by the measured offset, lies nearest 12 dB:

::

    tclsh trim/trim.tcl GAIN_AT_MID_DB

The typical curve ``trim/gain_curve_tt.csv`` comes from the dac bench at tt on the extracted core
(``make trim-curve``). Where 12 dB lies beyond the curve, the procedure clamps to code 0 or 31 and says so. In
the CI run it picked code 14 at tt, 21 at ss_hot, 20 at ss_cold, 10 at ff_cold and 16 at ss_bcs.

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
bench (``benches/model.tcl``, CI) fits the other parameters at each corner and channel from the extracted
core: the receive switch loss from the core with rxsw into 50 ohm, lna_gain_db and k from the whole front end
at codes 0, 15 and 31, the noise terms from codes 0 and 15, and the transmit figures from the switch in
transmit. It then runs the model in Icarus at all 32 codes, simulates the core at all 32 codes, and prints
gain_error_db, the largest difference over the codes and the three channels. The self-checking testbench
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
     - 1.230
     - 17.00
     - 0.0005
     - 1.817
     - 0.275
     - 0.1061
   * - ss_hot
     - 1.275
     - 15.34
     - 0
     - 2.064
     - 0.392
     - 0.0859
   * - ss_cold
     - 1.222
     - 15.56
     - 0
     - 1.726
     - 0.280
     - 0.0921
   * - ff_cold
     - 1.248
     - 18.17
     - 0.0015
     - 1.660
     - 0.211
     - 0.1290
   * - ss_bcs
     - 1.338
     - 16.55
     - 0.0005
     - 1.726
     - 0.254
     - 0.0951

Parameters at 2.441 GHz and the gain error over all three channels, from ``make model-record`` on
2026-12-23 (``doc/records/model_params.csv``, model against the extracted core). The noise figure of the model
lies within 0.03 dB of the transistors at every corner in the same run.

Width optimisation
------------------

.. image:: plots/width.png

The equivalent circuit of the series switch is a SPICE netlist of R and C fitted at each device's operating
point, with the cell's MIMs and R_body, solved by ngspice over the series width. The swept switch is the
schematic switch cell at 31 widths in 5% steps from 0.5 to 2 times the drawn width. At tt the equivalent
circuit's least loss lies at 243.6 um and the swept least loss at 251.4 um; the drawn 240 um lies 0.0001 dB
above the swept least loss, and the equivalent circuit lies 0.0064 dB from the swept switch at 240 um
(``make width-record``, ``doc/records/width.csv``, run of 2026-12-23, schematic switch cell, drawn width read
from the extracted core). The extracted core loses 1.25 dB at tt against 0.85 dB for the schematic cell,
mostly through the substrate capacitance of the MIM plates and fingers.

Absolute maximum ratings
------------------------

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Rating
     - tt
     - ff_cold
     - Unit
   * - supply vdd, operating
     - 1.32
     - 1.32
     - V
   * - transmit power available at tx at which a switch device first exceeds 1.6 V
     - 8.55
     - 6.06
     - dBm
   * - largest switch device voltage at 5 dBm
     - 1.444
     - 1.560
     - V

The kit rates its 1.2 V MOS to 1.6 V on each terminal pair: the safe-operating-area parameters VGS_MAX, VGD_MAX,
VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX of sg13_lv_nmos are 1.6 V in the kit's MOS model library for ngspice (IHP
SG13G2 model parameters, low-voltage MOS). The power ratings come from ``make p1db-full`` (run of 2026-12-23,
extracted core), interpolated linearly between its 1 dB steps; in both corners the first device past 1.6 V is
the on tx series device, from gate to body, as its gate follows the swing. Transmit power above these figures
is outside the kit's rating at that corner. The row switch_device_voltage holds the four devices to 1.6 V at
5 dBm at every corner. Supply above 1.32 V was not simulated.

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

The core is 442 by 852 um (``make layout``, ``make layout-png``). ``signoff run signoff/pemrx_core.toml``
holds its DRC (zero errors in the kit's deck), LVS (match) and the row core_insertion_loss on the core alone.
The switch sits in its contact ring at the bottom with its eight 70 um rfcmim capacitors above it. The LNA,
the cascode array (3 by 29, common-centroid from one unit with dummies), the bias, the drivers and the trim
buffers lie under the kit's DIGITALID marker, so that extraction keeps their bodies on vss apart from sub.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 34 20 46

   * - Run
     - Source
     - Figures
   * - ``.ci/run`` on a clean clone of 8061b04, 2026-12-23 (signoff 1.6c, SIGNOFF PASS on both
       configurations), values in ``doc/records/runs/ci-8061b04``
     - extracted layout; model; schematic switch cell for the width rows
     - electrical characteristics, model_gain, DRC and LVS
   * - ``signoff run signoff/pemrx.toml --release`` on the same clone and commit, 2026-12-23 (SIGNOFF PASS,
       the same values)
     - extracted layout
     - other figures of the run
   * - ``make band``, 2026-12-23 (``doc/records/band.csv``)
     - extracted layout
     - receive and transmit over the band
   * - ``make p1db-full``, 2026-12-23 (``doc/records/p1db_full.csv``)
     - extracted layout
     - compression curve, device voltages, power ratings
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
     - schematic switch cell, drawn width from the extracted layout
     - width optimisation
   * - ``make crossings`` (``doc/crossings.rst``)
     - extracted layout
     - the crossings ff_hot, ff_wcs, ss_cold and ss_bcs

Not run for this datasheet: supply outside 1.08 to 1.32 V, temperature outside -20 to 85 C, the crossings on
the commit named above (``doc/crossings.rst`` names its own run), and any measurement of silicon.
