pemrx switch compression in transmit, five powers side by side
* the core sits at the top level, so that its inner nodes keep their names once extracted
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice

vvss vss 0 0
vvdd vdd 0 {vdd}
vtxen drive 0 dc {vdd}

* tones start 0.2 ns in, as a sine from t = 0 stalls the first step at ss_cold

* 0 dBm available
xcore1 ant1 tx1 rxsw1 lna_g1 lna_s1 lna_d1 txen1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 vdd vss sub1 pemrx_core
xboard1 rxsw1 lna_g1 lna_s1 lna_d1 out1 vdd vss sub1 pemrx_board
rtxen1 drive txen1 1k
rtrim4_1 vss trim4_1 1k
rtrim3_1 vdd trim3_1 1k
rtrim2_1 vdd trim2_1 1k
rtrim1_1 vdd trim1_1 1k
rtrim0_1 vdd trim0_1 1k
vtx1 source1 0 dc 0 sin(0 0.63246 2.441e9 0.2n)
rtx1 source1 tx1 50
rant1 ant1 vss 50
rout1 out1 vss 50

* 5 dBm available
xcore2 ant2 tx2 rxsw2 lna_g2 lna_s2 lna_d2 txen2 trim4_2 trim3_2 trim2_2 trim1_2 trim0_2 vdd vss sub2 pemrx_core
xboard2 rxsw2 lna_g2 lna_s2 lna_d2 out2 vdd vss sub2 pemrx_board
rtxen2 drive txen2 1k
rtrim4_2 vss trim4_2 1k
rtrim3_2 vdd trim3_2 1k
rtrim2_2 vdd trim2_2 1k
rtrim1_2 vdd trim1_2 1k
rtrim0_2 vdd trim0_2 1k
vtx2 source2 0 dc 0 sin(0 1.1247 2.441e9 0.2n)
rtx2 source2 tx2 50
rant2 ant2 vss 50
rout2 out2 vss 50

* 15 dBm available
xcore3 ant3 tx3 rxsw3 lna_g3 lna_s3 lna_d3 txen3 trim4_3 trim3_3 trim2_3 trim1_3 trim0_3 vdd vss sub3 pemrx_core
xboard3 rxsw3 lna_g3 lna_s3 lna_d3 out3 vdd vss sub3 pemrx_board
rtxen3 drive txen3 1k
rtrim4_3 vss trim4_3 1k
rtrim3_3 vdd trim3_3 1k
rtrim2_3 vdd trim2_3 1k
rtrim1_3 vdd trim1_3 1k
rtrim0_3 vdd trim0_3 1k
vtx3 source3 0 dc 0 sin(0 3.5566 2.441e9 0.2n)
rtx3 source3 tx3 50
rant3 ant3 vss 50
rout3 out3 vss 50

* 20 dBm available
xcore4 ant4 tx4 rxsw4 lna_g4 lna_s4 lna_d4 txen4 trim4_4 trim3_4 trim2_4 trim1_4 trim0_4 vdd vss sub4 pemrx_core
xboard4 rxsw4 lna_g4 lna_s4 lna_d4 out4 vdd vss sub4 pemrx_board
rtxen4 drive txen4 1k
rtrim4_4 vss trim4_4 1k
rtrim3_4 vdd trim3_4 1k
rtrim2_4 vdd trim2_4 1k
rtrim1_4 vdd trim1_4 1k
rtrim0_4 vdd trim0_4 1k
vtx4 source4 0 dc 0 sin(0 6.3246 2.441e9 0.2n)
rtx4 source4 tx4 50
rant4 ant4 vss 50
rout4 out4 vss 50

* 25 dBm available
xcore5 ant5 tx5 rxsw5 lna_g5 lna_s5 lna_d5 txen5 trim4_5 trim3_5 trim2_5 trim1_5 trim0_5 vdd vss sub5 pemrx_core
xboard5 rxsw5 lna_g5 lna_s5 lna_d5 out5 vdd vss sub5 pemrx_board
rtxen5 drive txen5 1k
rtrim4_5 vss trim4_5 1k
rtrim3_5 vdd trim3_5 1k
rtrim2_5 vdd trim2_5 1k
rtrim1_5 vdd trim1_5 1k
rtrim0_5 vdd trim0_5 1k
vtx5 source5 0 dc 0 sin(0 11.247 2.441e9 0.2n)
rtx5 source5 tx5 50
rant5 ant5 vss 50
rout5 out5 vss 50

