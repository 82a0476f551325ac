.subckt pemrx_core ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 vdd vss sub
X0 x1_ars x1_grs x1_prx sub sg13_lv_nmos w=12u l=0.13u
X1 lna_d x3_g1 x3_casc vss sg13_lv_nmos w=4u l=0.3u
.ends
