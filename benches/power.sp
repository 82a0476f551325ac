pemrx supply power in receive at all 32 codes
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, the power code set at test, pa into 50 ohm
rlo vss lo 300
xpower vdd vss txp2 txp1 txp0 power_pins code={power_code}
rpa pa vss 50
vvss vss 0 0
vvdd vdd 0 pwl(0 0 1u {vdd})
rtxen vss txen 1k

* code n held 0.5 us from 2 us + n 0.5 us, binary count on the pins
vtrim0 drive0 0 pulse(0 {vdd} 2.5u 100p 100p 499.9n 1u)
rtrim0 drive0 trim0 1k
vtrim1 drive1 0 pulse(0 {vdd} 3u 100p 100p 999.9n 2u)
rtrim1 drive1 trim1 1k
vtrim2 drive2 0 pulse(0 {vdd} 4u 100p 100p 1999.9n 4u)
rtrim2 drive2 trim2 1k
vtrim3 drive3 0 pulse(0 {vdd} 6u 100p 100p 3999.9n 8u)
rtrim3 drive3 trim3 1k
vtrim4 drive4 0 pulse(0 {vdd} 10u 100p 100p 7999.9n 16u)
rtrim4 drive4 trim4 1k

rant ant vss 50
rtx tx vss 50
rout out vss 50

* klu solves the transient steps in about a third less cpu than the default solver, with the same time points
.options klu
.control
set wr_singlescale
save v(vdd) i(vvdd)
tran 10n 18u
wrdata power.txt v(vdd) i(vvdd)
.endc
.end
