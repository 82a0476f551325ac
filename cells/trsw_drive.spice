.subckt trsw_drive txen tx_on rx_on vdd vss

* small inverters, as the loads are gate and bias resistors of 20 kohm and more

* rx_on, one inversion
xmp1 rx_on txen vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn1 rx_on txen vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* tx_on, second inversion
xmp2 tx_on rx_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn2 tx_on rx_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends trsw_drive
