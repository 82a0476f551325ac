Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Every figure names the run that made
it and says whether it came from the schematic or the extracted core.

Total width of a fingered device
   The first input device drew far less than its planned current. The kit's ``w`` on sg13_lv_nmos is the total width,
   not the width of one finger, so ``w=5u ng=80`` was a 5 um device. The widths became totals (input device
   ``w=400u ng=80``), and the RF devices are now written finger by finger (see below).

Wire load on a child's inner net
   A cparasitic on ``x3.casc`` written in pemrx_core is no legal netlist line. The cascode node's wire load
   (30 fF, like the drain bus) now sits inside ``cells/lna.spice``.

Command bench output in the project root
   The trim bench's ngspice wrote its ``wrdata`` files into the project root, and the bench then found no
   ``mid.txt``. ngspice is now started inside the run folder.

Tone amplitude on a coarse grid
   In a unit test of ``tone::amplitude``, the single-bin DFT read 0.299 for a 0.300 tone sampled at 30 ps per point at 1 GHz, because the straight-line
   interpolation between samples loses about 0.3% at that spacing. The test signal is sampled at 3 to 9 ps,
   and the benches step finer than that during tone windows.

Curve extraction from signoff sim
   ``make trim-curve`` first read the per-code gains from what ``signoff sim`` prints on the terminal, which is
   comma separated and cut short, and it found no gain for code 30. It now reads the dac bench's own post log in
   the run folder, and still fails when any of the 32 codes is missing.

Trim steps shrinking with the bit weight
   With the same 0.6 pF gate bypass MIM on every bit, the gain rose only 2.95 dB from code 15 to 31 at tt,
   short of the 3 dB of trim_range_up. A trial with 20 base units showed the cause plainly: the gain fell
   0.24 dB from code 15 to code 16, and the step from code 7 to 8 was 0.14 dB. Both came from ``signoff sim
   signoff/pemrx.toml dac --corner tt``. The gate of each steering group carries the cascode node's swing through its own Cgs, and
   against a fixed bypass the 16-unit group's gate swings far more than the one-unit group's, so a large group
   steers less current per unit. The bypass MIMs now scale with the bit weight, about 0.45 pF a unit. The curve
   is monotonic at tt, with 3.34 dB from code 15 to 31, 4.47 dB from code 0 to 15 and a largest step of
   0.375 dB (``signoff run signoff/pemrx.toml`` by ``.ci/run`` on commit 7e3af71).

Receive gain at ss_hot
   With 5.2 mA in the LNA the whole front end gained 8.09 dB at ss_hot, under the 9 dB of the function row, and
   11.1 dB at tt (``signoff run signoff/pemrx.toml`` by ``.ci/run`` on commit 797ddfc). The bias replica is
   now 1/22 of the input device, for 7.2 mA. The frontend bench gives 9.30 dB at ss_hot and 13.65 dB at
   ff_cold, and the supply power at tt is 9.66 mW against 10 mW (``signoff run signoff/pemrx.toml`` by
   ``.ci/run`` on commit 7e3af71). Both margins are small, and the next change to the bias must keep them.

Compression bench started in receive
   The first p1db deck drove txen from a pulse that starts at 0 V, so each transient began with the switch
   biased for receive and the channel bias network (over 1 us) still moving at the 60 ns measurement. Every
   point read about -18 dB (``signoff sim signoff/pemrx.toml p1db --corner tt``). txen is now a DC level, so each transient starts from the transmit operating point
   with the bias network settled. The drift of that bias under a large tone over the 1 us time constant is not
   simulated.

No compression up to 20 dBm
   The switch lost 0.15 dB from 0 to 20 dBm at tt (``signoff sim signoff/pemrx.toml p1db --corner tt``), so the five points up to 20 dBm gave no 1 dB point. The
   points are now 0, 5, 15, 20 and 25 dBm, and the device voltages are taken at 5 dBm, the least compression
   point the specification allows.

Transient stall at ss_cold
   At ss_cold the p1db transient stopped at its first step (timestep too small at 0.2 ps on the 5 dBm switch,
   in ``signoff run signoff/pemrx.toml``).
   The tones now start 0.2 ns into the run.

Reference start without the start-up device
   With the start-up device removed, the beta multiplier still started within 130 us from a supply ramp and from
   an operating point held at zero current, because subthreshold leakage with a loop gain of 4 starts it 5 to
   8 us after release at tt. With the start-up device it is up within 100 ns of release. These times come from
   the deck of ``signoff sim signoff/pemrx.toml startup --corner tt``, on a copy with and without the start-up
   device, rerun in ngspice with extra measures at 1.2 to 20 us. The held start is
   therefore judged 2 us after release, and the planted fault ``tests/faults/no_startup.patch`` fails the
   startup row there.

Body separation
   The schematic keeps the LNA, DAC, bias and driver bodies on vss and the switch bodies alone on sub. The drawn
   core places the LNA, DAC, bias and driver rows under DIGITALID (16/0), which the kit's DRC deck accepts with
   no error (``signoff run signoff/pemrx_core.toml``). The extraction then keeps the two substrate nodes apart:
   the switch bodies, the rfcmim substrate pins and the rhigh bodies are on sub, and the nMOS bodies under the
   marker are on vss. The run of the stability and dac benches with R_body at 1 ohm is therefore not needed and
   was not made.

