switch_device_voltage, attempt 2: a substrate MIM
=================================================

Case
   With the shunt channels at half supply (attempt 1) the largest device voltage at ff_cold and 5 dBm was
   1.6116 V on the schematic, with the substrate swinging by about 0.31 V through R_body.

Change
   A MIM from sub to vss of 6 to 16 um a side, to hold the substrate still.

Run and figure
   The same hand-run 5 dBm copy of the ff_cold p1db deck on the schematic, which is not kept. The largest device
   voltage rose to 1.624 to 1.677 V over that range, as the on series gate then moved against a quieter
   substrate. A substrate MIM alone made the case worse.

Verdict
   Unmet; the MIM was kept only in the combination of attempt 3.
