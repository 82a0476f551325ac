.subckt txdrv lo en txp2 txp1 txp0 drv vdd vss

* lo gate, so that the chain rests while en is low
xpg1 lo_nand lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpg2 lo_nand en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xng1 lo_nand lo lo_stack vss sg13_lv_nmos w=1u l=0.13u ng=1
xng2 lo_stack en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpx lo_gated lo_nand vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnx lo_gated lo_nand vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* segments of 100, 7, 14 and 29 units: nand with the segment's enable, two inverters, output inverter;
* a segment that is off holds drv low, so it loads the output as a divider

* base segment, on with en
xpab base_nand lo_gated vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=2
xpbb base_nand en vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=2
xnab base_nand lo_gated base_stack vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xnbb base_stack en vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xpcb base_drive base_nand vdd vdd sg13_lv_pmos w=6.00u l=0.13u ng=3
xncb base_drive base_nand vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xpdb base_gate base_drive vdd vdd sg13_lv_pmos w=24.00u l=0.13u ng=12
xndb base_gate base_drive vss vss sg13_lv_nmos w=12.00u l=0.13u ng=6
xpob drv base_gate vdd vdd sg13_lv_pmos w=96.00u l=0.13u ng=48
xnob drv base_gate vss vss sg13_lv_nmos w=48.00u l=0.13u ng=24

* code segment 0, on with txp0
xpa0 code0_nand lo_gated vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xpb0 code0_nand txp0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xna0 code0_nand lo_gated code0_stack vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xnb0 code0_stack txp0 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpc0 code0_drive code0_nand vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xnc0 code0_drive code0_nand vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpd0 code0_gate code0_drive vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1
xnd0 code0_gate code0_drive vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xpo0 drv code0_gate vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=4
xno0 drv code0_gate vss vss sg13_lv_nmos w=3.36u l=0.13u ng=2

* code segment 1, on with txp1
xpa1 code1_nand lo_gated vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xpb1 code1_nand txp1 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xna1 code1_nand lo_gated code1_stack vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xnb1 code1_stack txp1 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpc1 code1_drive code1_nand vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xnc1 code1_drive code1_nand vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpd1 code1_gate code1_drive vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2
xnd1 code1_gate code1_drive vss vss sg13_lv_nmos w=1.68u l=0.13u ng=1
xpo1 drv code1_gate vdd vdd sg13_lv_pmos w=13.44u l=0.13u ng=7
xno1 drv code1_gate vss vss sg13_lv_nmos w=6.72u l=0.13u ng=4

* code segment 2, on with txp2
xpa2 code2_nand lo_gated vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1
xpb2 code2_nand txp2 vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1
xna2 code2_nand lo_gated code2_stack vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xnb2 code2_stack txp2 vss vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xpc2 code2_drive code2_nand vdd vdd sg13_lv_pmos w=1.74u l=0.13u ng=1
xnc2 code2_drive code2_nand vss vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xpd2 code2_gate code2_drive vdd vdd sg13_lv_pmos w=6.96u l=0.13u ng=4
xnd2 code2_gate code2_drive vss vss sg13_lv_nmos w=3.48u l=0.13u ng=2
xpo2 drv code2_gate vdd vdd sg13_lv_pmos w=27.84u l=0.13u ng=14
xno2 drv code2_gate vss vss sg13_lv_nmos w=13.92u l=0.13u ng=7
.ends txdrv
