.subckt trsw ant tx rxsw tx_on rx_on vss sub series_width=240u
+ shunt_width=60u
xmts1 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmth1 dtx gth stx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
.ends trsw
