pemrx device voltages in receive against the antenna power, one power a run
* the core sits at the top level under its own port names, so that the post finds every device terminal
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

* power_dbm has no default: each run takes it from signoff sim --at, and the post checks the emf
.param available_dbm={power_dbm}
.param amplitude={0.632456 * pow(10, available_dbm / 20)}
* tone from 0.2 ns, 5 ns for the coils to settle, then 8 whole periods measured
.param frequency=2.441e9
.param periods=8
.param start=0.2n settle=5n
.param stop={start + settle + periods / frequency}

vvss vss 0 0
vvdd vdd 0 {vdd}
vhigh high 0 {vdd}

xcore ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 lo txp2 txp1 txp0 drv vdd vss sub pemrx_core
xboard rxsw lna_g lna_s lna_d out drv pa vdd vss sub pemrx_board
* receive at the codes set at test, lo held still through the synthesizer's 300 ohm, pa into 50 ohm
rtxen vss txen 1k
rlo vss lo 300
rpa pa vss 50
xgain high vss trim4 trim3 trim2 trim1 trim0 gain_pins code={gain_code}
xpower high vss txp2 txp1 txp0 power_pins code={power_code}

vant source 0 dc 0 sin(0 {amplitude} {frequency} {start})
rant source ant 50
rtx tx vss 50
rout out vss 50

* reltol 1e-3 and 5 ps steps, as the p1db decks need with the input fingers in rfmode 1
.options method=gear reltol=1e-3 klu
.tran 20p {stop} 0 5p

.control
set wr_singlescale
save v(source) v(ant) v(out) v(tx) v(rxsw) v(lna_g) v(lna_s) v(lna_d) v(sub) v(xcore.x3.casc) v(xcore.sel4) v(xcore.sel3) v(xcore.sel2) v(xcore.sel1) v(xcore.sel0) v(xcore.selb4) v(xcore.selb3) v(xcore.selb2) v(xcore.selb1) v(xcore.selb0) v(xcore.tx_on) v(xcore.rx_on) v(xcore.x5.ngate) v(xcore.x5.pgate) v(xcore.x5.nres) v(xcore.x5.kick) v(xcore.x5.vmir) v(xcore.vcas) v(xcore.x5.vcn) v(xcore.x5.ncg) v(xcore.x5.ndrain) v(xcore.x5.ndiode) v(xcore.x5.vrep) v(xcore.x5.kstack) v(xcore.x1.ats) v(xcore.x1.gts) v(xcore.x1.ptx) v(xcore.x1.dtx) v(xcore.x1.gth) v(xcore.x1.stx) v(xcore.x1.ars) v(xcore.x1.grs) v(xcore.x1.prx) v(xcore.x1.drx) v(xcore.x1.grh) v(xcore.x1.srx)
run
wrdata rx_ratings.txt v(source) v(ant) v(out) v(tx) v(rxsw) v(lna_g) v(lna_s) v(lna_d) v(sub) v(xcore.x3.casc) v(xcore.sel4) v(xcore.sel3) v(xcore.sel2) v(xcore.sel1) v(xcore.sel0) v(xcore.selb4) v(xcore.selb3) v(xcore.selb2) v(xcore.selb1) v(xcore.selb0) v(xcore.tx_on) v(xcore.rx_on) v(xcore.x5.ngate) v(xcore.x5.pgate) v(xcore.x5.nres) v(xcore.x5.kick) v(xcore.x5.vmir) v(xcore.vcas) v(xcore.x5.vcn) v(xcore.x5.ncg) v(xcore.x5.ndrain) v(xcore.x5.ndiode) v(xcore.x5.vrep) v(xcore.x5.kstack) v(xcore.x1.ats) v(xcore.x1.gts) v(xcore.x1.ptx) v(xcore.x1.dtx) v(xcore.x1.gth) v(xcore.x1.stx) v(xcore.x1.ars) v(xcore.x1.grs) v(xcore.x1.prx) v(xcore.x1.drx) v(xcore.x1.grh) v(xcore.x1.srx)
.endc
.end
