.subckt txdrv lo en txp2 txp1 txp0 drv vdd vss

* lo gate, so that the chain rests while en is low
xpg1 lo_nand lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpg2 lo_nand en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xng1 lo_nand lo lo_stack vss sg13_lv_nmos w=1u l=0.13u ng=1
xng2 lo_stack en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpx lo_gated lo_nand vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnx lo_gated lo_nand vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* segments: nand with the segment's enable, two inverters, output inverter, then the segment's mim onto drv
* an off segment holds its plate low, so its mim divides the output as in a switched-capacitor stage;
* joined to drv directly, an off segment's pull-down would take current from the on pull-ups (4 to 6 mW at tt)

* base segment, on with en
xpab base_nand lo_gated vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=2
xpbb base_nand en vdd vdd sg13_lv_pmos w=3.00u l=0.13u ng=2
xnab base_nand lo_gated base_stack vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xnbb base_stack en vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xpcb base_drive base_nand vdd vdd sg13_lv_pmos w=6.00u l=0.13u ng=3
xncb base_drive base_nand vss vss sg13_lv_nmos w=3.00u l=0.13u ng=2
xpdb base_gate base_drive vdd vdd sg13_lv_pmos w=24.00u l=0.13u ng=12
xndb base_gate base_drive vss vss sg13_lv_nmos w=12.00u l=0.13u ng=6
xpob base_out base_gate vdd vdd sg13_lv_pmos w=96.00u l=0.13u ng=48
xnob base_out base_gate vss vss sg13_lv_nmos w=48.00u l=0.13u ng=24
xcb drv base_out cap_cmim w=21.08u l=21.08u

* code segment 0, on with txp0
xpa0 code0_nand lo_gated vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xpb0 code0_nand txp0 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xna0 code0_nand lo_gated code0_stack vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xnb0 code0_stack txp0 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpc0 code0_drive code0_nand vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xnc0 code0_drive code0_nand vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpd0 code0_gate code0_drive vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=1
xnd0 code0_gate code0_drive vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xpo0 code0_out code0_gate vdd vdd sg13_lv_pmos w=6.72u l=0.13u ng=4
xno0 code0_out code0_gate vss vss sg13_lv_nmos w=3.36u l=0.13u ng=2
xc0 drv code0_out cap_cmim w=5.58u l=5.58u

* code segment 1, on with txp1
xpa1 code1_nand lo_gated vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xpb1 code1_nand txp1 vdd vdd sg13_lv_pmos w=0.50u l=0.13u ng=1
xna1 code1_nand lo_gated code1_stack vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xnb1 code1_stack txp1 vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpc1 code1_drive code1_nand vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
xnc1 code1_drive code1_nand vss vss sg13_lv_nmos w=0.50u l=0.13u ng=1
xpd1 code1_gate code1_drive vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2
xnd1 code1_gate code1_drive vss vss sg13_lv_nmos w=1.68u l=0.13u ng=1
xpo1 code1_out code1_gate vdd vdd sg13_lv_pmos w=13.44u l=0.13u ng=7
xno1 code1_out code1_gate vss vss sg13_lv_nmos w=6.72u l=0.13u ng=4
xc1 drv code1_out cap_cmim w=7.89u l=7.89u

* code segment 2, on with txp2
xpa2 code2_nand lo_gated vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1
xpb2 code2_nand txp2 vdd vdd sg13_lv_pmos w=0.87u l=0.13u ng=1
xna2 code2_nand lo_gated code2_stack vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xnb2 code2_stack txp2 vss vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xpc2 code2_drive code2_nand vdd vdd sg13_lv_pmos w=1.74u l=0.13u ng=1
xnc2 code2_drive code2_nand vss vss sg13_lv_nmos w=0.87u l=0.13u ng=1
xpd2 code2_gate code2_drive vdd vdd sg13_lv_pmos w=6.96u l=0.13u ng=4
xnd2 code2_gate code2_drive vss vss sg13_lv_nmos w=3.48u l=0.13u ng=2
xpo2 code2_out code2_gate vdd vdd sg13_lv_pmos w=27.84u l=0.13u ng=14
xno2 code2_out code2_gate vss vss sg13_lv_nmos w=13.92u l=0.13u ng=7
xc2 drv code2_out cap_cmim w=11.35u l=11.35u

* drv return
* drv touches only mims and this resistor, so it swings about vss and holds vss while the stage is off
xrhold drv vss vss rppd w=0.5u l=9.6u b=0
.ends txdrv
