pemrx stability, ant to out in receive at codes 0, 15 and 31
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice

vvss vss 0 0
vvdd vdd 0 {vdd}

* code 0
x0 ant0 tx0 out0 pa0 txen0 trim4_0 trim3_0 trim2_0 trim1_0 trim0_0 txp2_0 txp1_0 txp0_0 lo0 vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, power code 0, pa into 50 ohm
rlo0 vss lo0 300
rtxp2_0 vss txp2_0 1k
rtxp1_0 vss txp1_0 1k
rtxp0_0 vss txp0_0 1k
rpa0 pa0 vss 50
rtxen0 vss txen0 1k
rtrim4_0 vss trim4_0 1k
rtrim3_0 vss trim3_0 1k
rtrim2_0 vss trim2_0 1k
rtrim1_0 vss trim1_0 1k
rtrim0_0 vss trim0_0 1k
rtx0 tx0 vss 50
vant0 antemf0 0 dc 0 ac 1
rant0 antemf0 ant0 50
vout0 outemf0 0 dc 0 ac 0
rout0 outemf0 out0 50

* code 15
x15 ant15 tx15 out15 pa15 txen15 trim4_15 trim3_15 trim2_15 trim1_15 trim0_15 txp2_15 txp1_15 txp0_15 lo15 vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, power code 0, pa into 50 ohm
rlo15 vss lo15 300
rtxp2_15 vss txp2_15 1k
rtxp1_15 vss txp1_15 1k
rtxp0_15 vss txp0_15 1k
rpa15 pa15 vss 50
rtxen15 vss txen15 1k
rtrim4_15 vss trim4_15 1k
rtrim3_15 vdd trim3_15 1k
rtrim2_15 vdd trim2_15 1k
rtrim1_15 vdd trim1_15 1k
rtrim0_15 vdd trim0_15 1k
rtx15 tx15 vss 50
vant15 antemf15 0 dc 0 ac 1
rant15 antemf15 ant15 50
vout15 outemf15 0 dc 0 ac 0
rout15 outemf15 out15 50

* code 31
x31 ant31 tx31 out31 pa31 txen31 trim4_31 trim3_31 trim2_31 trim1_31 trim0_31 txp2_31 txp1_31 txp0_31 lo31 vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, power code 0, pa into 50 ohm
rlo31 vss lo31 300
rtxp2_31 vss txp2_31 1k
rtxp1_31 vss txp1_31 1k
rtxp0_31 vss txp0_31 1k
rpa31 pa31 vss 50
rtxen31 vss txen31 1k
rtrim4_31 vdd trim4_31 1k
rtrim3_31 vdd trim3_31 1k
rtrim2_31 vdd trim2_31 1k
rtrim1_31 vdd trim1_31 1k
rtrim0_31 vdd trim0_31 1k
rtx31 tx31 vss 50
vant31 antemf31 0 dc 0 ac 1
rant31 antemf31 ant31 50
vout31 outemf31 0 dc 0 ac 0
rout31 outemf31 out31 50

.options method=gear reltol=1e-4
.control
set wr_singlescale

* forward, emf 1 V behind ant
ac dec 20 1e8 1e10
let a0re = real(v(ant0))
let a0im = imag(v(ant0))
let o0re = real(v(out0))
let o0im = imag(v(out0))
let a15re = real(v(ant15))
let a15im = imag(v(ant15))
let o15re = real(v(out15))
let o15im = imag(v(out15))
let a31re = real(v(ant31))
let a31im = imag(v(ant31))
let o31re = real(v(out31))
let o31im = imag(v(out31))
wrdata forward.txt a0re a0im o0re o0im a15re a15im o15re o15im a31re a31im o31re o31im

* reverse, emf 1 V behind out
alter @vant0[acmag] = 0
alter @vant15[acmag] = 0
alter @vant31[acmag] = 0
alter @vout0[acmag] = 1
alter @vout15[acmag] = 1
alter @vout31[acmag] = 1
ac dec 20 1e8 1e10
let a0re = real(v(ant0))
let a0im = imag(v(ant0))
let o0re = real(v(out0))
let o0im = imag(v(out0))
let a15re = real(v(ant15))
let a15im = imag(v(ant15))
let o15re = real(v(out15))
let o15im = imag(v(out15))
let a31re = real(v(ant31))
let a31im = imag(v(ant31))
let o31re = real(v(out31))
let o31im = imag(v(out31))
wrdata reverse.txt a0re a0im o0re o0im a15re a15im o15re o15im a31re a31im o31re o31im
.endc
.end
