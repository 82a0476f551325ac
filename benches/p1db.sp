pemrx switch compression in transmit, five powers one after another
* the core sits at the top level, so that its inner nodes keep their names once extracted
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice

vvss vss 0 0
vvdd vdd 0 {vdd}
vtxen drive 0 dc {vdd}

* tones start 0.2 ns in, as a sine from t = 0 stalls the first step at ss_cold

* source emf set by amplitude: 0.63246 V peak is 0 dBm available from 50 ohm
.param amplitude=0.63246
xcore1 ant1 tx1 rxsw1 lna_g1 lna_s1 lna_d1 txen1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 vdd vss sub1 pemrx_core
xboard1 rxsw1 lna_g1 lna_s1 lna_d1 out1 vdd vss sub1 pemrx_board
rtxen1 drive txen1 1k
rtrim4_1 vss trim4_1 1k
rtrim3_1 vdd trim3_1 1k
rtrim2_1 vdd trim2_1 1k
rtrim1_1 vdd trim1_1 1k
rtrim0_1 vdd trim0_1 1k
vtx1 source1 0 dc 0 sin(0 {amplitude} 2.441e9 0.2n)
rtx1 source1 tx1 50
rant1 ant1 vss 50
rout1 out1 vss 50





* reltol 1e-3 and 5 ps steps, 2 ps at 25 dBm: with the input device in rfmode 1 (nqs charge) the run
* stalls at its first step with 1e-4, at 10 ns at 85 C with 20 ps steps, and at 25 dBm and ss_cold with 5 ps
* one power a run: five cores side by side shared one time step and stalled at tt
.options method=gear reltol=1e-3
.control
set wr_singlescale
save v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1) v(ant2) v(xcore2.x1.ats) v(xcore2.x1.gts) v(xcore2.x1.ptx) v(xcore2.x1.dtx) v(xcore2.x1.gth) v(xcore2.x1.stx) v(xcore2.x1.ars) v(xcore2.x1.grs) v(xcore2.x1.prx) v(xcore2.x1.drx) v(xcore2.x1.grh) v(xcore2.x1.srx) v(sub2) v(ant3) v(xcore3.x1.ats) v(xcore3.x1.gts) v(xcore3.x1.ptx) v(xcore3.x1.dtx) v(xcore3.x1.gth) v(xcore3.x1.stx) v(xcore3.x1.ars) v(xcore3.x1.grs) v(xcore3.x1.prx) v(xcore3.x1.drx) v(xcore3.x1.grh) v(xcore3.x1.srx) v(sub3) v(ant4) v(xcore4.x1.ats) v(xcore4.x1.gts) v(xcore4.x1.ptx) v(xcore4.x1.dtx) v(xcore4.x1.gth) v(xcore4.x1.stx) v(xcore4.x1.ars) v(xcore4.x1.grs) v(xcore4.x1.prx) v(xcore4.x1.drx) v(xcore4.x1.grh) v(xcore4.x1.srx) v(sub4) v(ant5) v(xcore5.x1.ats) v(xcore5.x1.gts) v(xcore5.x1.ptx) v(xcore5.x1.dtx) v(xcore5.x1.gth) v(xcore5.x1.stx) v(xcore5.x1.ars) v(xcore5.x1.grs) v(xcore5.x1.prx) v(xcore5.x1.drx) v(xcore5.x1.grh) v(xcore5.x1.srx) v(sub5)
tran 20p 16n 0 5p
wrdata p1db1.txt v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
alterparam amplitude = 1.1247
reset
tran 20p 16n 0 5p
wrdata p1db2.txt v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
alterparam amplitude = 3.5566
reset
tran 20p 16n 0 5p
wrdata p1db3.txt v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
alterparam amplitude = 6.3246
reset
tran 20p 16n 0 5p
wrdata p1db4.txt v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
alterparam amplitude = 11.247
reset
tran 20p 16n 0 2p
wrdata p1db5.txt v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
.endc
.end
