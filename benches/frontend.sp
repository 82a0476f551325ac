pemrx frontend transient, supply ramp, transmit slot, txen edge, receive slot
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, pa into 50 ohm
rlo vss lo 300
rpa pa vss 50
vvss vss 0 0

* supply ramp from 0 V
vvdd vdd 0 pwl(0 0 1u {vdd})

* txen high from the ramp, falling edge at 7 us
vtxen txen_drive 0 pwl(0 0 1u {vdd} 7u {vdd} 7.0001u 0)
rtxen txen_drive txen 1k

* the codes set at test, from the ramp
vhigh high 0 pwl(0 0 1u {vdd})
xgain high vss trim4 trim3 trim2 trim1 trim0 gain_pins code={gain_code}
xpower high vss txp2 txp1 txp0 power_pins code={power_code}

* transmit slot, 0 dBm at tx, 6.0 to 6.02 us
* emf 0.632456 V peak is rf::emf_peak 0 into 50 ohm; the post checks it
vtxenv txenv 0 pwl(0 0 6u 0 6.001u 1 6.02u 1 6.021u 0)
btx txemf 0 v = 0.632456 * v(txenv) * sin(15.3372553e9 * time)
rtx txemf tx 50

* receive slot, -40 dBm at ant from 20 us
* emf 6.32456 mV peak is rf::emf_peak -40 into 50 ohm
vrxenv rxenv 0 pwl(0 0 20u 0 20.001u 1)
brx antemf 0 v = 6.32456e-3 * v(rxenv) * sin(15.3372553e9 * time)
rant antemf ant 50

rout out vss 50

* rshunt gives the driver's nand stacks, which float with lo and the enables low, a path to ground: without
* it ss_hot took 2 ns steps and nine times as long after the txen edge
* klu solves the transient steps in about a third less cpu than the default solver, with the same time points
.options rshunt=1e12 klu
.control
set wr_singlescale
save v(xdut.lna_g) v(ant) v(out) v(txemf) v(antemf)
* steps up to 10 ns between the rf slots, where the bias settles over microseconds; the slots take their own
* short steps, and the figures moved by 0.001 dB and 4 ns against 2 ns steps at tt
tran 2n 20.02u 0 10n
wrdata frontend.txt v(xdut.lna_g) v(ant) v(out) v(txemf) v(antemf)
.endc
.end
