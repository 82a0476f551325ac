pemrx switch compression in transmit, one power a run
* the core sits at the top level, so that its inner nodes keep their names once extracted
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

* power_dbm has no default: each run takes it from signoff sim --at, and the post checks the emf
.param amplitude={0.632456 * pow(10, power_dbm / 20)}
.param maxstep={power_dbm > 23.5 ? 2e-12 : 5e-12}

vvss vss 0 0
vvdd vdd 0 {vdd}
vtxen drive 0 dc {vdd}

xcore1 ant1 tx1 rxsw1 lna_g1 lna_s1 lna_d1 txen1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 lo1 txp2_1 txp1_1 txp0_1 drv1 vdd vss sub1 pemrx_core
xboard1 rxsw1 lna_g1 lna_s1 lna_d1 out1 drv1 pa1 vdd vss sub1 pemrx_board
* lo held still through the synthesizer's 300 ohm, pa into 50 ohm, the codes set at test
rlo1 vss lo1 300
rpa1 pa1 vss 50
rtxen1 drive txen1 1k
xgain1 vdd vss trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 gain_pins code={gain_code}
xpower1 vdd vss txp2_1 txp1_1 txp0_1 power_pins code={power_code}

* tone starts 0.2 ns in, as in the p1db deck
vtx1 source1 0 dc 0 sin(0 {amplitude} 2.441e9 0.2n)
rtx1 source1 tx1 50
rant1 ant1 vss 50
rout1 out1 vss 50

* reltol 1e-3 and 5 ps steps, as the p1db deck needs with the input fingers in rfmode 1; 2 ps from 24 dBm,
* where 5 ps stalls at ss_cold and ss_bcs
* rshunt gives the nodes that float in transmit a path to ground, as in the compression deck
.options method=gear reltol=1e-3 rshunt=1e12
.tran 20p 16n 0 {maxstep}

.control
set wr_singlescale
save v(source1) v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
run
wrdata p1db_full.txt v(source1) v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
.endc
.end
