.subckt lna lna_g lna_s lna_d vcas sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss
* input device, 80 fingers of 5 um, 6.4 mA at tt from the bias replica
* written finger by finger as extraction returns it, in rfmode 1 for the gate resistance and nqs charge
xm1_1 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_2 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_3 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_4 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_5 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_6 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_7 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_8 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_9 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_10 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_11 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_12 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_13 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_14 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_15 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_16 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_17 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_18 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_19 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_20 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_21 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_22 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_23 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_24 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_25 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_26 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_27 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_28 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_29 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_30 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_31 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_32 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_33 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_34 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_35 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_36 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_37 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_38 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_39 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_40 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_41 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_42 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_43 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_44 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_45 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_46 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_47 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_48 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_49 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_50 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_51 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_52 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_53 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_54 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_55 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_56 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_57 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_58 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_59 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_60 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_61 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_62 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_63 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_64 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_65 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_66 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_67 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_68 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_69 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_70 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_71 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_72 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_73 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_74 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_75 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_76 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_77 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_78 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_79 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
xm1_80 casc lna_g lna_s vss sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
* about 8 kohm from the cascode node, so that it never floats while the cascodes and the input are off (loop
* off, transmit); about 37 uA at tt and 0.01 dB of gain
xrl casc vss vss rppd w=1u l=30u b=0
* base cascode, 19 units, so code 15 to 31 spans 3.35 dB and the code-0 step is 0.45 dB
* every cascode is one unit of l 0.3 um, for 4% current spread or less
* the base gates sit on vcas from the bias block, which holds the input device's drain near 0.3 V at any supply
xb1 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb2 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb3 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb4 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb5 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb6 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb7 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb8 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb9 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb10 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb11 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb12 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb13 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb14 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb15 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb16 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb17 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb18 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb19 lna_d vcas casc vss sg13_lv_nmos w=4u l=0.3u ng=1
* steering pair 0, 1 units each side
xs0_1 lna_d sel0 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd0_1 vdd selb0 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
* steering pair 1, 2 units each side
xs1_1 lna_d sel1 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd1_1 vdd selb1 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs1_2 lna_d sel1 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd1_2 vdd selb1 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
* steering pair 2, 4 units each side
xs2_1 lna_d sel2 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd2_1 vdd selb2 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs2_2 lna_d sel2 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd2_2 vdd selb2 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs2_3 lna_d sel2 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd2_3 vdd selb2 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs2_4 lna_d sel2 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd2_4 vdd selb2 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
* steering pair 3, 8 units each side
xs3_1 lna_d sel3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd3_1 vdd selb3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs3_2 lna_d sel3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd3_2 vdd selb3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs3_3 lna_d sel3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd3_3 vdd selb3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs3_4 lna_d sel3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd3_4 vdd selb3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs3_5 lna_d sel3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd3_5 vdd selb3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs3_6 lna_d sel3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd3_6 vdd selb3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs3_7 lna_d sel3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd3_7 vdd selb3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs3_8 lna_d sel3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd3_8 vdd selb3 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
* steering pair 4, 16 units each side
xs4_1 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_1 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_2 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_2 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_3 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_3 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_4 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_4 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_5 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_5 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_6 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_6 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_7 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_7 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_8 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_8 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_9 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_9 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_10 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_10 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_11 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_11 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_12 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_12 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_13 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_13 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_14 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_14 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_15 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_15 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xs4_16 lna_d sel4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xd4_16 vdd selb4 casc vss sg13_lv_nmos w=4u l=0.3u ng=1
.ends lna
