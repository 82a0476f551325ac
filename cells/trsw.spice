.subckt trsw ant tx rxsw tx_on rx_on vss sub wser=240u wsh=60u

* tx arm
* series width from the width study, the loss minimum with isolation above 20 dB
xmts ats gts ptx sub sg13_lv_nmos w={wser} l=0.13u ng=20
* shunt off in transmit, kept narrow so its off capacitance barely loads the tx path
xmth dtx gth stx sub sg13_lv_nmos w={wsh} l=0.13u ng=6
xcta ant ats sub cap_rfcmim w=70u l=70u
xctp ptx tx sub cap_rfcmim w=70u l=70u
xctd ptx dtx sub cap_rfcmim w=70u l=70u
xcts stx vss sub cap_rfcmim w=70u l=70u

* gate float, 20 kohm against about 330 ohm of gate reactance
xrgts tx_on gts sub rhigh w=0.5u l=7.5u b=0
xrgth rx_on gth sub rhigh w=0.5u l=7.5u b=0
* channel bias, 200 kohm on 7 to 14 pF gives 1.4 to 2.8 us
xrats rx_on ats sub rhigh w=0.5u l=76u b=0
xrptx rx_on ptx sub rhigh w=0.5u l=76u b=0
xrdtx tx_on dtx sub rhigh w=0.5u l=76u b=0
xrstx tx_on stx sub rhigh w=0.5u l=76u b=0

* rx arm
xmrs ars grs prx sub sg13_lv_nmos w={wser} l=0.13u ng=20
* shunt on in transmit, sets the isolation
xmrh drx grh srx sub sg13_lv_nmos w={wsh} l=0.13u ng=6
xcra ant ars sub cap_rfcmim w=70u l=70u
xcrp prx rxsw sub cap_rfcmim w=70u l=70u
xcrd prx drx sub cap_rfcmim w=70u l=70u
xcrs srx vss sub cap_rfcmim w=70u l=70u

xrgrs rx_on grs sub rhigh w=0.5u l=7.5u b=0
xrgrh tx_on grh sub rhigh w=0.5u l=7.5u b=0
xrars tx_on ars sub rhigh w=0.5u l=76u b=0
xrprx tx_on prx sub rhigh w=0.5u l=76u b=0
xrdrx rx_on drx sub rhigh w=0.5u l=76u b=0
xrsrx rx_on srx sub rhigh w=0.5u l=76u b=0
.ends trsw
