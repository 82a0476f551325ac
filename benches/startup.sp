pemrx reference start-up, slow supply ramp and zero-current start
.include ../cells/pemrx_core.spice
.include code_pins.spice

vvss vss 0 0

* normal operating point from op with ramped = 0, then a 100 us ramp from 0 V
.param ramped=0
bsupply vsource 0 v = ramped > 0.5 ? {vdd} * min(1, time / 100u) : {vdd}
* 0.1 ohm of bond and package: with the source alone on vcore the deck stopped on a time step too small when
* the hold came in, at ff_hot and at the crossing ss_bcs, on the source's branch or the lna's cascode node
rsupply vsource vcore 0.1

xdut ant tx rxsw lna_g vss vcore vss trim4 trim3 trim2 trim1 trim0 vss txp2 txp1 txp0 drv vcore vss sub pemrx_core
* the code pins from the board's supply ahead of the 0.1 ohm
xgain vsource vss trim4 trim3 trim2 trim1 trim0 gain_pins code={gain_code}
xpower vsource vss txp2 txp1 txp0 power_pins code={power_code}
rant ant vss 50
rtx tx vss 50
rrxsw rxsw vss 50
rsub sub vss 1.5k

* zero-current start: the loop held off from 130 us at full supply, released at 135.1 us
* leakage alone starts the loop 5 to 8 us after release at tt, so the start is judged 2 us after it
xholdn xdut.x5.ngate holdn vss vss sg13_lv_nmos w=2u l=0.13u
xholdp xdut.x5.pgate holdp vcore vcore sg13_lv_pmos w=4u l=0.13u
vholdn holdn 0 pwl(0 0 130u 0 131u {vdd} 135u {vdd} 135.1u 0)
vholdp holdp 0 pwl(0 {vdd} 130u {vdd} 131u 0 135u 0 135.1u {vdd})

* rshunt gives the driver's nand stacks, which float with lo and the enables low, a path to ground: without
* it the ramp stopped on a time step too small at ss_bcs with the start-up devices taken out
* the default solver, as klu stopped on a time step too small at ss_bcs when the hold came in
* trtol 1 in place of 7: with the default the deck stopped on a time step too small at ff_hot or ss_cold where
* the hold came in or went, and the no_startup fault's copy at tt, ss_hot and ff_cold
.options method=gear reltol=1e-4 rshunt=1e12 trtol=1
.control
op
let normal = v(xdut.x5.nres)
alterparam ramped = 1
reset
* 50 ns steps: with 200 ns, and with 100 ns once the switch mims grew to 75 um, the no_startup fault's copy
* stopped at ss_bcs on a time step too small
tran 50n 137.1u
meas tran ramp find v(xdut.x5.nres) at=130u
meas tran held find v(xdut.x5.nres) at=135u
meas tran zero find v(xdut.x5.nres) at=137.1u
let ramp_ratio = ramp / op1.normal
let held_ratio = held / op1.normal
let zero_ratio = zero / op1.normal
echo "ramp_ratio = $&ramp_ratio" > startup.txt
echo "held_ratio = $&held_ratio" >> startup.txt
echo "zero_ratio = $&zero_ratio" >> startup.txt
.endc
.end