Gain spread of the reference
   The first cut held the gm of an l = 1 um loop device, and the gain at mid code spread from 9.46 dB (ss_hot)
   to 13.72 dB (ff_cold). A loop built from the input device's own 5 um finger with k = 4 and 8 um pmos loads
   still spread from 7.3 to 11.3 dB, because the gm of one finger ran from 0.61 mS at ss_hot to 1.0 mS at
   ff_cold. The cause is the supply. xn1's drain sits at its own gate voltage while xn2's follows vdd less one
   pmos gate voltage, and at l = 0.13 um the difference in drain-induced barrier lowering moves the loop's
   current with vdd (9.7 to 11.1 dB from 1.08 to 1.32 V at the tt process). The pmos loads are now 32 um wide,
   so xn2 keeps its drain voltage at 1.08 V, and k is 16, which doubles the drop on r and halves the share of
   the barrier lowering. The remaining spread is mostly rppd's own tolerance, since the loop holds gm near
   1.5/r. These figures come from a hand copy of the trim bench's receive deck at code 15, run in ngspice on
   the schematic at each corner and at tt with the supply at 1.08 and 1.32 V. That copy is not kept.

Trim span at ss_hot
   After the bias change the gain from code 15 to 31 was 3.19 dB at ss_hot, with k fitted to 0
   (``signoff sim signoff/pemrx.toml dac --corner ss_hot``, schematic), against the 3.3 dB that a 0.3 dB margin
   needs. The base cascode now has 19 units. The plain fraction then gives 3.35 dB from code 15 to 31 and
   0.45 dB for the step from code 0, and the same run gave 3.41 dB and a largest step of 0.425 dB.

Input device in rfmode 1
   ``make rfmode`` runs the kit's own RF test (a common-source stage with rppd gate and drain resistors, whose
   schematic notes that rfmode 1 improves the model above 1 GHz) and the input device in four forms at its tt
   operating point (gate 0.56 V, drain 0.6 V, 2.441 GHz, schematic):

   .. list-table::
      :header-rows: 1

      * - Form
        - Gate capacitance
        - Gate resistance
        - gm
      * - one instance, ng 80, rfmode 0
        - 474 fF
        - 0.25 ohm
        - 75.2 mS
      * - one instance, ng 80, rfmode 1
        - 439 fF
        - 40.9 ohm
        - 68.9 mS
      * - 80 fingers, rfmode 0
        - 632 fF
        - 0.25 ohm
        - 75.2 mS
      * - 80 fingers, rfmode 1
        - 622 fF
        - 1.15 ohm
        - 75.1 mS

   The single instance in rfmode 1 carries the whole rgo of one finger, which is not divided by ng, so its
   40.9 ohm of gate resistance gave the first cut's noise figure of 4.77 dB. The kit's stage loses 0.16 dB at
   5 GHz in rfmode 1 (0.497 against 0.488 mV). The input device and the switch devices are written finger by
   finger, and the input device in rfmode 1, which is also how signoff simulates the extracted fingers on a gate
   net that the schematic marks rfmode 1.

Input match after extraction
   With Lg at 6 nH the extracted core gave a return loss of -6.4 dB and a mid-code gain of 13.5 dB at tt
   (``signoff sim signoff/pemrx.toml trim --corner tt``, extracted). The extracted fingers carry
   ``pre_layout=0``, which drops the model's estimate of the layout's gate fringe charge, and the extracted
   wiring adds less than that estimate, so the gate resonates higher. Lg is now 9 nH, Ld 3.1 nH and the output
   MIM 1.1 pF, chosen on the extracted core at all four corners.

Stability near 10 GHz after extraction
   The extracted core gave mu of 0.9916 at 10 GHz and code 31 (``signoff sim signoff/pemrx.toml stability
   --corner tt``, extracted), where the drawn cascode node couples the LNA drain back to its source. A snubber
   of 0.1 pF and 100 ohm at the output pad lifts mu above 1.04 at 10 GHz for 0.1 dB of gain in the band. The
   output pad's 2 kohm DC return keeps the output port lossy below the band, where mu had rested on rounding
   (1.0003).

Start-up deck on the drawn core
   Once the core is extracted there is no bias subcircuit to simulate alone, so the startup deck holds the
   whole core. Three copies of the core (normal, ramp, held) took 10 min 14 s at tt. The deck now uses one
   core: the normal operating point from an op analysis, then the 100 us ramp judged at 130 us, then the
   loop held at zero current from 130 us, released at 135.1 us and judged 2 us later. It takes 9 s at tt
   (``signoff sim signoff/pemrx.toml startup --corner tt``).

Compression deck with the input device in rfmode 1
   With the input fingers in rfmode 1 the compression transient stopped at its first step (timestep too
   small at 0.2 ps) at reltol 1e-4, and at 10 ns at ff transistors, 85 C and 1.08 V with 20 ps steps. Without
   rfmode 1 it ran. The deck now runs at reltol 1e-3 with a largest step of 10 ps, which takes about 9 minutes
   for the two runs at ff_cold (``signoff sim signoff/pemrx.toml p1db --corner ff_cold``, extracted).

