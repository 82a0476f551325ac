.subckt bias vg vdd vss
* pmos mirror, l 1 um for matching, xp3 three times the reference
xp1 ngate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp2 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xp3 vmir pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=6
* beta multiplier, k = 4 from xn2 four times xn1
xn1 ngate ngate vss vss sg13_lv_nmos w=4u l=1u
xn2 pgate ngate nres vss sg13_lv_nmos w=16u l=1u ng=4
* about 1 kohm sets the reference, so gm tracks 1/r
xr1 nres vss vss rppd w=2u l=8u b=0
* start-up, off once ngate rises; the long xps pulls kick up with about a microamp
xps kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u
xns kick ngate vss vss sg13_lv_nmos w=2u l=0.13u
xst pgate kick vss vss sg13_lv_nmos w=1u l=0.13u
* replica of input device, 1/22, 7.2 mA in the lna
xmr vmir vmir vss vss sg13_lv_nmos w=18.2u l=0.13u ng=4
* about 1.3 pF holds the replica node against rf on the gate feed
xcd vmir vss cap_cmim w=30u l=30u
* gate feed, 8 kohm against 90 ohm of cgs
xrg vmir vg vss rppd w=1u l=30u b=0
.ends bias
