pemrx_core switch in transmit, insertion loss at 2.441 GHz
.include ../cells/coil.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

xdut ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 lo txp2 txp1 txp0 drv vdd vss sub pemrx_core
vvss vss 0 0
vvdd vdd 0 {vdd}

* transmit, at the codes set at test
vtxen drive 0 dc {vdd}
rtxen drive txen 1k
xgain vdd vss trim4 trim3 trim2 trim1 trim0 gain_pins code={gain_code}
xpower vdd vss txp2 txp1 txp0 power_pins code={power_code}
rlo vss lo 300
rdrv drv vss 50

* lna coils and body network as in pemrx
xlg rxsw lna_g coil l=9n
xls lna_s vss coil l=0.4n
xld vdd lna_d coil l=3.1n
rbody sub vss 925

* tx source emf 1 V, ant loaded by 50 ohm
vtx source 0 dc 0 ac 1
rtx source tx 50
rant ant vss 50

.control
ac lin 1 2.441e9 2.441e9
let il_db = -db(2*v(ant))
echo "il_db = $&il_db" > core_switch.txt
.endc
.end
