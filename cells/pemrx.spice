.include coil.spice

.subckt pemrx ant tx out txen trim4 trim3 trim2 trim1 trim0 vdd vss
xcore ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 vdd vss sub pemrx_core
xboard rxsw lna_g lna_s lna_d out vdd vss sub pemrx_board
.ends pemrx

* everything outside the drawn core, so that a bench can hold the core at its top level
.subckt pemrx_board rxsw lna_g lna_s lna_d out vdd vss sub
xlg rxsw lna_g coil l=6n
xls lna_s vss coil l=0.4n
xld vdd lna_d coil l=4n

* output match, series mim into 50 ohm, 0.86 pF with ld for about 95 ohm at the drain
xcm lna_d out cap_cmim w=24u l=24u

* output pad dc return, 2 kohm, so the port is not lossless below the band
xrout out vss vss rppd w=1u l=7.7u b=0

* switch ring 60 um a side, 2 um wide, substrate 20 ohm cm
* first guess: r_body = rho/(4*side) = 0.2/(4*60e-6) = 833 ohm
rbody sub vss 830
.ends pemrx_board
