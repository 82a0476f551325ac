switch_device_voltage, attempt 2: the rf floorplan
==================================================

Case
   Attempt 1 left f near 0.37 at ff_cold and 5 dBm, and the first floorplan's routing put about 42 fF across
   each series device and 8 to 37 fF from each RF node to sub.

Change
   The switch is drawn as an rf floorplan (layout/pemrx_core.py): ports on the core's bottom edge, each series
   device between its two MIMs with drain and source brought out on opposite sides, each shunt beside its
   port-side MIM, one ring for each device, and the bias and gate resistors beside the device taps on vss's
   substrate (under DIGITALID), so that their bodies leave sub. Two variants were run. In the first, nothing
   else holds sub. In the second, a metal1 plate on vss over the substrate beside each port column adds about
   330 fF from sub to vss, which holds sub still against the tx swing.

Run and figure
   ``signoff sim signoff/pemrx.toml p1db --corner ff_cold`` and ``switch --corner tt,ss_bcs`` on the extracted
   core. Without the plate: 1.654 V, from gate to body of the on tx series device, with 0.954 dB and 29.13 dB at
   tt and 1.045 dB and 28.16 dB at ss_bcs. With the plate (merge of the floorplan, 2026-12-23): 1.6867 V from
   gate to body of the on tx series device and 1.640 V from drain to body of the off rx series device, with
   0.989 dB and 30.13 dB at tt and 1.082 dB and 29.17 dB at ss_bcs.

   The switch MIMs then grew from 70 to 75 um for the loss at the ff_hot crossing, which gave 1.6813 V at
   ff_cold in the same bench (commit 7c4c8b9).

Verdict
   Unmet at ff_cold by 0.054 V without the plate and 0.087 V with it, 0.081 V with the 75 um MIMs. The isolation row (at least 29 dB) needs
   the plate, since the tx swing reaches the rx port through sub: tying sub to vss in the extracted netlist
   gives 8.6 dB more isolation and 0.30 dB more loss. The design keeps the plate.
