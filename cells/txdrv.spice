.subckt txdrv lo en txp2 txp1 txp0 drv vdd vss

* enables
* code segment k is on with txpk and en; static, so minimum devices; lo meets the segments' nand gates directly,
* with no gate of its own ahead of them, as that gate and its long net cost supply at tt and swing at ss
xpe0 en0_n txp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpf0 en0_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xne0 en0_n txp0 en0_s vss sg13_lv_nmos w=1u l=0.13u ng=1
xnf0 en0_s en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi0 en0 en0_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni0 en0 en0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpe1 en1_n txp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpf1 en1_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xne1 en1_n txp1 en1_s vss sg13_lv_nmos w=1u l=0.13u ng=1
xnf1 en1_s en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi1 en1 en1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni1 en1 en1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpe2 en2_n txp2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpf2 en2_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xne2 en2_n txp2 en2_s vss sg13_lv_nmos w=1u l=0.13u ng=1
xnf2 en2_s en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpi2 en2 en2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xni2 en2 en2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* segments: nand of lo with the segment's enable, two inverters, output inverter, then the segment's mim onto drv
* with en low every nand holds high, so the chain rests in receive while lo runs
* an off segment holds its plate low, so its mim divides the output as in a switched-capacitor stage;
* joined to drv directly, an off segment's pull-down would take current from the on pull-ups (3 to 6 mW at tt)

* sizes
* sized on the extracted core, where each driver net carries 15 to 51 fF of wire: the nand and the first inverter
* are 1.4 times the chain that kept the segments within 15 ps of the base at tt on the schematic, and the second
* inverter's pmos is 1.25 times that again, which holds the output duty cycle near 50% at ss and 1.08 V, where
* the plain ratio let the output stay high longer (doc/records/attempts/tx_driver.rst)
* the code segments' nand and first inverter are 1.25 to 5.2 times a plain copy of the base chain (the most in
* code segment 0), as their wire load does not shrink with the segment
* output stage in units of 1.30 um of pmos and 0.90 um of nmos: 48 units in the base segment,
* 6, 12 and 24 in the code segments, about 1.6 times their share of the mims, so that an off segment holds
* its plate against drv's edges and its pmos stays under 1.6 V at ff_cold; drawn four units to a finger
* (three in code segment 0), and the second inverters at about 3 um a finger, as every finger is one more
* device in the extracted core's benches
* mims split 1 : 0.0673 : 0.1394 : 0.3015 by area, fitted to the typical curve so that every step stays under
* 0.6 dB over a span of 3.5 dB; with three binary bits the steps shrink from code 3 up, so that is near the
* most span these two limits leave; the top plate faces drv, the mim's bottom plate with its substrate load sits
* on the driven segment output

* base segment, on with en
xpab base_nand lo vdd vdd sg13_lv_pmos w=5.19u l=0.13u ng=3
xpbb base_nand en vdd vdd sg13_lv_pmos w=5.19u l=0.13u ng=3
xnab base_nand lo base_stack vss sg13_lv_nmos w=4.68u l=0.13u ng=3
xnbb base_stack en vss vss sg13_lv_nmos w=4.68u l=0.13u ng=3
xpcb base_drive base_nand vdd vdd sg13_lv_pmos w=8.70u l=0.13u ng=5
xncb base_drive base_nand vss vss sg13_lv_nmos w=4.68u l=0.13u ng=3
xpdb base_gate base_drive vdd vdd sg13_lv_pmos w=23.38u l=0.13u ng=7
xndb base_gate base_drive vss vss sg13_lv_nmos w=10.80u l=0.13u ng=3
xpob base_out base_gate vdd vdd sg13_lv_pmos w=62.40u l=0.13u ng=12
xnob base_out base_gate vss vss sg13_lv_nmos w=43.20u l=0.13u ng=12
xcb drv base_out cap_cmim w=16.50u l=16.50u

