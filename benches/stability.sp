pemrx stability, ant to out in receive at the codes set at test
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

vvss vss 0 0
vvdd vdd 0 {vdd}

xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, pa into 50 ohm
rlo vss lo 300
rpa pa vss 50
rtxen vss txen 1k
xgain vdd vss trim4 trim3 trim2 trim1 trim0 gain_pins code={gain_code}
xpower vdd vss txp2 txp1 txp0 power_pins code={power_code}
rtx tx vss 50
vant antemf 0 dc 0 ac 1
rant antemf ant 50
vout outemf 0 dc 0 ac 0
rout outemf out 50

.options method=gear reltol=1e-4
.control
set wr_singlescale

* forward, emf 1 V behind ant
ac dec 20 1e8 1e10
let are = real(v(ant))
let aim = imag(v(ant))
let ore = real(v(out))
let oim = imag(v(out))
wrdata forward.txt are aim ore oim

* reverse, emf 1 V behind out
alter @vant[acmag] = 0
alter @vout[acmag] = 1
ac dec 20 1e8 1e10
let are = real(v(ant))
let aim = imag(v(ant))
let ore = real(v(out))
let oim = imag(v(out))
wrdata reverse.txt are aim ore oim
.endc
.end
