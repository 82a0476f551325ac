Transmit driver sizings on the extracted core
=============================================

Each sizing was drawn by ``layout/pemrx_core.py`` with DRC 0 and an LVS match, extracted, and run with
``signoff sim signoff/pemrx.toml tx`` and ``txcode`` (2026-12-23). Antenna power is at the code that the power
trim picks, worst of the three channels; supply is at tt.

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
   * - second row's sizes with every stage before the output 1.4 times wider (the design as it stands)
     - 0.32
     - -2.49
     - 5.42
     - 0.596, 3.486
     - -19.4 (ss_bcs)

Cause. The driver is drawn in a column left of the tx port, and its nets carry 8 to 51 fF of wire
(``signoff extract``), several times the gate load of the small code segments. On the schematic the same chain
reaches 0.36 dBm at ss_hot. A chain fast enough at ss and 1.08 V costs supply at tt, and its duty cycle then
drifts at the slow corners. The next step is a shorter driver floorplan, the code segments' front stages beside
their output devices, before the chain is sized again on the extracted core.
