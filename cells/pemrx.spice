.include coil.spice

.subckt pemrx ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss
xcore ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 lo txp2 txp1 txp0 drv vdd vss sub pemrx_core
xboard rxsw lna_g lna_s lna_d out drv pa vdd vss sub pemrx_board
.ends pemrx

* everything outside the drawn core, so that a bench can hold the core at its top level
.subckt pemrx_board rxsw lna_g lna_s lna_d out drv pa vdd vss sub
* lg 9 nH tunes the extracted input device, whose gate carries less charge than the
* pre-layout model's estimate
xlg rxsw lna_g coil l=9n
xls lna_s vss coil l=0.4n
xld vdd lna_d coil l=3.1n

* output match, series mim into 50 ohm, 1.1 pF with ld
xcm lna_d out cap_cmim w=27u l=27u

* output pad dc return, 2 kohm, so the port is not lossless below the band
xrout out vss vss rppd w=1u l=7.7u b=0
* output snubber, 0.1 pF and 100 ohm, takes mu above 1 near 10 GHz where the drawn cascode
* node couples lna_d back to lna_s, and costs 0.1 dB in the band
xcsn out snub cap_cmim w=8u l=8u
xrsn snub vss vss rppd w=2u l=0.8u b=0

* transmit match, series coil first, then the shunt arm as two traps at 3 f0 and 2 f0, then the series coil
* each trap is -j243 ohm at f0, so the two in parallel keep the single 3 f0 trap's -j121.5 ohm (0.99 nH with a
* 17.8 um mim); the 2 f0 trap takes pam to 8 ohm at 2 f0, where the 3 f0 trap alone left -j38 ohm behind the
* first coil's +j220 ohm, so the divider from drv to pam at 2 f0 falls by about 15 dB
* the last coil, 2.9 nH where 3.47 nH takes up the tx port's reactance, loads the stage harder for more power at
* every code, so that tt lands on code 2 with fewer segments running
xlpa1 drv pam coil l=7.18n
xlpat pam pat coil l=1.98n
xcpat pat vss cap_cmim w=12.57u l=12.57u
xlpah pam pah coil l=5.28n
xcpah pah vss cap_cmim w=11.53u l=11.53u
xlpa2 pam pa coil l=2.9n

* body network of the switch, from the drawn contact rings around its four devices (ring_length and
* ring_height in layout/pemrx_core.py, each summed over the rings) on a 20 ohm cm substrate, through
* the rings' inner perimeter:
* r_body = rho / (2 (ring_length + ring_height)) = 0.2 / (2 (69.92e-6 + 38.14e-6)) = 925 ohm
.param ring_length=69.92u ring_height=38.14u substrate_rho=0.2
rbody sub vss {substrate_rho / (2 * (ring_length + ring_height))}
.ends pemrx_board
