switch_device_voltage, attempt 1: off shunt channels at half supply
===================================================================

Case
   At ff_cold and 5 dBm in transmit the tx shunt reached 1.6487 V from source to body on the schematic
   (``signoff sim signoff/pemrx.toml p1db --corner ff_cold``), against the kit's 1.6 V. Its drain carries the
   full port swing while its channel sat at vdd.

Change
   The off shunt channels were biased at half supply through two 400 kohm halves (xrdtx and xrdtxlow, xrstx and
   xrstxlow in cells/trsw.spice), so that the channel sits midway and the swing shares the two sides.

Run and figure
   The ff_cold p1db deck, cut to its 5 dBm copy and run in ngspice directly on the schematic. The deck was a
   hand-run copy and is not kept. The largest device voltage fell to 1.6116 V, then set by the on gates and the
   source to body of the off series device. The change is kept in the design (commit 50169ee).

Verdict
   Unmet by 0.012 V on the schematic.