* code segment 0, on with txp0
xpa0 code0_nand lo vdd vdd sg13_lv_pmos w=2.30u l=0.13u ng=2
xpb0 code0_nand en0 vdd vdd sg13_lv_pmos w=2.30u l=0.13u ng=2
xna0 code0_nand lo code0_stack vss sg13_lv_nmos w=2.08u l=0.13u ng=2
xnb0 code0_stack en0 vss vss sg13_lv_nmos w=2.08u l=0.13u ng=2
xpc0 code0_drive code0_nand vdd vdd sg13_lv_pmos w=5.64u l=0.13u ng=4
xnc0 code0_drive code0_nand vss vss sg13_lv_nmos w=3.02u l=0.13u ng=2
xpd0 code0_gate code0_drive vdd vdd sg13_lv_pmos w=12.96u l=0.13u ng=4
xnd0 code0_gate code0_drive vss vss sg13_lv_nmos w=6.00u l=0.13u ng=2
xpo0 code0_out code0_gate vdd vdd sg13_lv_pmos w=7.80u l=0.13u ng=2
xno0 code0_out code0_gate vss vss sg13_lv_nmos w=5.40u l=0.13u ng=2
xc0 drv code0_out cap_cmim w=4.28u l=4.28u

* code segment 1, on with txp1
xpa1 code1_nand lo vdd vdd sg13_lv_pmos w=2.74u l=0.13u ng=2
xpb1 code1_nand en1 vdd vdd sg13_lv_pmos w=2.74u l=0.13u ng=2
xna1 code1_nand lo code1_stack vss sg13_lv_nmos w=2.50u l=0.13u ng=2
xnb1 code1_stack en1 vss vss sg13_lv_nmos w=2.50u l=0.13u ng=2
xpc1 code1_drive code1_nand vdd vdd sg13_lv_pmos w=6.88u l=0.13u ng=4
xnc1 code1_drive code1_nand vss vss sg13_lv_nmos w=3.66u l=0.13u ng=2
xpd1 code1_gate code1_drive vdd vdd sg13_lv_pmos w=17.20u l=0.13u ng=5
xnd1 code1_gate code1_drive vss vss sg13_lv_nmos w=7.95u l=0.13u ng=3
xpo1 code1_out code1_gate vdd vdd sg13_lv_pmos w=15.60u l=0.13u ng=3
xno1 code1_out code1_gate vss vss sg13_lv_nmos w=10.80u l=0.13u ng=3
xc1 drv code1_out cap_cmim w=6.16u l=6.16u

* code segment 2, on with txp2
xpa2 code2_nand lo vdd vdd sg13_lv_pmos w=3.24u l=0.13u ng=2
xpb2 code2_nand en2 vdd vdd sg13_lv_pmos w=3.24u l=0.13u ng=2
xna2 code2_nand lo code2_stack vss sg13_lv_nmos w=2.96u l=0.13u ng=2
xnb2 code2_stack en2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=2
xpc2 code2_drive code2_nand vdd vdd sg13_lv_pmos w=7.75u l=0.13u ng=5
xnc2 code2_drive code2_nand vss vss sg13_lv_nmos w=4.17u l=0.13u ng=3
xpd2 code2_gate code2_drive vdd vdd sg13_lv_pmos w=20.02u l=0.13u ng=7
xnd2 code2_gate code2_drive vss vss sg13_lv_nmos w=9.30u l=0.13u ng=3
xpo2 code2_out code2_gate vdd vdd sg13_lv_pmos w=31.20u l=0.13u ng=6
xno2 code2_out code2_gate vss vss sg13_lv_nmos w=21.60u l=0.13u ng=6
xc2 drv code2_out cap_cmim w=9.06u l=9.06u

* drv return
* drv touches only mims and this resistor, so it swings about vss and holds vss while the stage is off;
* 15 kohm takes about 30 uW at tt and settles drv's mean in about 10 ns
xrhold drv vss vss rppd w=0.5u l=28.8u b=0
.ends txdrv
