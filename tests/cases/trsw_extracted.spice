* trsw, extracted by Magic
.subckt trsw ant tx rxsw tx_on rx_on vss sub
X0 ats gts ptx sub sg13_lv_nmos ad=2.28p pd=12.38u as=2.28p ps=12.38u w=12u l=0.13u pre_layout=0
X1 ptx gts ats sub sg13_lv_nmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.13u pre_layout=0
X2 ats gts ptx sub sg13_lv_nmos ad=2.28p pd=12.38u as=2.28p ps=12.38u
+ w=1.2e-05 l=0.13u pre_layout=0
X3 dtx gth stx sub sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X4 ant ats sub cap_rfcmim l=70u w=70u wfeed=2u
X5 gts tx_on sub rhigh l=7.5u w=0.5u b=0
Cw1 ant ats 5.5e-15
Cw2 ats ant 1.5f
Cw3 sub ats 6.0e-14
Cw4 ats sub 4.0e-15
Cw5 net_10_2_0_6 ats 2.5e-17
Cw6 ptx ptx 1e-15
.ends trsw
.subckt trsw_model ant tx rxsw tx_on rx_on vss sub w=240
.ends trsw_model
