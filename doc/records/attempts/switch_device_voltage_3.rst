switch_device_voltage, attempt 3: on gates at 0.95 vdd with an 8 um substrate MIM
=================================================================================

Case
   Attempts 1 and 2 left the on gates following the channel swing up to a gate-to-body voltage past the kit's
   1.6 V at ff_cold and 5 dBm.

Change
   The on gates are held at 0.95 vdd by a 400 kohm rhigh to vss against their 20 kohm feed (xrgtslow,
   xrgthlow and the rx pair in cells/trsw.spice), with an 8 um MIM from sub to vss (xcsub), on top of attempt 1
   (commit 50169ee, the design as it stands).

Run and figure
   ``signoff sim signoff/pemrx.toml p1db --corner ff_cold`` on the schematic gave 1.5836 V. The extracted core
   gives 1.6161 V at ff_cold, from drain to body of the off rx series device, in ``signoff run
   signoff/pemrx.toml`` (``.ci/run`` on clean clones of 5cb40a7 and 215d289). The transmit sweep ``make
   p1db-full`` (doc/records/p1db_full.csv, 2026-12-23, extracted core) places the first crossing of 1.6 V at
   4.51 dBm at ff_cold and 7.61 dBm at tt.

Verdict
   Met on the schematic, unmet by 0.016 V on the extracted core at ff_cold; tt, ss_hot, ss_cold and ss_bcs are
   met. The row stays printed as unmet with its best figure.
