.subckt bias vg tx_on rx_on vdd vss
* pmos mirror 1:1:1, l 1 um for matching, wide for a low vsg so xn2 keeps its vds at 1.08 V
xp1 ngate pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xp2 pgate pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xp3 vmir pgate vdd vdd sg13_lv_pmos w=32u l=1u ng=8

* constant-gm loop, k = 16, from the input device's own 5 um finger, holds one finger's gm near 1.5/r
* k of 16 rather than 4 doubles the drop on r, which halves the pull of dibl between xn1 and xn2
xn1 ngate ngate vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_1 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_2 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_3 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_4 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_5 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_6 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_7 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_8 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_9 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_10 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_11 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_12 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_13 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_14 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_15 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_16 pgate ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
* about 1.8 kohm, 80 uA a finger at tt
xr1 nres vss vss rppd w=2u l=14u b=0

* start-up, off once ngate rises; the long xps pulls kick up with about a microamp
xps kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u
xns kick ngate vss vss sg13_lv_nmos w=2u l=0.13u
xst pgate kick vss vss sg13_lv_nmos w=1u l=0.13u

* replica, one input finger at the loop's density, 1:80 to the lna for 6.4 mA at tt
xmr vmir vmir vss vss sg13_lv_nmos w=5u l=0.13u ng=1
* about 1.3 pF holds the replica node against rf on the gate feed
xcd vmir vss cap_cmim w=30u l=30u
* gate feed, 8 kohm against 90 ohm of cgs
xrg vmir vg vss rppd w=1u l=30u b=0

* power-down in transmit: loop and mirror off, kick held low so the start-up device sinks nothing,
* replica and lna gate held at vss through the gate feed
xoffn ngate tx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffp pgate rx_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffk kick tx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffg vmir tx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
