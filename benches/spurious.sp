pemrx transmit with lo held still, and receive with lo running
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

xcore ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 lo txp2 txp1 txp0 drv vdd vss sub pemrx_core
xboard rxsw lna_g lna_s lna_d out drv pa vdd vss sub pemrx_board
vvss vss 0 0
* the supply rises by the fraction kick to vdd over 50 ps at 0.1 ns, a kick for the still transmit stage
.param kick=0
vvdd vdd 0 pwl(0 {vdd*(1-kick)} 100p {vdd*(1-kick)} 150p {vdd})
vhigh high 0 {vdd}

* mode from .param transmit, the codes set at test
.param transmit=1
vtxen txdrive 0 {vdd*transmit}
rtxen txdrive txen 1k
xgain high vss trim4 trim3 trim2 trim1 trim0 gain_pins code={gain_code}
xpower high vss txp2 txp1 txp0 power_pins code={power_code}

* the synthesizer's cmos buffer, 25 ps edges through 300 ohm, running in receive alone
.param frequency=2.441e9
vlo lodrive 0 pulse(0 {vdd*(1-transmit)} 50p 25p 25p {0.5/frequency-25p} {1/frequency})
rlo lodrive lo 300

vpa pa tx 0
rant ant vss 50
rout out vss 50

* klu solves the transient steps in about a third less cpu than the default solver, with the same time points
* rshunt gives the nodes that float in transmit, the trim buffers' outputs on vcas at vss among them, a path to
* ground: without it the operating point met a singular matrix at ff_hot at the fast part's codes
.options method=gear reltol=1e-3 klu rshunt=1e12
.control
set wr_singlescale
save v(ant) i(vvdd)

* transmit, lo still, kicked by a 5 % supply step: the ant ringing just after it, then 20 ns for any
* oscillation to grow
alterparam transmit = 1
alterparam kick = 0.05
reset
tran 10p 20n 0 10p
wrdata quiet.txt v(ant)

* transmit, lo still, from the operating point without the kick: supply from the last 10 ns, in steps of up
* to 0.5 ns, as nothing switches
alterparam kick = 0
reset
tran 10p 20n 0 500p
wrdata idle.txt i(vvdd)

* receive, lo running: the match settles in 4 ns, then whole periods
alterparam transmit = 0
reset
tran 20p 9n 0 5p
wrdata receive.txt v(ant)
.endc
.end
