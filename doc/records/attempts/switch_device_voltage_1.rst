switch_device_voltage, attempt 1: the specified bias on the first floorplan
===========================================================================

Case
   The specified bias puts the off series channel at the supply with its gate at ground, and the on series
   gate at the supply with its channel at 0 V. At 5 dBm the off series device then sees vdd + (1 - f) V_A from
   drain to body, and the on series device vdd + (g - f) V_A from gate to body, where V_A is the swing at the
   antenna-side node, g the part of it that the floating gate follows (near 1) and f the part that the
   substrate follows.

Change
   The series channels are fed through one 200 kohm rhigh each from the other arm's driver, the gates through
   20 kohm straight from the drivers, and the 96 fF substrate MIM is taken out, because more capacitance from
   sub to vss lowers f. The routing is the first floorplan's (commit ccb7bd1).

Run and figure
   ``signoff sim signoff/pemrx.toml p1db --corner ff_cold`` on ccb7bd1 (extracted core): 1.6227 V, from gate to
   body of the on tx series device. The switch bench on the same netlist: 1.218 dB of loss and 26.46 dB of
   isolation at tt, 1.312 dB and 25.45 dB at ss_bcs.

Verdict
   Unmet by 0.023 V at ff_cold.
