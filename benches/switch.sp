pemrx switch in transmit, insertion loss and isolation
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, pa into 50 ohm
rlo vss lo 300
rpa pa vss 50
vvss vss 0 0
vvdd vdd 0 {vdd}

* transmit, at the codes set at test
vtxen drive 0 dc {vdd} pulse(0 {vdd} 0 100p 100p 1 2)
rtxen drive txen 1k
xgain vdd vss trim4 trim3 trim2 trim1 trim0 gain_pins code={gain_code}
xpower vdd vss txp2 txp1 txp0 power_pins code={power_code}

* tx source emf 1 V, ant and out loaded
vtx source 0 dc 0 ac 1
rtx source tx 50
rant ant vss 50
rout out vss 50

.options method=gear reltol=1e-4
.control
set wr_singlescale
op
print v(txen) v(xdut.xcore.tx_on) v(xdut.xcore.rx_on) > bias.txt
ac lin 3 2.402e9 2.480e9
let fr = real(frequency)
let are = real(v(ant))
let aim = imag(v(ant))
let rre = real(v(xdut.rxsw))
let rim = imag(v(xdut.rxsw))
let ire = real(i(l.xdut.xboard.xlg.l1))
let iim = imag(i(l.xdut.xboard.xlg.l1))
wrdata switch.txt fr are aim rre rim ire iim
.endc
.end
