.subckt trim_dac trim4 trim3 trim2 trim1 trim0 sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vcas vdd vss
* buffers near minimum size, as the code is static and they drive only gates and mims
* the pmos sources sit on vcas, so that a steering cascode that is on has the base cascodes' gate level
* gate bypass near 0.45 pF a unit, so every bit's cascodes see the same gate swing
* bit 4
xpb4 selb4 trim4 vcas vdd sg13_lv_pmos w=2u l=0.13u
xnb4 selb4 trim4 vss vss sg13_lv_nmos w=1u l=0.13u
xps4 sel4 selb4 vcas vdd sg13_lv_pmos w=2u l=0.13u
xns4 sel4 selb4 vss vss sg13_lv_nmos w=1u l=0.13u
xcb4 selb4 vss cap_cmim w=69u l=69u
xcs4 sel4 vss cap_cmim w=69u l=69u
* bit 3
xpb3 selb3 trim3 vcas vdd sg13_lv_pmos w=2u l=0.13u
xnb3 selb3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u
xps3 sel3 selb3 vcas vdd sg13_lv_pmos w=2u l=0.13u
xns3 sel3 selb3 vss vss sg13_lv_nmos w=1u l=0.13u
xcb3 selb3 vss cap_cmim w=49u l=49u
xcs3 sel3 vss cap_cmim w=49u l=49u
* bit 2
xpb2 selb2 trim2 vcas vdd sg13_lv_pmos w=2u l=0.13u
xnb2 selb2 trim2 vss vss sg13_lv_nmos w=1u l=0.13u
xps2 sel2 selb2 vcas vdd sg13_lv_pmos w=2u l=0.13u
xns2 sel2 selb2 vss vss sg13_lv_nmos w=1u l=0.13u
xcb2 selb2 vss cap_cmim w=35u l=35u
xcs2 sel2 vss cap_cmim w=35u l=35u
* bit 1
xpb1 selb1 trim1 vcas vdd sg13_lv_pmos w=2u l=0.13u
xnb1 selb1 trim1 vss vss sg13_lv_nmos w=1u l=0.13u
xps1 sel1 selb1 vcas vdd sg13_lv_pmos w=2u l=0.13u
xns1 sel1 selb1 vss vss sg13_lv_nmos w=1u l=0.13u
xcb1 selb1 vss cap_cmim w=24u l=24u
xcs1 sel1 vss cap_cmim w=24u l=24u
* bit 0
xpb0 selb0 trim0 vcas vdd sg13_lv_pmos w=2u l=0.13u
xnb0 selb0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u
xps0 sel0 selb0 vcas vdd sg13_lv_pmos w=2u l=0.13u
xns0 sel0 selb0 vss vss sg13_lv_nmos w=1u l=0.13u
xcb0 selb0 vss cap_cmim w=17u l=17u
xcs0 sel0 vss cap_cmim w=17u l=17u
.ends trim_dac
