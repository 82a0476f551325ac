Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Every figure is from the schematic,
and the run that made it is named.

Total width of a fingered device
   The first input device drew far less than its planned current. The kit's ``w`` on sg13_lv_nmos is the total width,
   not the width of one finger, so ``w=5u ng=80`` was a 5 um device. The widths are now totals (input device
   ``w=400u ng=80``, bias replica ``w=18.2u ng=4``).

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
   The schematic keeps the LNA, DAC, bias and driver bodies on vss and the switch bodies alone on sub, which is
   the DIGITALID separation of the plan. Whether the kit's DRC deck accepts DIGITALID over the LNA is open until
   the core is drawn, so the run of the stability and dac benches with R_body at 1 ohm has not been made.