* reltol 1e-3 and a 10 ps step: with the input device in rfmode 1 (nqs charge) the run stalls
* at its first step with 1e-4, and at 10 ns at 85 C with 20 ps steps
.options method=gear reltol=1e-3
.control
set wr_singlescale
save v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1) v(ant2) v(xcore2.x1.ats) v(xcore2.x1.gts) v(xcore2.x1.ptx) v(xcore2.x1.dtx) v(xcore2.x1.gth) v(xcore2.x1.stx) v(xcore2.x1.ars) v(xcore2.x1.grs) v(xcore2.x1.prx) v(xcore2.x1.drx) v(xcore2.x1.grh) v(xcore2.x1.srx) v(sub2) v(ant3) v(xcore3.x1.ats) v(xcore3.x1.gts) v(xcore3.x1.ptx) v(xcore3.x1.dtx) v(xcore3.x1.gth) v(xcore3.x1.stx) v(xcore3.x1.ars) v(xcore3.x1.grs) v(xcore3.x1.prx) v(xcore3.x1.drx) v(xcore3.x1.grh) v(xcore3.x1.srx) v(sub3) v(ant4) v(xcore4.x1.ats) v(xcore4.x1.gts) v(xcore4.x1.ptx) v(xcore4.x1.dtx) v(xcore4.x1.gth) v(xcore4.x1.stx) v(xcore4.x1.ars) v(xcore4.x1.grs) v(xcore4.x1.prx) v(xcore4.x1.drx) v(xcore4.x1.grh) v(xcore4.x1.srx) v(sub4) v(ant5) v(xcore5.x1.ats) v(xcore5.x1.gts) v(xcore5.x1.ptx) v(xcore5.x1.dtx) v(xcore5.x1.gth) v(xcore5.x1.stx) v(xcore5.x1.ars) v(xcore5.x1.grs) v(xcore5.x1.prx) v(xcore5.x1.drx) v(xcore5.x1.grh) v(xcore5.x1.srx) v(sub5)
tran 20p 16n 0 10p
wrdata p1db1.txt v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
wrdata p1db2.txt v(ant2) v(xcore2.x1.ats) v(xcore2.x1.gts) v(xcore2.x1.ptx) v(xcore2.x1.dtx) v(xcore2.x1.gth) v(xcore2.x1.stx) v(xcore2.x1.ars) v(xcore2.x1.grs) v(xcore2.x1.prx) v(xcore2.x1.drx) v(xcore2.x1.grh) v(xcore2.x1.srx) v(sub2)
wrdata p1db3.txt v(ant3) v(xcore3.x1.ats) v(xcore3.x1.gts) v(xcore3.x1.ptx) v(xcore3.x1.dtx) v(xcore3.x1.gth) v(xcore3.x1.stx) v(xcore3.x1.ars) v(xcore3.x1.grs) v(xcore3.x1.prx) v(xcore3.x1.drx) v(xcore3.x1.grh) v(xcore3.x1.srx) v(sub3)
wrdata p1db4.txt v(ant4) v(xcore4.x1.ats) v(xcore4.x1.gts) v(xcore4.x1.ptx) v(xcore4.x1.dtx) v(xcore4.x1.gth) v(xcore4.x1.stx) v(xcore4.x1.ars) v(xcore4.x1.grs) v(xcore4.x1.prx) v(xcore4.x1.drx) v(xcore4.x1.grh) v(xcore4.x1.srx) v(sub4)
wrdata p1db5.txt v(ant5) v(xcore5.x1.ats) v(xcore5.x1.gts) v(xcore5.x1.ptx) v(xcore5.x1.dtx) v(xcore5.x1.gth) v(xcore5.x1.stx) v(xcore5.x1.ars) v(xcore5.x1.grs) v(xcore5.x1.prx) v(xcore5.x1.drx) v(xcore5.x1.grh) v(xcore5.x1.srx) v(sub5)
.endc
.end
