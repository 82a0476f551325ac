.subckt trsw ant tx rxsw tx_on rx_on vss sub series_width=240u shunt_width=60u
* sub is also held to vss by about 330 fF of drawn vss plate over the substrate beside each port
* column; it exists in the layout alone and reaches the benches through extraction

* tx arm
* series width from the width study, the loss minimum with isolation above 20 dB
* every switch device is written finger by finger, as extraction returns it
xmts1 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts2 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts3 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts4 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts5 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts6 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts7 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts8 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts9 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts10 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts11 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts12 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts13 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts14 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts15 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts16 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts17 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts18 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts19 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmts20 ats gts ptx sub sg13_lv_nmos w={series_width/20} l=0.13u
* shunt off in transmit, kept narrow so its off capacitance barely loads the tx path
xmth1 dtx gth stx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmth2 dtx gth stx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmth3 dtx gth stx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmth4 dtx gth stx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmth5 dtx gth stx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmth6 dtx gth stx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
* 75 um mims, where series reactance no longer dominates; 70 um lost 0.03 dB more in transmit
* a mim's bottom plate (second pin) carries its substrate path; the port mim's is on the inner
* node, where the shunt holds the substrate pickup of the off arm away from its port
xcta ant ats sub cap_rfcmim w=75u l=75u
xctp tx ptx sub cap_rfcmim w=75u l=75u
xctd ptx dtx sub cap_rfcmim w=75u l=75u
xcts stx vss sub cap_rfcmim w=75u l=75u

* the bias and gate resistors lie under the digital marker, on vss's substrate
* gate float, 20 kohm against about 330 ohm of gate reactance; the on gate sits at the supply
xrgts tx_on gts vss rhigh w=0.5u l=7.5u b=0
xrgth rx_on gth vss rhigh w=0.5u l=7.5u b=0
* series channel at the supply when off and at 0 V when on, from the other arm's driver;
* 200 kohm on 7 to 14 pF gives 1.4 to 2.8 us, so a mode change barely kicks the lna gate
xrats rx_on ats vss rhigh w=0.5u l=76u b=0
xrptx rx_on ptx vss rhigh w=0.5u l=76u b=0
* off shunt channel at half supply, as its drain carries the full port swing and its source is quiet
xrdtx tx_on dtx vss rhigh w=0.5u l=152u b=0
xrdtxlow vss dtx vss rhigh w=0.5u l=152u b=0
xrstx tx_on stx vss rhigh w=0.5u l=152u b=0
xrstxlow vss stx vss rhigh w=0.5u l=152u b=0

* rx arm
xmrs1 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs2 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs3 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs4 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs5 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs6 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs7 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs8 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs9 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs10 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs11 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs12 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs13 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs14 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs15 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs16 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs17 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs18 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs19 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
xmrs20 ars grs prx sub sg13_lv_nmos w={series_width/20} l=0.13u
* shunt on in transmit, sets the isolation
xmrh1 drx grh srx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmrh2 drx grh srx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmrh3 drx grh srx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmrh4 drx grh srx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmrh5 drx grh srx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xmrh6 drx grh srx sub sg13_lv_nmos w={shunt_width/6} l=0.13u
xcra ant ars sub cap_rfcmim w=75u l=75u
xcrp rxsw prx sub cap_rfcmim w=75u l=75u
xcrd prx drx sub cap_rfcmim w=75u l=75u
xcrs srx vss sub cap_rfcmim w=75u l=75u

xrgrs rx_on grs vss rhigh w=0.5u l=7.5u b=0
xrgrh tx_on grh vss rhigh w=0.5u l=7.5u b=0
xrars tx_on ars vss rhigh w=0.5u l=76u b=0
xrprx tx_on prx vss rhigh w=0.5u l=76u b=0
xrdrx rx_on drx vss rhigh w=0.5u l=152u b=0
xrdrxlow vss drx vss rhigh w=0.5u l=152u b=0
xrsrx rx_on srx vss rhigh w=0.5u l=152u b=0
xrsrxlow vss srx vss rhigh w=0.5u l=152u b=0
.ends trsw