Switch loss after extraction
   The first drawing of the core lost 1.96 dB from TX to ANT at tt (``signoff sim signoff/pemrx_core.toml
   core_switch --corner tt``, extracted), because long parallel 2 um switch tracks added about 150 fF between
   ats and ptx and 100 fF from each RF net to sub. With the spines beside the switch and the RF tracks spaced,
   the present core loses 1.25 dB at tt against 0.84 dB on the schematic. Each switch node still carries 40 to
   80 fF to sub and ats to ptx carries 42 fF, mostly from the MIM plates and the fingered devices. Whether
   Magic's substrate capacitance of an rfcmim's bottom plate repeats the model's own substrate network has not
   been checked.

Body resistance from the drawn ring
   R_body is stated in ``cells/pemrx.spice`` from the drawn ring (inner sides 50 by 15 um on 20 ohm cm,
   1538 ohm) in place of the first guess of 830 ohm for a 60 um square. ``tests/unit/body.test`` checks that the
   ring constants there equal those in ``layout/pemrx_core.py``. With it the width study's optimum is 251.6 um
   and the swept least loss lies at 251.4 um, and the drawn 240 um lies 0.0008 dB above it (``signoff sim
   signoff/pemrx.toml width --corner tt``, width read from the extracted core).

Device voltages at 5 dBm
   At ff_cold and 5 dBm the tx shunt reached 1.6487 V from source to body (``signoff sim signoff/pemrx.toml
   p1db --corner ff_cold``, schematic) against the kit's 1.6 V. The substrate swings by 0.31 V through R_body,
   and the worst peaks come at the tone's onset. Three attempts were made on the schematic, the first two on
   the ff_cold deck cut to its 5 dBm copy and run in ngspice directly. First, the shunt channels at half
   supply (two 400 kohm halves) gave 1.6116 V, now limited by the on gates and the off series source to body.
   Second, a substrate MIM of 6 to 16 um gave 1.624 to 1.677 V, as the on series gate then moves against a
   quieter substrate. Third, on gates held at 0.95 vdd by a divider, with an 8 um substrate MIM, gave 1.5836 V.
   The extracted core then gave 1.6161 V at ff_cold, from drain to body of the off rx series device, whose
   channel sat at vdd while its drain carried the antenna swing. Fourth, the off series channels went to half
   supply too, through two 400 kohm halves as the shunt channels: 1.5598 V at ff_cold on the extracted core,
   now set by gate to body of the on tx series device (``signoff sim studies/pemrx_studies.toml p1db_full
   --corner ff_cold --at power_dbm=5`` on a copy of the project). The row switch_device_voltage is met at
   every corner since.

Start-up step at ss_bcs
   With the off series channels at half supply, the no_startup fault's copy of the startup deck stopped at
   76.5 us at ss_bcs with a time step too small on the trim node sel3, and signoff counts a crash as no catch.
   The transient now takes 100 ns steps in place of 200 ns; the fault is then caught at every corner by the
   zero-current start, and the design itself gives a current ratio of 1 at every corner (``signoff sim
   signoff/pemrx.toml startup``, extracted core, both on a copy of the project).
   With the switch MIMs grown to 75 um, the fault's copy stopped again at ss_bcs, at 82.7 us on the trim node
   sel2, and ``.ci/run`` on 805912e failed its faults check. The transient now takes 50 ns steps; the fault is
   caught at every corner and the design gives 1 at every corner (``signoff sim signoff/pemrx.toml startup``
   at five corners, extracted core, on the patched copy and on the project).

Start-up hold at a crossing
   ``make crossings`` found the startup deck stalled at 130.03 us at ss_bcs (ss transistors, bcs passives,
   -20 C, 1.08 V, extracted core), where the hold transistors pulled the loop to zero current within 100 ns.
   The hold now comes in over 1 us, and the same run then gives a current ratio of 1 (``signoff sim
   crossings/pemrx_crossings.toml startup --corner ss_bcs``). The release stays at 100 ns, since the start is
   judged 2 us after it.

Compression deck run by run
   Five copies of the extracted core side by side in one transient shared one time step, and the deck stalled
   at tt, ss_hot and ss_cold (``signoff run signoff/pemrx.toml``). Each power now runs alone, one after
   another in the same deck, with 5 ps steps and 2 ps at 25 dBm, where ss_cold still stalled at 5 ps. A
   corner then takes about 5 minutes.

Trim against the corners
   ``make trim-cases`` on the extracted core gives mid-code gains from 10.62 dB (ss_hot) to 13.32 dB (ff_cold),
   and the typical curve then picks codes 10 to 21. Every corner and crossing lands within 0.1 dB of 12 dB on
   its own curve (``tests/unit/trim_corners.test``). No corner needs code 0 or 31, so the clamp is tested with
   two parts 4 dB under and 5 dB over the typical curve at mid code.

Layout builds at once
   In one ``.ci/run`` the unit_slip fault's build failed with ``No such file or directory:
   '/tmp/rfnmosHV_code_pre.py'``, while the no_startup fault's build ran beside it. The kit's PCell library
   writes each preprocessed module to a fixed name in the temporary folder and deletes it after loading, so
   two KLayout runs at once remove each other's file. ``make layout`` now gives KLayout a temporary folder in
   build/layout/tmp of its own project copy.

