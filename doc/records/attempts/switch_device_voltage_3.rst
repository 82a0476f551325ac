switch_device_voltage, attempt 3: capacitance from the antenna-side nodes to sub
================================================================================

Case
   Attempt 2 meets the loss and isolation rows of the floorplan and leaves f lower than attempt 1, so the
   device voltage grew.

Change
   A capacitor from each series device's antenna-side node (ats and ars) to sub raises f. It was tried as a
   trial on the extracted netlist of attempt 2 with the plate, with 150 fF and 300 fF on each node, standing
   in for a MIM of that size.

Run and figure
   The p1db deck at ff_cold and the switch deck at tt and ss_bcs, as signoff wrote them for the merged
   floorplan, run in ngspice with the two capacitors added to the extracted core. 150 fF: 1.6405 V at ff_cold,
   1.138 dB and 29.12 dB at tt, 1.236 dB and 28.18 dB at ss_bcs. 300 fF: 1.6065 V, 1.261 dB and 28.46 dB at tt,
   1.363 dB and 27.53 dB at ss_bcs.

Verdict
   Still unmet at 300 fF, where the loss row (at most 1.10 dB) and the isolation row (at least 29 dB) are both
   missed. Within the specified bias, f that meets 1.6 V at 5 dBm and ff_cold costs more loss and isolation than
   the floorplan's rows allow. The row stands as out of reach, and the switch's rating is stated as a transmit
   power instead.
