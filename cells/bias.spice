.subckt bias vg vcas tx_on rx_on vdd vss
* pmos mirror 1:1:1:1, l 1 um for matching, 64 um wide for a low vsg and vdsat, so that xcn2 and xp4 keep
* their vds at 85 C and 1.08 V
xp1 ngate pgate vdd vdd sg13_lv_pmos w=64u l=1u ng=8
xp2 pgate pgate vdd vdd sg13_lv_pmos w=64u l=1u ng=8
xp3 vmir pgate vdd vdd sg13_lv_pmos w=64u l=1u ng=8
xp4 vcn pgate vdd vdd sg13_lv_pmos w=64u l=1u ng=8

* constant-gm loop, k = 16, from the input device's own 5 um finger, holds one finger's gm near 1.5/r
* k of 16 rather than 4 doubles the drop on r, which halves the pull of dibl between xn1 and xn2
xn1 ndiode ngate vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_1 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_2 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_3 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_4 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_5 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_6 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_7 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_8 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_9 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_10 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_11 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_12 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_13 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_14 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_15 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
xn2_16 ndrain ngate nres vss sg13_lv_nmos w=5u l=0.13u ng=1
* about 1.8 kohm, 86 uA a finger at tt
xr1 nres vss vss rppd w=2u l=14u b=0
* cascodes on xn1 and xn2 from vcn, so that neither drain follows vdd through pgate and dibl leaves the
* loop's current; xcn2 at a quarter of xcn1's density holds xn2's drain 0.26 V above nres at 85 C and 1.08 V
xcn1 ngate vcn ndiode vss sg13_lv_nmos w=2.5u l=0.3u ng=1
xcn2 pgate vcn ndrain vss sg13_lv_nmos w=10u l=0.3u ng=1

* cascode gate level, one cascode unit's vgs at the lna's cascode density (2.5 um for one finger's current)
* over rc, so that the lna input's drain sits near the loop current times rc whatever the supply
xcg vcn vcn ncg vss sg13_lv_nmos w=2.5u l=0.3u ng=1
* about 3.4 kohm, 0.3 V for the input device's drain at tt; more costs xp4 its vds at 85 C and 1.08 V
xrc ncg vss vss rppd w=1u l=13u b=0
* 8 kohm and 8.4 pF filter the level for the base cascode gates (19 units at 0.45 pF) and the trim buffers
xrf vcn vcas vss rppd w=1u l=30u b=0
xcv vcas vss cap_cmim w=75u l=75u

* start-up, off once both ngate and vcn rise: ngate alone can float high while the cascodes from vcn are
* off, and the loop then never starts; the long xps pulls kick up with about a microamp
xps kick vss vdd vdd sg13_lv_pmos w=0.5u l=10u
xns kick ngate kstack vss sg13_lv_nmos w=2u l=0.13u
xnv kstack vcn vss vss sg13_lv_nmos w=2u l=0.13u
xst pgate kick vss vss sg13_lv_nmos w=1u l=0.13u

* replica, one input finger at the loop's density, 1:80 to the lna for 6.6 mA at tt, under one cascode
* finger at the lna's cascode density and gate, so that its drain sits where the input device's does
xmr vrep vmir vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xcr vmir vcas vrep vss sg13_lv_nmos w=2.5u l=0.3u ng=1
* about 1.3 pF holds the replica node against rf on the gate feed
xcd vmir vss cap_cmim w=30u l=30u
* gate feed, 8 kohm against 90 ohm of cgs
xrg vmir vg vss rppd w=1u l=30u b=0

* power-down in transmit: loop and mirror off, kick held low so the start-up device sinks nothing,
* replica and lna gate held at vss through the gate feed, cascode gates held at vss
xoffn ngate tx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffp pgate rx_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoffk kick tx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffg vmir tx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffc vcn tx_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