Metal2 plates of a fingered row device
   A multi-finger device in a row, such as the LNA input device and the driver's gates, takes its sources
   and drains on two Metal2 plates that face each other across the middle of the fingers. Both plates are
   wider than 0.39 um and run side by side for more than 1 um, so the kit's rule M2.e asks 0.24 um between
   them, more than the 0.21 um of M2.b, and they lie 0.24 um apart (``PLATE_HALF_GAP`` in
   ``layout/pemrx_core.py``). The kit's deck, at its defaults and as ``signoff run signoff/pemrx_core.toml``
   runs it, reports no M2.e error between two such plates even at 0.21 um, so neither guards this space.
   KLayout's space check in projection, run by hand on build/layout/pemrx_core.gds and not part of CI, finds
   no pair on Metal1 to Metal5 closer than the .e rule beside a wide line over more than 1 um, nor closer
   than the .f rule beside a line wider than 10 um over more than 10 um.

Model against the extracted core
   The model bench fits, at each corner and channel, the receive switch loss (rxsw into 50 ohm with the LNA's
   input left open), the LNA's full-code gain and k from the whole front end at codes 0, 15 and 31, and the
   partition term from the noise figures at codes 0 and 15. At tt (``signoff sim signoff/pemrx.toml model
   --corner tt``, extracted core, before the fourth device-voltage attempt) k fits to 0.0005 to 0.0010, the switch loses 1.22 to 1.24 dB in receive, and
   the model lies within 0.1045 dB of the transistors over 32 codes and three channels. The model runs about
   0.1 dB high near mid code, and exact at code 31: with B = 19 drawn units the real curve bends a little less
   than the loaded fraction, and one k cannot meet codes 0 and 15 at once.

Unknown inputs in Icarus
   The model's first check of its inputs, ``$isunknown({txen, trim})``, reported every known code as unknown in
   Icarus 13, so every code read as nan. The model now asks ``$isunknown`` of each input alone, and its outputs
   are continuous assignments, since an ``always`` block that two inputs woke at once in the same time step
   kept the value from the first.

Crossed trim bits
   The planted fault crossed_trim_bits gives the buffers of trim bits 2 and 3 each other's pins. At tt the
   model bench then reads 1.405 dB against the model fitted from codes 0, 15 and 31, which it leaves unchanged
   (``signoff sim signoff/pemrx.toml model --corner tt`` on a patched copy of the project, extracted core).

Attempt records
   The first ``.ci/run`` with the row switch_device_voltage marked out of reach reported an error on that row, as
   out_of_reach had been given the three attempts as sentences, and signoff takes it as the paths of their
   records. The fourth attempt above then met the row, and out_of_reach was removed with the records.

Specified bias and the device voltage
   The half-supply channels and the 0.95 vdd gates above departed from the specified bias and were withdrawn.
   With the specified bias the off rx series device sees vdd + (1 - f) V_A from drain to body and the on tx
   series device vdd + (g - f) V_A from gate to body, where V_A is the antenna-side swing, g near 1 the share
   that the floating gate follows and f the share that sub follows. At 1.32 V and V_A near 0.5 V at 5 dBm, 1.6 V
   needs f of about 0.45 or more. Three attempts (``doc/records/attempts``) gave 1.6227 V on the first
   floorplan, 1.654 and 1.6867 V on the rf floorplan without and with its vss plate (1.6813 V once the MIMs
   grew to 75 um), and 1.6405 and 1.6065 V
   with 150 and 300 fF from each antenna-side node to sub, which misses the loss and isolation rows of the
   floorplan. f that meets 1.6 V costs more loss than the floorplan wins, and the isolation row needs sub held
   still, so the row stands as out of reach and the switch is rated by its transmit power.

Isolation through the substrate
   On the rf floorplan without a plate the isolation was 28.16 dB at ss_bcs (``signoff sim signoff/pemrx.toml
   switch``, extracted core). Tying sub to vss in a trial on the extracted netlist gave 8.6 dB more isolation
   and 0.30 dB more loss, so most of the leak is the tx swing carried to the rx port side by sub. A metal1
   plate on vss over the substrate beside each port column, about 330 fF from sub to vss, gives 29.17 dB at
   ss_bcs for 0.037 dB more loss there (70 um MIMs, before the entry below).

Isolation with the LNA powered down
   The isolation rows rose from 30.49 dB at tt (``.ci/run`` on 7ec8770) to 41.63 dB (``.ci/run`` on 4281d05)
   once txen powered the LNA down. With the four power-down devices of the bias cell taken out of the extracted
   netlist, the switch bench gave 30.74 dB again at tt and 0.009 dB more loss (``signoff sim signoff/pemrx.toml
   switch --corner tt`` on the extracted core of 4281d05, netlist edited by hand, 2026-12-23). The LNA's input
   device, off with its gate held at vss, no longer takes real power from the rx port, which is the power that
   the row reads. The switch floorplan's substrate leak is unchanged; isolation_floorplan keeps its 29 dB limit,
   now met by 11 dB.

