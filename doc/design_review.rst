Design review
=============

The plan was reviewed before design work by readers who had no part in it, and read a second time for R13 and
R14. R15 to R23 come from a review of the first cut's schematic run at all four corners, and R24 to R30 from a
review of the first drawn core after its release run. Each finding below is fixed in the plan, and in the circuit or bench where that part is built, and is
covered by the test or run named. The runs are ``signoff run signoff/pemrx.toml`` in CI and ``make unit``, and
the figures given for R15 to R22 come from ``.ci/run`` on commit 5cb40a7 (extracted core) unless the row says
otherwise; those of R3, R5 and R23 name their own runs, and those of R24 to R30 come from ``.ci/run`` on 7ec8770
(extracted core) unless the row says otherwise. A
finding whose part is not built, or whose run does not pass yet, is listed in ``signoff/pending``. The figures in the
failing cases of R1 to R14 are the reviewers' hand calculations on the plan, those of R15 to R23 come from
the first cut's schematic run (``signoff run signoff/pemrx.toml`` on commit 3f42935), and those of R24 to R30
from the first drawn core (extracted, release run on 8061b04, and trial decks on its extracted netlist).
R36 to R40 come from a review of the drawn driver with trial decks that picked both codes at the test condition
(extracted core of 8c24403), and U1 to U5 from a hand review of the plan for the regulated driver supply, which
is not built yet. The figures of R36 to R39 come from ``.ci/run`` on ebf08e3 (extracted core) unless the row says
otherwise. R41 and R42 come from a review of the documents and of the codes at which each bench runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - The off series switch with A at vdd and P at 0 V sees the antenna swing on top of vdd, 1.79 V drain to
       source at ff_cold and 5 dBm, past the kit's 1.5 V.
     - A MIM between P and the shunt drain D in every arm, so each transistor swaps gate and channel bias and the
       off series channel sits at vdd on both sides.
     - p1db bench at every corner, printing peak drain-source, gate-drain and drain-body voltage at 5 dBm of all four
       switch transistors
   * - R2
     - high
     - A base cascode of 18.7 units with mid code 16 gives a code-0 step of 0.452 dB, which unit mismatch
       pushes over 0.5 dB in most 20-sample runs.
     - B of 22 whole units, mid code 15, units of L 0.3 um for 4% current spread or less.
     - trim_step_mismatch (20 samples at tt); dac bench prints the step at every code
   * - R3
     - high
     - The steered-off cascodes load the output, so the plain fraction (B + c)/(B + 31) is 1.0 dB off.
     - The model uses the loaded fraction with k fitted at each corner.
     - dac bench prints k (tested in ``tests/unit/dac.test``); model_gain row on the model bench at every corner,
       0.1061 dB at tt and 0.129 dB at ff_cold, the worst corner (``.ci/run`` on 8061b04, model against the
       extracted core); fault crossed_trim_bits moves it to 1.405 dB at tt
   * - R4
     - medium
     - Losses counted as noise at 290 K understate the noise figure at ss_hot by 0.65 dB.
     - Noise budget at the corner temperature.
     - noise_figure row at ss_hot (trim bench, .noise at the corner temperature)
   * - R5
     - medium
     - Steering partition noise makes the noise figure about 0.5 dB worse at code 5 than at mid code.
     - Noise figure judged at the picked code.
     - noise_figure row at the picked code at every corner; the model's noise figure carries the partition term,
       fitted from codes 0 and 15, and the model bench prints nf_error_db over 32 codes and three channels
       (0.0162 dB at tt and 0.0299 dB at ss_hot, ``make model-record`` on 2026-12-23)
   * - R6
     - medium
     - At the txen falling edge the RX series gate turns on while A holds vdd, and the rxsw MIM kicks the LNA
       gate by 0.85 V for about 300 ns.
     - Channel bias time constant of 1 us or more against the LNA gate's 50 ns.
     - frontend bench at every corner opens the receive window only after the LNA gate is within 5 mV of
       settled, and prints settle_us
   * - R7
     - medium
     - A loss printed as negative dB, or a negative supply current, passes a max limit at any value.
     - Losses printed as positive dB and power as positive mW, from Tcl procedures.
     - ``tests/unit/rf.test``: 3 dB pad reads +3 dB, 1.2 V at 5 mA reads 6 mW, negative or missing values fail
   * - R8
     - medium
     - A fast supply ramp and the operating point start the beta multiplier without help, so a missing
       start-up device passes.
     - 100 us ramp and an operating point held at zero reference current; locked startup row.
     - startup row at every corner; planted fault ``tests/faults/no_startup.patch`` must fail it
   * - R9
     - medium
     - LNA bodies on sub couple the output into the input device's body through R_body.
     - LNA, DAC, bias and driver bodies on vss, switch bodies alone on sub.
     - stability row; the schematic keeps the two apart, and the drawn separation is open with the layout
   * - R10
     - low
     - The width test expected 188 um, which is the approximation (9), not the minimum of equation (1).
     - Test equation (1) at 169 um and 1.246 dB and (9) at 191 um with the square restored.
     - ``tests/unit/width.test``
   * - R11
     - low
     - A chosen width off the sweep grid gives a negative gap, and a signed model error can hide the same way.
     - The chosen width is one of the swept widths and the gap is taken against the set's minimum;
       gain_error_db is the largest absolute difference.
     - ``tests/unit/width.test`` (off-grid width, both orders); ``tests/unit/model.test`` (gain_error_db with the
       model above and below the transistors, both orders)
   * - R12
     - medium
     - Compression is worst at low threshold, hot and low supply, a pairing no corner runs.
     - The corner ff_hot (ff, bcs passives, 85 C, 1.08 V) with ss_hot, where the compression row holds the fast
       and slow parts, and a project row on p1db.ip1db_dbm at 85 C and 1.08 V at the typical process.
     - rows compression at ff_hot and ss_hot and compression_hot_low at tt in ``signoff/pemrx.toml``
   * - R13
     - high
     - Only one row is held on the extracted core, so a noise figure of 5.8 dB on the schematic and 6.3 dB after
       extraction passes the models configuration while the main figure is missed.
     - The configuration of kind analog, which comes with the drawn core, holds the gain, noise figure, return
       loss, insertion loss, isolation, compression and power rows on the extracted core with the same limits
       and corners.
     - ``signoff/pemrx.toml`` names the drawn core's layout, so every one of its rows simulates the extracted
       core (``layout/pemrx_core.py``, DRC and LVS in ``signoff/pemrx_core.toml``)
   * - R14
     - medium
     - The width bench could judge a newly computed optimum instead of the width in the switch that ships, and a
       sweep whose minimum lies at one end says nothing about the gap.
     - The bench reads the series width from the trsw netlist that signoff simulates (the extracted one once
       drawn), sweeps around it and takes the gap at that width. It prints edge_margin, the swept widths between
       the least loss and the nearer end.
     - switch_width row on the drawn width; project row switch_width_bracket (edge_margin at least 1);
       ``tests/unit/width.test`` (edge cases at both ends and in both orders)
   * - R15
     - high
     - The whole front end gains 9.30 dB at mid code at ss_hot against the 9 dB floor, and the gain before trim
       spreads from 9.46 dB (ss_hot) to 13.72 dB (ff_cold); the drawn core's wiring lowers ss_hot further.
     - The constant-gm loop is built from the input device's own finger (k of 16, wide pmos loads against the
       loop's supply pull), the replica is one finger at the loop's density, and the gain is centred with the
       output match on the extracted core.
     - project row function_margin (9.75 to 14.25 dB) at every corner on the extracted core: 10.35 dB at ss_hot to
       13.16 dB at ff_cold
   * - R16
     - medium
     - 9.66 mW at tt against 10 mW, with the noise figure 3.4 dB inside its limit.
     - 6.4 mA in the LNA and three reference branches of about 80 uA.
     - project row power_margin (largest over 32 codes, at most 9.0 mW): 7.74 mW at tt on the extracted core
   * - R17
     - medium
     - mu is 1.0003 at 0.1 GHz at every corner, because the output MIM leaves the output port lossless below the
       band; after extraction mu fell to 0.9916 at 10 GHz.
     - A 2 kohm rppd DC return at the output pad, and a 0.1 pF and 100 ohm snubber there.
     - project row stability_margin (at least 1.01) over 0.1 to 10 GHz at the codes set at test, every corner,
       extracted core
   * - R18
     - medium
     - Code 15 to 31 gives 3.24 dB at ss_hot against 3 dB.
     - 19 base units in place of 22 (plain fraction 3.35 dB, code-0 step 0.45 dB).
     - project row trim_range_up_margin (at least 3.3 dB): 3.43 dB at ss_hot on the extracted core;
       trim_step_mismatch (20 samples): 0.435 dB
   * - R19
     - medium
     - The width study's equivalent circuit gives a least loss of 0.50 dB where the swept switch loses 0.74 dB.
     - The equivalent circuit is a SPICE netlist of resistors and capacitors fitted at each device's operating
       point, with the cell's own MIMs and R_body, solved by ngspice at each width; Tcl keeps the fit and the
       search.
     - project row switch_width_model (equivalent circuit against the swept switch at the drawn width, at most
       0.1 dB); ``tests/unit/width.test``
   * - R20
     - low
     - The width sweep steps by a factor of 1.4, so the gap is taken against the best of five points.
     - 31 widths in 5% steps from 0.5 to 2 times the drawn width.
     - project rows switch_width_step (at most 1.1) and switch_width_bracket (least-loss width at least 1.5
       times from either end); ``tests/unit/width.test``
   * - R21
     - low
     - Three copies of the number check, and two ngspice runners of which one looks only for the word error.
     - rf::number in every procedure that reads a figure, and one runner (``lib/spice.tcl``) with the strict log
       check.
     - ``tests/unit/spice.test`` on the logs in ``tests/cases``; ``tests/unit/rf.test``
   * - R22
     - high
     - The input device as one ng = 80 instance in rfmode 0 gives 12.1 dB and 2.19 dB where its 80 fingers give
       10.6 dB and 2.39 dB, and one ng = 80 instance in rfmode 1 gives 4.77 dB of noise figure.
     - The input device and the switch devices are written finger by finger, the input device in rfmode 1, and
       the input match is retuned on the extracted core (Lg 9 nH).
     - ``make rfmode`` (kit's RF test and the four forms, in ``doc/design_notes.rst``); every row of
       ``signoff/pemrx.toml`` on the extracted core
   * - R23
     - medium
     - At 5 dBm and ff_cold the off switch devices reach 1.63 V gate to drain and drain to body against the
       kit's 1.6 V.
     - Every off channel at half supply through two 400 kohm halves, on gates at 0.95 vdd and a 96 fF substrate
       MIM, the fourth attempt; 1.5598 V on the extracted core at ff_cold, set by gate to body of the on tx
       series device. Withdrawn under R24, since it departs from the specified bias.
     - project row switch_device_voltage on the p1db bench at every corner, at most 1.6 V (met, 1.5598 V at
       ff_cold, ``.ci/run`` on 8061b04); ``make p1db-full`` places the first crossing of 1.6 V at 6.06 dBm at
       ff_cold and 8.55 dBm at tt
   * - R24
     - high
     - The off series channels sat at half supply and the on gates at 0.95 vdd, where the specification puts the
       off series channel at the supply and its gate at ground. With the specified bias the substrate follows
       only about 0.37 of the antenna-side swing, and at ff_cold and 5 dBm the on tx series device reaches
       1.632 V from gate to body and the off rx series device 1.621 V from drain to body.
     - The specified bias is restored in ``cells/trsw.spice`` and the layout: series gates through 20 kohm
       from the drivers, series channels through 200 kohm from the other arm's driver, no substrate MIM. The
       substrate follow f is printed by the p1db bench at every power. The device voltage at 5 dBm is out of
       reach inside the specified bias with the floorplan's loss and isolation rows (three attempts in
       ``doc/records/attempts``), and the switch is rated by transmit power instead: 2 dBm at tx.
     - switch_device_voltage at every corner, pending as out of reach (1.6813 V at ff_cold); project row
       rated_power_device_voltage at 2 dBm at every corner (1.5749 V at ff_cold); ``make p1db-full`` at five
       corners for the rated power; ``tests/unit/p1db.test`` for the follow and the rating
   * - R25
     - medium
     - Magic adds the metal5 plate's capacitance to the substrate under each rfcmim, which the kit's model
       already holds: the extracted switch figures count it twice.
     - None in the layout, since routing cannot win it back. signoff's extracted figure stays the figure of
       record, and the README and the datasheet state the double count with its size.
     - ``make mim-removal`` (one-off, tt): the extracted core without the plate capacitance loses 0.124 dB less
       and isolates 2.10 dB more; arithmetic in ``tests/unit/mim.test``
   * - R26
     - medium
     - RF nodes routed hundreds of um put 42 fF across each series device and 8 to 37 fF from each RF node to sub:
       1.36 dB of loss and 25.5 dB of isolation at the worst corner.
     - The switch is redrawn as an rf floorplan: ports on the core's edge, each series device between its MIMs
       with drain and source on opposite sides, shunts beside their port-side MIMs, one ring for each device,
       resistors on vss's substrate away from the RF nodes, a vss plate that holds sub against the tx swing, and
       75 um MIMs.
     - project rows insertion_loss_floorplan (at most 1.10 dB, 1.0495 dB at ss_bcs) and isolation_floorplan (at
       least 29 dB, 29.51 dB at ss_bcs) at every corner; ``make crossings`` gives 1.074 dB at ff_hot
   * - R27
     - high
     - The equivalent circuit and the width sweep ran the schematic switch cell, which loses 0.85 dB, while the
       drawn switch lost 1.25 dB, so the width optimisation stood on a switch that was not the one drawn.
     - ``layout/pemrx_core.py`` draws the switch alone at any series width, with its rings at that width. The
       width bench extracts it at each width (``studies/trsw_width.toml``), fits the equivalent circuit from
       the extracted switches at seven widths, and sweeps the extracted switch in 5% steps.
     - switch_width, switch_width_model, switch_width_step and switch_width_bracket on the extracted sweep at
       tt; ``tests/unit/width.test`` and ``tests/unit/body.test`` for the netlist reading and the rings
   * - R28
     - low
     - The compression deck saved the nodes of four cores it no longer held and repeated its write line five
       times.
     - One core's nodes, and the powers stepped in a ``.control`` loop with the rated power.
     - compression, compression_hot_low, switch_device_voltage and rated_power_device_voltage
   * - R29
     - medium
     - ``make sim`` in a fresh clone with an empty HOME exited 2, because it did not draw the core first.
     - The sim target draws the core.
     - ``.ci/run`` runs ``make sim`` first, on its clean checkout
   * - R30
     - medium
     - The trim procedure took 1e400 or -inf as a gain and printed code 0 or 31 with a predicted gain of inf,
       and passed a part 18 dB above typical with status 0.
     - Every figure the project reads must be finite (``rf::number``). The trim procedure refuses a non-finite
       measurement with status 1, and rejects a part whose predicted gain after trim lies outside 12 +/- 1 dB
       with status 3 and a plain message.
     - ``tests/unit/trim.test`` (the procedure and the script's status and message) and ``tests/unit/rf.test``
   * - T1
     - high
     - A stage sized for 0 dBm at tt gives about -2 dBm at the antenna at ss_hot.
     - A segmented switched-capacitor stage with a 3-bit power code picked at test (``trim/txpower.tcl``).
     - tx_output_power at every corner and channel at the picked code: met, 0.21 dBm at worst (tt, code 2)
       on the extracted core (``.ci/run`` on 8c24403), after five sizings in
       ``doc/records/attempts/tx_driver.rst``; fault ``tests/faults/tx_base_enable_rail.patch``, caught in the
       same run
   * - T2
     - high
     - A shunt C on the stage loses C vdd^2 f and filters nothing; without a trap H3 reaches -16 to -20 dBm.
     - Series coil first, then traps at 3 f0 and 2 f0 as the shunt arm, duty held near 50%, an off stage holds
       drv low. The 2 f0 trap came in when the drawn chain's duty drifted at ss (H2 -19.4 dBm at ss_bcs).
     - tx_harmonic_2 and tx_harmonic_3 from whole periods (``tests/unit/tx.test`` on a known waveform): met,
       -42.4 dBm (ss_bcs) and -41.2 dBm (ff_cold) at worst (``.ci/run`` on 8c24403)
   * - T3
     - high
     - The substrate follow moves with the floorplan, and the device rows read the switch alone.
     - The driver stays under the rated power; the device row reads every driver and switch device.
     - tx_device_voltage at every corner: 1.572 V worst (ff_cold, tx series device), tx_port_power 1.12 dBm
       worst (ss_hot) (``.ci/run`` on 8c24403)
   * - T4
     - high
     - A driver started with the arm's gate puts 1.3 to 2.9 V on the arm's devices.
     - Sequenced edges with a one-shot.
     - not built yet: ``transmit_mode_changes`` in ``signoff/pending``
   * - T5
     - medium
     - A bias loop held off with kick free sinks 0.4 to 0.6 mA in transmit.
     - txen turns the loop off, holds kick low and holds lna_g at vss (xoffn, xoffp, xoffk, xoffg).
     - lna_power_tx: 5.0 uW at tt (spurious bench, extracted, ``.ci/run`` on 8c24403); fault
       ``tests/faults/kick_free.patch`` gives 541 uW and is caught in the same run. The receive settling row
       comes with the mode changes
   * - R31
     - high
     - CI's CPU time leaves no room for transmit benches written like today's.
     - The compression deck runs on KLU with a step limit per power (about 60% less CPU, every figure within
       0.005 dB and 0.7 mV); the transmit benches start from the operating point and measure 8 whole periods
       after 3 ns. The driver is drawn four output units to a finger (623 to 460 extracted devices), the code
       benches step the code by alter and start at gmin stepping, the frontend takes 10 ns steps between its
       rf slots, and every transient deck but the start-up deck solves with klu. ``.ci/run`` prints its wall
       and CPU time.
     - ``.ci/run`` on clean clones, each run alone on the same 8-core machine: 6238 CPU-s (1147 s wall) on
       19f4717, 10494 CPU-s on 4281d05, 7020 CPU-s on 3f360d1 and 5390 CPU-s (1011 s wall) on 8c24403,
       14% under the start
   * - R32
     - low
     - The README's width gap was not the run's figure.
     - The README gives 0.0017 dB and names its run, ci-8c24403.
     - README
   * - R33
     - medium
     - The trim corner cases held the first drawn core.
     - ``make trim-cases`` regenerated them on the drawn core with the driver.
     - ``tests/unit/trim_corners.test``
   * - R34
     - high
     - A fixed class-D stage spreads 3 dB against a 1.2 dB window.
     - Segments of 48, 6, 12 and 24 units through MIMs split by area 1 : 0.067 : 0.139 : 0.302.
     - tx_code_step 0.588 dB and tx_code_span 3.535 dB at tt, both met (``make txpower-curve``), with the MIMs
       refitted once the driver was drawn with fewer fingers; ``tests/unit/txpower.test`` and
       ``tests/unit/txpower_corners.test`` on the corner cases of ``make txpower-cases``
   * - R35
     - medium
     - The absolute maximum ratings mix ratings with operating conditions.
     - Ratings from the kit's limits and a receive-power sweep.
     - the datasheet's absolute maximum ratings, with the recommended operating conditions apart;
       ``make rx-ratings`` (``doc/records/rx_ratings.csv``) and ``tests/unit/ratings.test``
   * - R36
     - high
     - Both codes were picked from a measurement at the corner's own supply and temperature, so the benches
       trimmed away drift that a tester never sees. Picked at 27 C and 1.2 V, a fast part's gain fell to
       11.05 dB at 85 C, 1.08 V and 2.402 GHz, and at a fixed code the gain moved 1.03 dB over supply at tt.
     - The trim and tx benches measure at mid code at the test condition, the corner's process and passives at
       27 C and 1.2 V, pick there with the typical curve, and simulate the picked code at the corner's own
       supply and temperature. Each run reads its temperature and supply back from ngspice. The cascode gates
       and the trim buffers' high level take vcas, a level from the bias block that does not follow vdd, and
       the replica and the loop's nmos stand under cascodes on the same level (design notes, gain over supply
       and temperature at a code set at test).
     - gain, noise_figure and return_loss at every corner, and gain_supply_temperature and
       gain_supply_temperature_margin over 1.08 and 1.32 V by -20 and 85 C at each process: the gain after the pick lies between 11.58 dB (ss_hot process, 85 C, 1.08 V) and 12.34 dB (ff_cold process, -20 C, 1.32 V) at every corner and grid point, noise figure at most 3.23 dB, return loss at most -14.44 dB (codes 14, 16 and 13 at tt, ss and ff); fault
       ``tests/faults/trim_buffer_rail.patch``; ``tests/unit/spice.test`` for the header copy and the read-back;
       ``tests/unit/trim_corners.test`` and ``tests/unit/txpower_corners.test`` on cases picked from the
       test-condition figure. The power code at test misses its rows with the stage on vdd, listed in
       ``signoff/pending`` until the regulated rail (U1 to U5)
   * - R37
     - medium
     - ff_hot gave the worst transmit loss and the least isolation, and with codes set at test the lowest gain
       and power of a fast part, but ran only in the crossings.
     - ff_hot is the fifth corner of ``signoff/pemrx.toml``, and ss_bcs returns to the crossings.
     - every row at ff_hot in CI: insertion loss 1.075 dB and isolation 38.35 dB at ff_hot, the worst of the five corners, both met; ff_hot gain 11.65 to 11.78 dB
   * - R38
     - medium
     - The txcode bench voided its run at ff, 27 C and 1.2 V: after the reset for code 5 the operating point met
       a singular matrix at the switch's ars node.
     - Every transmit operating point starts at gmin stepping (``noopiter``). A nodeset on ars cleared ff but
       met a singular matrix at ss_hot. The log check is as strict as before.
     - tx and txcode at the test condition of tt, ss and ff with clean logs (``signoff sim`` of both benches,
       extracted core), and the tx bench's test-condition run at every corner in CI
   * - R39
     - medium
     - The quiet row started from the operating point with lo low, so nothing excited the stage and the row
       could not fail.
     - The supply steps up 5% at 0.1 ns with lo held still, and the antenna is read from 10 to 20 ns. The post
       script fails when the step itself reaches the antenna below -60 dBm, as the row could not fail then.
     - tx_quiet at every corner: the step reaches the antenna at about -51 dBm, and the quiet figure is -81.4 dBm at worst (ff_cold), met
   * - R40
     - medium
     - The code-step row ran at tt alone, while the step reaches 0.63 dB at ss_hot and ss_cold and 0.60 dB at
       ff_cold, and the window after a pick at test spends the step of the part's own process.
     - The step and span rows at every corner, with the segments sized for the worst.
     - not built yet: with the regulated supply, ``regulated_driver_supply`` in ``signoff/pending``
   * - R41
     - medium
     - Documents gave txen settling and every figure without conditions; a longer transmit settles slower,
       rail inductance fails gain and can oscillate.
     - Conditions stated in README and datasheet.
     - none; no bench runs either condition
   * - R42
     - medium
     - Benches outside trim and tx ran at mid code 15 and power code 0 (spurious: every segment; stability: codes
       0, 15, 31), which no shipped part runs.
     - Every bench at the codes set at test for its process and passives, from ``trim/codes.csv``.
     - rows gain_code_table and power_code_table; fault stale_codes; ``tests/unit/codes.test``
   * - U1
     - high
     - An LDO whose output pole is left dominant behind a 0.3 to 1 mm pass device has about 10 to 13 degrees
       of phase margin.
     - Dominant pole at the amplifier, crossover at 1 to 2 MHz, a minimum load of 50 to 100 uA.
     - not built yet: ``regulated_driver_supply`` in ``signoff/pending``
   * - U2
     - high
     - With codes set at test the antenna window is about 1.37 dB, and the code step, prediction error,
       temperature, switch loss and vreg tolerance take 1.21 to 1.38 dB of it.
     - vreg with a designed slope with temperature, held to +/- 1% otherwise; drift at a fixed code at most
       0.45 dB; the pick band set from the drift.
     - not built yet: ``regulated_driver_supply`` in ``signoff/pending``; today the transmit rows at the code set
       at test are listed there with their figures
   * - U3
     - high
     - The transmit supply at tt with the rail, the LDO and reference and a higher pick reaches 5.5 to 6 mW
       against 5 mW.
     - vreg just under the least supply, one shared chain gated per segment, the chains on vreg, the budget
       closed on paper before drawing.
     - not built yet: ``regulated_driver_supply`` in ``signoff/pending``
   * - U4
     - medium
     - After a pick at test the transmit worst cases are the slow part cold at 1.32 V and the typical part hot
       at 1.08 V, which no corner runs.
     - The transmit rows over 1.08 and 1.32 V by -20 and 85 C at each process, from a shorter bench.
     - not built yet: ``regulated_driver_supply`` in ``signoff/pending``
   * - U5
     - medium
     - A 0.6 V reference leaves an nMOS input pair's tail without headroom at ss_cold and 1.08 V.
     - Reference and divider tap near 0.8 V with an nMOS pair.
     - not built yet: ``regulated_driver_supply`` in ``signoff/pending``
