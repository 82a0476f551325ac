.subckt txdrv lo en txp2 txp1 txp0 drv vdd vss

* lo gate, so that the chain rests while en is low
xpg1 lob lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpg2 lob en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xng1 lob lo ng vss sg13_lv_nmos w=1u l=0.13u ng=1
xng2 ng en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpx x lob vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnx x lob vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* segments of 100, 7, 14 and 29 units: nand with the segment's enable, two inverters, output inverter;
* a segment that is off holds drv low, so it loads the output as a divider

* segment b
xpab yb x vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=2
xpbb yb en vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=2
xnab yb x nb vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xnbb nb en vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xpcb zb yb vdd vdd sg13_lv_pmos w=6.00u l=0.13u ng=3
xncb zb yb vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xpdb gb zb vdd vdd sg13_lv_pmos w=24.00u l=0.13u ng=12
xndb gb zb vss vss sg13_lv_nmos w=12.00u l=0.13u ng=6
xpob drv gb vdd vdd sg13_lv_pmos w=96.00u l=0.13u ng=48
xnob drv gb vss vss sg13_lv_nmos w=48.00u l=0.13u ng=24

* segment 0
xpa0 y0 x vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xpb0 y0 txp0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xna0 y0 x n0 vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xnb0 n0 txp0 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpc0 z0 y0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xnc0 z0 y0 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpd0 g0 z0 vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1
xnd0 g0 z0 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xpo0 drv g0 vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=4
xno0 drv g0 vss vss sg13_lv_nmos w=3.36u l=0.13u ng=2

* segment 1
xpa1 y1 x vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xpb1 y1 txp1 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xna1 y1 x n1 vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xnb1 n1 txp1 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpc1 z1 y1 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xnc1 z1 y1 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpd1 g1 z1 vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2
xnd1 g1 z1 vss vss sg13_lv_nmos w=1.68u l=0.13u ng=1
xpo1 drv g1 vdd vdd sg13_lv_pmos w=13.44u l=0.13u ng=7
xno1 drv g1 vss vss sg13_lv_nmos w=6.72u l=0.13u ng=4

* segment 2
xpa2 y2 x vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1
xpb2 y2 txp2 vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1
xna2 y2 x n2 vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xnb2 n2 txp2 vss vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xpc2 z2 y2 vdd vdd sg13_lv_pmos w=1.74u l=0.13u ng=1
xnc2 z2 y2 vss vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xpd2 g2 z2 vdd vdd sg13_lv_pmos w=6.96u l=0.13u ng=4
xnd2 g2 z2 vss vss sg13_lv_nmos w=3.48u l=0.13u ng=2
xpo2 drv g2 vdd vdd sg13_lv_pmos w=27.84u l=0.13u ng=14
xno2 drv g2 vss vss sg13_lv_nmos w=13.92u l=0.13u ng=7
.ends txdrv