MIM size at the ff_hot crossing
   With 70 um MIMs, ``make crossings`` gave 1.1058 dB of transmit loss at ff_hot (ff transistors, bcs
   passives, 1.08 V, 85 C) against the floorplan's 1.10 dB, while every signoff corner was met (worst 1.0823 dB
   at ss_bcs, ``.ci/run`` on 7246506). The switch MIMs grew to 75 um, the largest the plan allows: in the
   trial before the change (``signoff sim``, extracted core) ff_hot gave 1.074 dB, ss_bcs 1.0495 dB and
   29.51 dB of isolation, and the device voltage at 5 dBm and ff_cold fell from 1.6867 to 1.6813 V.

A MIM under DIGITALID
   The rx port and return MIMs were drawn under DIGITALID to take their substrate path off sub. Magic still
   extracts the rfcmim's substrate pin and its plate capacitance on sub, so the isolation moved by 0.27 dB
   only, and the marker was taken off them.

Extractions side by side
   Three ``signoff extract`` runs at once refused with "another run is using" their shared log folder. Each
   width of the width study now extracts with ``--out`` and ``--to`` folders of its own.

Threads of ngspice
   ngspice here is built with OpenMP and started a thread for each core in every deck that a command bench ran,
   so three parallel extractions' decks loaded the whole machine. ``spice::run`` now starts ngspice with
   OMP_NUM_THREADS=1; the width study's figures did not change.

Magic's plate capacitance
   ``make mim-removal`` (tt, extracted core) takes the kit's metal5-to-substrate area and fringe capacitance of
   each rfcmim's bottom plate, 50.2 fF for a 75 um MIM, off that plate's extracted capacitor to sub. On the rf
   floorplan the switch then loses 0.124 dB less (0.841 against 0.965 dB) and isolates 2.10 dB more (32.59
   against 30.49 dB) at tt (run of 2026-12-23 on the design of 7c4c8b9). With 70 um MIMs the same run gave
   0.116 dB and 1.88 dB. It is an estimate of the double count, as the top plate's feed and the plate's
   shielding of the routing are left as extracted. signoff's figure, with the double count, stays the figure of
   record.

Segments held low on drv
   The first driver joined every segment's output inverter to drv, so an off segment's pull-down took current
   from the on pull-ups: 7.2 mW at tt at code 4 and 9.2 mW at code 0 (schematic driver on the extracted
   switch). Each segment now reaches drv through its own MIM, a switched-capacitor stage, with a 15 kohm return
   on drv: 4.33 mW at code 3 on the same bench.

Driver chain after extraction
   The extracted driver's code segments lagged the base segment by up to 141 ps at tt, and at ss and 1.08 V the
   chain lost its swing (-26 dBm at the antenna at ss_hot), where the schematic gave 0.36 dBm. The driver's
   nets carry 8 to 51 fF of wire. Four sizings missed tx_output_power, tx_supply_power, tx_harmonic_2 and
   tx_code_span. The fifth (``doc/records/attempts/tx_driver.rst``) takes the lo gate out: lo meets the
   segments' nand gates directly and three static gates make the code segments' enables, which removes two
   stages and a 42 fF net from the chain. With the rest below, every transmit row is met at every corner on the
   extracted core (``signoff sim signoff/pemrx.toml tx``, 2026-12-23): 0.18 dBm at the antenna at worst, at
   ss_hot. lo now carries 44 fF and the four nand gates, which the synthesizer's buffer drives; in receive, with
   the driver off, the lo tone reaches the antenna at -64 dBm where the lo gate held it to -79 dBm
   (``signoff sim signoff/pemrx.toml spurious``, against -47 dBm).

2nd harmonic of the drawn driver
   The drawn chain's duty cycle drifted at ss and 1.08 V, and behind the 3 f0 trap alone the 2nd harmonic
   reached -19.4 dBm at the antenna at ss_bcs (row 4 of the attempts). The 3 f0 trap left pam at -j38 ohm at
   2 f0. A 2 f0 trap beside it, the two sized to keep the single trap's reactance at f0, now takes pam to 8 ohm
   there: -43.7 dBm at worst (ss_bcs), and 3rd harmonic -41.0 dBm at worst (ff_cold), in the run of the fifth
   row.

Code span against code step
   With binary weights the amplitude grows linearly with the code, so the steps in dB shrink from code 4 up and
   the span is bounded by the largest step: with steps under 0.6 dB the span can reach about 3.55 dB, where 3.5
   is asked. The mims of row 4 gave 0.596 and 3.486 dB. They were refitted on that run's curve with the segments'
   measured weights: 0.579 and 3.505 dB at tt (``make txpower-curve``). Once the driver was drawn with fewer
   fingers (below) the span fell to 3.456 dB. A fit of the three code weights against the base on that curve,
   with the curve's own bend kept, put the most span at about 3% more area on every code mim, and the mims
   of 4.28, 6.16 and 9.06 um give 0.588 and 3.535 dB at tt (``make txpower-curve``). A refit goes with any
   change to the driver or the match.

Supply at tt
   The code segments cost more than their share: each runs a chain whose wire does not shrink with the segment,
   so at tt code 1 took 0.70 mW over code 0 for 0.58 dB (``signoff sim signoff/pemrx.toml txcode --corner tt``
   before the last coil changed), and tt at code 3 drew 5.08 mW. The match's last coil, 2.9 nH in place of 3.47 nH,
   loads the stage harder and raises every code by 0.35 dB, so the power trim picks code 2 at tt, with one code
   segment running: 4.62 mW, and 4.53 mW once the driver was drawn with fewer fingers (run ci-3f360d1).

