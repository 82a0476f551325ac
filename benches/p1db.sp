pemrx switch compression in transmit, five powers side by side
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice

vvss vss 0 0
vvdd vdd 0 {vdd}
vtxen drive 0 dc {vdd}

* tones start 0.2 ns in, as a sine from t = 0 stalls the first step at ss_cold

* 0 dBm available
xdut1 ant1 tx1 out1 txen1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 vdd vss pemrx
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
xdut2 ant2 tx2 out2 txen2 trim4_2 trim3_2 trim2_2 trim1_2 trim0_2 vdd vss pemrx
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
xdut3 ant3 tx3 out3 txen3 trim4_3 trim3_3 trim2_3 trim1_3 trim0_3 vdd vss pemrx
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
xdut4 ant4 tx4 out4 txen4 trim4_4 trim3_4 trim2_4 trim1_4 trim0_4 vdd vss pemrx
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
xdut5 ant5 tx5 out5 txen5 trim4_5 trim3_5 trim2_5 trim1_5 trim0_5 vdd vss pemrx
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

.options method=gear reltol=1e-4
.control
set wr_singlescale
save v(ant1) v(xdut1.xcore.x1.ats) v(xdut1.xcore.x1.gts) v(xdut1.xcore.x1.ptx) v(xdut1.xcore.x1.dtx) v(xdut1.xcore.x1.gth) v(xdut1.xcore.x1.stx) v(xdut1.xcore.x1.ars) v(xdut1.xcore.x1.grs) v(xdut1.xcore.x1.prx) v(xdut1.xcore.x1.drx) v(xdut1.xcore.x1.grh) v(xdut1.xcore.x1.srx) v(xdut1.sub) v(ant2) v(xdut2.xcore.x1.ats) v(xdut2.xcore.x1.gts) v(xdut2.xcore.x1.ptx) v(xdut2.xcore.x1.dtx) v(xdut2.xcore.x1.gth) v(xdut2.xcore.x1.stx) v(xdut2.xcore.x1.ars) v(xdut2.xcore.x1.grs) v(xdut2.xcore.x1.prx) v(xdut2.xcore.x1.drx) v(xdut2.xcore.x1.grh) v(xdut2.xcore.x1.srx) v(xdut2.sub) v(ant3) v(xdut3.xcore.x1.ats) v(xdut3.xcore.x1.gts) v(xdut3.xcore.x1.ptx) v(xdut3.xcore.x1.dtx) v(xdut3.xcore.x1.gth) v(xdut3.xcore.x1.stx) v(xdut3.xcore.x1.ars) v(xdut3.xcore.x1.grs) v(xdut3.xcore.x1.prx) v(xdut3.xcore.x1.drx) v(xdut3.xcore.x1.grh) v(xdut3.xcore.x1.srx) v(xdut3.sub) v(ant4) v(xdut4.xcore.x1.ats) v(xdut4.xcore.x1.gts) v(xdut4.xcore.x1.ptx) v(xdut4.xcore.x1.dtx) v(xdut4.xcore.x1.gth) v(xdut4.xcore.x1.stx) v(xdut4.xcore.x1.ars) v(xdut4.xcore.x1.grs) v(xdut4.xcore.x1.prx) v(xdut4.xcore.x1.drx) v(xdut4.xcore.x1.grh) v(xdut4.xcore.x1.srx) v(xdut4.sub) v(ant5) v(xdut5.xcore.x1.ats) v(xdut5.xcore.x1.gts) v(xdut5.xcore.x1.ptx) v(xdut5.xcore.x1.dtx) v(xdut5.xcore.x1.gth) v(xdut5.xcore.x1.stx) v(xdut5.xcore.x1.ars) v(xdut5.xcore.x1.grs) v(xdut5.xcore.x1.prx) v(xdut5.xcore.x1.drx) v(xdut5.xcore.x1.grh) v(xdut5.xcore.x1.srx) v(xdut5.sub)
tran 20p 16n 0 20p
wrdata p1db1.txt v(ant1) v(xdut1.xcore.x1.ats) v(xdut1.xcore.x1.gts) v(xdut1.xcore.x1.ptx) v(xdut1.xcore.x1.dtx) v(xdut1.xcore.x1.gth) v(xdut1.xcore.x1.stx) v(xdut1.xcore.x1.ars) v(xdut1.xcore.x1.grs) v(xdut1.xcore.x1.prx) v(xdut1.xcore.x1.drx) v(xdut1.xcore.x1.grh) v(xdut1.xcore.x1.srx) v(xdut1.sub)
wrdata p1db2.txt v(ant2) v(xdut2.xcore.x1.ats) v(xdut2.xcore.x1.gts) v(xdut2.xcore.x1.ptx) v(xdut2.xcore.x1.dtx) v(xdut2.xcore.x1.gth) v(xdut2.xcore.x1.stx) v(xdut2.xcore.x1.ars) v(xdut2.xcore.x1.grs) v(xdut2.xcore.x1.prx) v(xdut2.xcore.x1.drx) v(xdut2.xcore.x1.grh) v(xdut2.xcore.x1.srx) v(xdut2.sub)
wrdata p1db3.txt v(ant3) v(xdut3.xcore.x1.ats) v(xdut3.xcore.x1.gts) v(xdut3.xcore.x1.ptx) v(xdut3.xcore.x1.dtx) v(xdut3.xcore.x1.gth) v(xdut3.xcore.x1.stx) v(xdut3.xcore.x1.ars) v(xdut3.xcore.x1.grs) v(xdut3.xcore.x1.prx) v(xdut3.xcore.x1.drx) v(xdut3.xcore.x1.grh) v(xdut3.xcore.x1.srx) v(xdut3.sub)
wrdata p1db4.txt v(ant4) v(xdut4.xcore.x1.ats) v(xdut4.xcore.x1.gts) v(xdut4.xcore.x1.ptx) v(xdut4.xcore.x1.dtx) v(xdut4.xcore.x1.gth) v(xdut4.xcore.x1.stx) v(xdut4.xcore.x1.ars) v(xdut4.xcore.x1.grs) v(xdut4.xcore.x1.prx) v(xdut4.xcore.x1.drx) v(xdut4.xcore.x1.grh) v(xdut4.xcore.x1.srx) v(xdut4.sub)
wrdata p1db5.txt v(ant5) v(xdut5.xcore.x1.ats) v(xdut5.xcore.x1.gts) v(xdut5.xcore.x1.ptx) v(xdut5.xcore.x1.dtx) v(xdut5.xcore.x1.gth) v(xdut5.xcore.x1.stx) v(xdut5.xcore.x1.ars) v(xdut5.xcore.x1.grs) v(xdut5.xcore.x1.prx) v(xdut5.xcore.x1.drx) v(xdut5.xcore.x1.grh) v(xdut5.xcore.x1.srx) v(xdut5.sub)
.endc
.end
