pemrx two-tone IIP3 in receive at the codes set at test
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, pa into 50 ohm
rlo vss lo 300
rpa pa vss 50
vvss vss 0 0
vvdd vdd 0 {vdd}
rtxen vss txen 1k

vhigh high 0 {vdd}
xgain high vss trim4 trim3 trim2 trim1 trim0 gain_pins code={gain_code}
xpower high vss txp2 txp1 txp0 power_pins code={power_code}

* -30 dBm each at 2.440 and 2.450 GHz, emf 20 mV peak each (rf::emf_peak -30)
* the 10 MHz spacing makes the common period 100 ns
vtone1 antemf mid sin(0 20m 2.44g)
vtone2 mid 0 sin(0 20m 2.45g)
rant antemf ant 50

rtx tx vss 50
rout out vss 50

* klu solves the transient steps in about a third less cpu than the default solver, with the same time points
.options klu
.control
set wr_singlescale
save v(out) v(antemf)
* 10 ns for the match to settle, then one common period; 20 ns moved the figure by 0.01 dB at tt
tran 5p 110n 0 5p
wrdata iip3.txt v(out) v(antemf)
.endc
.end