First transient step of the transmit decks
   The transmit decks stopped at 20 fs on a time step too small at two of eight codes with ``tran 2p``. They
   now take ``tran 20p`` as the compression deck does, with lo first rising 50 ps in.

CI time with the driver
   ``.ci/run`` on a clean clone took 6238 s of CPU on 19f4717, before the driver, and 10494 s on 4281d05 (both
   on this 8-core machine, run alone). Magic extracts one device for each finger, and the driver's 180 output
   fingers and 63 in the stages before them took the extracted core from 294 to 623 MOS devices, so every
   bench on the core ran about twice as long. The code benches also reset the deck at each of 32 codes, which
   set up every device again (1.8 s a time at tt), and each operating point failed direct Newton iteration
   before gmin stepping found it, as the driver's nand stacks float with lo and the enables low. The code
   benches now step the code by ``alter``, start each operating point at gmin stepping (``noopiter``), and the
   frontend transient takes up to 10 ns steps between its rf slots: the figures at tt did not move (dac and
   model) or moved by 0.001 dB and 4 ns (frontend). The driver is drawn four units to a finger in its output
   stages and about two in the stages before them, at the same widths and lengths, which takes the core to 460
   devices. ``.ci/run`` on 3f360d1 then took 7020 s of CPU, 13% over the start. The transmit, spurious,
   frontend, two-tone and power decks now solve with klu, as the compression deck did: their figures at tt and
   the transmit figures at every corner did not move, and the frontend's gain moved by 0.002 dB at ff_cold and
   ss_bcs. klu took a third less time on the transmit deck but stopped the start-up deck on a time step too
   small at ss_bcs when its hold came in, so that deck keeps the default solver, and klu made the operating
   points of the code benches take about 1100 iterations, so they keep it too. ``.ci/run`` on 8c24403 took
   5390 s of CPU and 1011 s of wall time, 14% under the start.

Floating nand stacks in long transients
   With the fewer fingers, the start-up deck of the no_startup fault stopped at ss_bcs on a time step too small
   at 92.6 us of the ramp (node tx_on), so the fault caught nothing, and the frontend deck at ss_hot took 2 ns
   steps after the txen edge and 1215 s where the other corners took 130 s (``.ci/run`` on 8794452). The nand
   stacks of the driver float whenever lo and the enables are low. Both decks now set ``rshunt=1e12``, which
   puts 1 Tohm from every node to ground: the fault's ramp then runs through and fails the row (current ratio
   -5e-7 at ss_bcs), the frontend at ss_hot takes 154 s with the same figures to 0.005 us, and the start-up
   deck gives a current ratio of 1 at every corner, about 20% slower.

