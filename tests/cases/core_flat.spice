.subckt pemrx_core ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 vdd vss sub
X0 x1_ats x1_gts x1_ptx sub sg13_lv_nmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=0.13u
X1 x1_ptx x1_gts x1_ats sub sg13_lv_nmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=0.13u
X2 x1_ats x1_gts x1_ptx sub sg13_lv_nmos ad=4.08p pd=24.68u as=4.08p ps=24.68u
+ w=1.2e-05 l=1.3e-07
X3 x1_ptx x1_gts x1_ats sub sg13_lv_nmos w=18u l=0.13u
X4 x1_ars x1_grs x1_prx sub sg13_lv_nmos w=12u l=0.13u
X5 x1_dtx x1_gth x1_stx sub sg13_lv_nmos w=10u l=0.13u
X6 x1_ats x1_ptx sub cap_rfcmim w=70u l=70u
X7 lna_d x3_g1 x3_casc vss sg13_lv_nmos w=4u l=0.3u
.ends
