Transmit driver sizings on the extracted core
=============================================

Each sizing was drawn by ``layout/pemrx_core.py`` with DRC 0 and an LVS match, extracted, and run with
``signoff sim signoff/pemrx.toml tx`` and ``txcode`` (2026-12-23). Antenna power is at the code that the power
trim picks, worst of the three channels; supply is at tt. Rows 1 to 4 ran with the 3 f0 trap alone and the
3.47 nH last coil.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Sizing
     - tt ant (dBm)
     - ss_bcs ant (dBm)
     - tt supply (mW)
     - step, span (dB)
     - worst H2 (dBm)
   * - chain sized on the schematic (drv 72bb4be): the code segments lag the base by 84 to 141 ps at tt
     - 1.36 at code 7
     - -26 at ss_hot, code 7
     - 6.55 at code 7
     - code 0 adds nothing
     - not run
   * - code segments' front stages widened until in step with the base at tt, base chain narrowed
     - 0.17
     - -60.3 (chain stalls at 1.08 V)
     - 4.93
     - 0.581, 3.549
     - -33.8 (ff_cold)
   * - every stage sized for a fanout of 4 with its wire load (one ratio for every stage)
     - 0.42
     - -1.86 at ss_bcs; H2 -10.9
     - 6.21
     - 0.611, 3.386
     - -10.9 (ss_bcs)
   * - second row's sizes with every stage before the output 1.4 times wider
     - 0.32
     - -2.49
     - 5.42
     - 0.596, 3.486
     - -19.4 (ss_bcs)
   * - the design as it stands: no lo gate, lo straight to the segments' nand gates with static enables; second
       inverters' pmos 1.25 times wider; a 2 f0 trap beside the 3 f0 trap; mims fitted to the typical curve; the
       last match coil 2.9 nH
     - 0.20 at code 2
     - 0.40 (worst corner ss_hot, 0.18)
     - 4.62 at code 2
     - 0.579, 3.505
     - -43.7 (ss_bcs)

Cause of the misses in rows 1 to 4. The driver is drawn in a column left of the tx port, and its nets carry 8 to
51 fF of wire (``signoff extract``), several times the gate load of the small code segments. On the schematic
the same chain reaches 0.36 dBm at ss_hot. The lo gate and its 42 fF net added two slow stages ahead of the
segments: at ss_bcs the first inverters of code segments 0 and 1 reached only 0.63 and 0.79 V, and the base
output was high for 31% of the period, which cost the power and raised the 2nd harmonic (row 4's run).

Fifth row. Taking the lo gate out removes its two stages and its net from the chain; the tx_on gating moves to
three static gates that make each code segment's enable, so the chain still rests in receive. lo then meets the
four nand gates on a 44 fF net from the synthesizer's buffer. The 2 f0 trap leaves the match at f0 as it was and
takes 2nd harmonic rejection from the duty cycle to the network. The mims were refitted on the measured curve of
the same run for the largest span under 0.6 dB steps. The last coil at 2.9 nH raised every code by 0.35 dB at tt
(``make txpower-curve``, code 2 from -0.10 to 0.25 dBm), so that the power trim picks code 2 there, with one code
segment running in place of two, which brings the supply under 5 mW. A floorplan with each segment's chain over
its own output devices was also drawn and extracted: it took 51 fF off the chains' middle nets but put 56 fF on
lo and made the core 586 um wide, and it gave less power at ss_hot (-0.16 dBm) for 0.1 mW less at tt, so it was
not kept.

Figures of the fifth row: ``signoff sim signoff/pemrx.toml tx`` at every corner and ``make txpower-curve``
(``txcode`` at tt), on the extracted core, 2026-12-23.