Gain over supply and temperature at a code set at test
   Production sets the gain code once, at 27 C and 1.2 V, and the part then runs from 1.08 to 1.32 V and from
   -20 to 85 C at that code. On the extracted core of f684cb6 at tt and code 14 (2.441 GHz), the gain moved
   from 11.55 dB at 1.08 V to 12.58 dB at 1.32 V at 27 C, and from 12.21 dB at -20 C to 11.91 dB at 85 C at
   1.2 V. With lna_g held at its 1.2 V value through a 1 H coil, the supply term fell to 0.61 dB (11.80 to
   12.41 dB), with the input device's drain moving from 0.473 to 0.677 V and the current through Ld from 3.82
   to 4.34 mA. That share is the input device's drain, which sat one cascode gate-source drop below vdd while
   its replica was diode-connected. The other 0.42 dB was the loop, where lna_g rose from 551 to 563 mV and the
   supply current from 5.66 to 7.20 mA, as xn2's drain followed vdd through pgate while xn1's did not. With
   lna_g held, the gain rose 1.09 dB from -20 to 85 C, so the loop's gm hold cancels most of the temperature
   term. After a pick at the test condition with the typical curve, the gain at tt lay between 11.29 dB (85 C,
   1.08 V, 2.402 GHz) and 12.70 dB (-20 C, 1.32 V, 2.480 GHz) at code 14, at ss with wcs passives between
   11.23 and 12.72 dB at code 17, and at ff with bcs passives between 11.05 and 12.42 dB at code 11, each
   least at 85 C, 1.08 V and 2.402 GHz.

   The bias block now makes a cascode gate level vcas that does not follow vdd. A fourth mirror leg drives
   xcg, one cascode finger at the LNA's cascode density, diode-connected over rc, and vcas is that level
   through an 8 kohm and 8.4 pF filter. The base cascode gates and the high level of the trim buffers take
   vcas, so every cascode gate sits at one level. The replica stands under a cascode finger on vcas at the
   same density, so its drain follows the input device's drain. xn1 and xn2 sit under cascodes from the same
   level, and the pmos mirror is 64 um wide for a low vdsat, so that the fourth leg keeps its headroom at
   85 C and 1.08 V. Every new device is powered down in transmit with the rest of the loop, and vcas then
   sits at vss. The input device now carries 6.6 mA at tt.

   With the cascode on xn1 the start-up device may no longer stop on ngate alone. At ss_cold the zero-current
   start left the loop at 6.9e-6 of its current 2 us after release (``signoff sim signoff/pemrx.toml startup
   --corner ss_cold``, extracted core): ngate rose through xp1 while vcn was still low, kick fell, and ngate
   then floated high with the cascodes off. kick is now pulled down through two devices in series, on ngate
   and on vcn, and the same run gives a current ratio of 1. With the pull-down on vcn alone the deck stopped
   at 130.5 us on a time step too small, where the hold comes in.

   On the extracted core of the new design at tt and code 14 (2.441 GHz), the supply term at 27 C is 0.30 dB
   (11.88 to 12.18 dB) and the temperature term at 1.2 V is 0.24 dB (12.12 to 11.88 dB). The input device's
   drain stays between 0.28 and 0.31 V at 27 C. The loop current still moves 2.5% over supply at 27 C and
   2.9% at 85 C, and vcn moves 49 mV at 85 C, where xp4 keeps 0.18 V at 1.08 V. The gain after a pick at the
   test condition, over -20, 27 and 85 C by 1.08, 1.2 and 1.32 V and the three channels:

   .. list-table::
      :header-rows: 1

      * - Process
        - Picked code
        - Least gain
        - Greatest gain
        - Spread
      * - tt
        - 14
        - 11.62 dB (85 C, 1.08 V, 2.402 GHz)
        - 12.26 dB (-20 C, 1.32 V, 2.480 GHz)
        - 0.64 dB
      * - ss, wcs passives
        - 16
        - 11.62 dB (85 C, 1.08 V, 2.402 GHz)
        - 12.23 dB (-20 C, 1.32 V, 2.441 GHz)
        - 0.61 dB
      * - ff, bcs passives
        - 13
        - 11.69 dB (85 C, 1.08 V, 2.402 GHz)
        - 12.36 dB (-20 C, 1.32 V, 2.480 GHz)
        - 0.68 dB

   These and the figures before the change come from a trial command bench outside the project, run through
   ``signoff sim`` on the extracted core at the corners tt, ss_hot and ff_hot, which rewrites the header's
   temperature and supply for each point, reads them back from the run, and picks with ``trim::pick`` and the
   typical curve of the design under test from the gain at code 15 at 27 C and 1.2 V. The receive supply power
   rose from 7.73 to 8.83 mW at tt (``signoff sim signoff/pemrx.toml power --corner tt``, extracted core),
   within the 9 mW of power_margin. The lower drain costs linearity: the iip3 row at tt fell from 4.07 dBm in run
   ci-8c24403 to -0.62 dBm in run ci-ebf08e3, still above the stretch limit of -10 dBm.

   The planted fault tests/faults/trim_buffer_rail.patch leaves the trim buffers on vdd, so the steering
   cascodes that are on take more than their share from the base cascodes and the typical curve no longer
   predicts the code. The same bench on a patched copy picks code 22 at tt and gives 13.09 to 13.41 dB over the
   grid, 13.41 dB at 85 C, 1.08 V and 2.480 GHz. The trim bench, which picks at the test condition, gives
   13.24 to 13.38 dB at tt over the grid on the same copy (``signoff sim`` of the trim bench at tt, ss_hot and
   ff_cold over the grid, extracted core), so the fault fails gain_supply_temperature, which it is planted for.

   With the loop off and vcas at vss, the cascodes and the input device are all off and the LNA's cascode node
   floated. The no_startup fault's copy of the start-up deck stopped there at 106.8 us at tt on a time step too
   small. Putting 10 aF on every node (``cshunt``) let the copy run but stopped the design's own deck at ff_hot
   at 130.4 us, where the hold comes in, and 30 and 100 aF each stopped one of the two. The cascode node now
   returns to vss through 8 kohm of rppd (xrl in ``cells/lna.spice``, about 37 uA and 0.01 dB at tt), so that it
   never floats, in transmit too, and the deck has no cshunt. The design's deck then still stopped on a time
   step too small when the hold came in at the crossing ss_bcs (130.5 us, at the cascode node), and 10 aF
   stopped it at ff_hot instead. The deck's supply now reaches vcore through 0.1 ohm of bond and package, and
   the design gives a current ratio of 1 at tt, ss_hot, ss_cold, ff_cold, ff_hot, ss_bcs and ff_wcs (1 ohm
   stopped it at ff_cold). The no_startup fault's copy fails the row by measurement at ss_cold (9.6e-7 of the
   normal current), starts from leakage at ff_hot, and stops on a time step too small at tt, ss_hot and ff_cold
   at vcore, with the whole core unbiased (``signoff sim`` of the start-up bench at each corner on copies of
   the project, extracted core). The deck now runs through there (start-up deck at the codes set at test).

