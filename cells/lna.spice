.subckt lna lna_g lna_s lna_d sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss
* input device, 7.2 mA from the 1/22 replica; its cgs tunes with lg and ls in the band
xm1 casc lna_g lna_s vss sg13_lv_nmos w=400u l=0.13u ng=80
* base cascode, 22 units for a code-0 step near 0.39 dB
* every cascode is one unit of l 0.3 um, for 4% current spread or less
xb1 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb2 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb3 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb4 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb5 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb6 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb7 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb8 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb9 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb10 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb11 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb12 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb13 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb14 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb15 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb16 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb17 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb18 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb19 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb20 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb21 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
xb22 lna_d vdd casc vss sg13_lv_nmos w=4u l=0.3u ng=1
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