CI time with the cascoded bias
   ``.ci/run`` on a clean clone took 5390 s of CPU on 8c24403 (f684cb6 changes documents only) and 7298 s on 56853be, 35% more, on this 8-core
   machine and run alone. Most of it is the operating point. With the loop's nmos and the replica under
   cascodes, gmin stepping takes 179 iterations for the trim bench's operating point at tt where it took 65
   before the change, and with either cascode shorted in a copy of the extracted netlist it takes about half
   as many again. The benches that solve an operating point at each code grew most: at tt the dac bench took
   46.5 s of CPU where it took 34.0 s, the model bench 91.9 s where it took 63.3 s and the stability bench 33.6 s
   where it took 23.8 s, while the compression deck, a transient, took 393 s where it took 373 s (``signoff
   sim`` of each bench at tt on 8c24403 and on the new design, run side by side). The rows over the supply and
   temperature grid add 12 trim runs and their planted fault 12 more, the quiet row's supply step adds a
   transient to the spurious bench, and gmin stepping at every transmit operating point adds about 4 s to
   each. The trim bench now reads its temperature and supply from the operating point that its ac run keeps
   (``keepopinfo``), so that no operating point runs twice, which took the twelve grid runs from 150 to 108 s of
   CPU with the same figures, and the spurious bench's idle run takes steps of up to 0.5 ns, 17 s less at tt
   with the same idle power. Source stepping (``gminsteps=0``) found the trim bench's operating point in a third
   of gmin stepping's iterations at tt and ss_cold, but held the dac bench at ss_cold for more than ten minutes,
   and a nodeset on the bias nodes did not help, as direct Newton fails on the driver's floating nand stacks
   whatever the bias. ``.ci/run`` on ebf08e3 took 6857 s of CPU and 1281 s of wall time, 27% above 8c24403,
   where the aim was 10% at most.

Benches at mid code
   Only the trim and tx benches picked their codes at the test condition. The plain decks held the gain code
   at mid code 15 and the power code at 0, the spurious deck held every power segment on, the stability deck
   ran codes 0, 15 and 31, and the tx benches held gain code 15, so those rows described no part that
   production ships. Every bench now runs at the codes set at test for its corner's process and passives,
   from ``trim/codes.csv``, which ``make codes`` writes from the picks. Plain ngspice decks cannot choose by
   corner, so ``benches/coded.tcl`` runs each one as a command bench on signoff's header and core, with
   gain_code and power_code set and the code pins driven from ``benches/code_pins.spice``; the Tcl benches
   take the codes through ``codes::at_test``. A first version stopped the trim bench when its pick left the
   table, and crashed under the trim_buffer_rail fault, whose whole point is that the pick moves; the
   difference is now printed and judged by the rows gain_code_table and power_code_table, and the fault
   stale_codes must fail the first. At tt the function row's gain moved from 12.055 dB at mid code to
   11.799 dB at code 14, and mu, the switch figures and the quiet and spurious figures did not move
   (``signoff sim`` of each bench at tt, extracted core, before and after).

Start-up deck at the codes set at test
   With the code pins at the codes set at test the start-up deck stopped on a time step too small at ff_hot
   when the hold went (135.0 us, at the cascode node) with the pins driven through voltage-controlled sources,
   at ss_cold when the hold came in (130.5 us, at vcore) with the pins on vcore through resistors, and at
   ff_hot again with the pins on the supply ahead of the 0.1 ohm. trtol 1 in place of the default 7 (15% more
   cpu at tt than the default deck run beside it) runs the deck at tt, ss_hot, ss_cold, ff_cold, ff_hot, ss_bcs and ff_wcs, with a
   current ratio between 0.99994 and 1.00003, and the no_startup fault's copy at every signoff corner, where
   it fails the row by measurement at tt, ss_hot, ss_cold and ff_cold (8.3e-6, 1.9e-5, 9.7e-7 and 4.2e-6 of
   the normal current) and starts from leakage at ff_hot. chgtol 1e-16 did the same for 40% more cpu, measured the same way, and
   gear of order 2 or a 20 ns step limit did not (``signoff sim`` of the start-up bench and ngspice on its
   deck at each corner, on the project and on a copy with the fault, extracted core). The fault is counted
   as caught and has left signoff/pending.

Operating point in transmit at the codes set at test
   At the slow part's codes the compression and transmit decks met a singular matrix in their operating
   point at ss_cold, at an inner node of a driver device and at the trim buffer's output selb1, and the
   spurious deck at the fast part's codes at ff_hot, at tx_on. In transmit the trim buffers run from vcas,
   which then sits at vss, so their outputs float, as do the loop's gates. The three decks now carry rshunt
   of 1 Tohm, as the frontend deck does, and run through without the warning (ngspice on the decks of the
   failing runs).


CI time on two cores
   ``.ci/run`` on a clean clone of e5706b1 pinned to two cores (``taskset -c 0,1``, with which signoff runs two
   simulations at once) took 3511 s of wall time and 6704 s of CPU (run ci-e5706b1), inside the 120 minutes
   that a two-core machine allows. On all eight cores ``signoff run signoff/pemrx.toml`` alone took 7353 s of
   CPU before the benches ran at the codes set at test and 7298 s after (a884cdb, and the working tree of
   f5718ad before its two-tone change, on this machine). The cuts, compression_hot_low at tt alone (four compression runs fewer), the
   frontend's shorter rf slots, the model bench's fit from its own 32-code run, one front end in the
   stability deck and 10 ns less of two-tone settling, paid for trtol 1 in the start-up deck, the no_startup
   fault's copy, which now runs through at every corner, and the stale_codes fault. The last clean runs on all
   eight cores took 6857 s (ebf08e3) and 7742 s (95a9574, the same benches) of CPU. No run was made on a
   machine that has two cores of its own.
