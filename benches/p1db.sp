pemrx switch compression in transmit, five powers and the rated one, one after another
* the core sits at the top level, so that its inner nodes keep their names once extracted
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

vvss vss 0 0
vvdd vdd 0 {vdd}
vtxen drive 0 dc {vdd}

* rated_dbm is the rated transmit power, which the post reads back from this line
.param rated_dbm=2
.csparam rated_dbm={rated_dbm}

* tone starts 0.2 ns in, as a sine from t = 0 stalls the first step at ss_cold
.param power_dbm=0
.param amplitude={0.632456 * pow(10, power_dbm / 20)}
xcore1 ant1 tx1 rxsw1 lna_g1 lna_s1 lna_d1 txen1 trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 lo1 txp2_1 txp1_1 txp0_1 drv1 vdd vss sub1 pemrx_core
xboard1 rxsw1 lna_g1 lna_s1 lna_d1 out1 drv1 pa1 vdd vss sub1 pemrx_board
* lo held still through the synthesizer's 300 ohm, pa into 50 ohm, the codes set at test
rlo1 vss lo1 300
rpa1 pa1 vss 50
rtxen1 drive txen1 1k
xgain1 vdd vss trim4_1 trim3_1 trim2_1 trim1_1 trim0_1 gain_pins code={gain_code}
xpower1 vdd vss txp2_1 txp1_1 txp0_1 power_pins code={power_code}
vtx1 source1 0 dc 0 sin(0 {amplitude} 2.441e9 0.2n)
rtx1 source1 tx1 50
rant1 ant1 vss 50
rout1 out1 vss 50

* reltol 1e-3: with the input device in rfmode 1 (nqs charge) the run stalls at its first step with 1e-4
* klu gives the default solver's figures for about 30% less cpu
* one power a run: five cores side by side shared one time step and stalled at tt
* rshunt gives the nodes that float in transmit, the trim buffers' outputs on vcas at vss among them, a path to
* ground: without it the operating point met a singular matrix at ss_cold at the slow part's codes
.options method=gear reltol=1e-3 klu rshunt=1e12
.control
set wr_singlescale
save v(source1) v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)

* the five compression points, then the rated power
* each run keeps 16 ns, as the gain from 15 dBm up still moves at 16 ns while the bias drifts under the tone
* (0.07 dB a ns at 20 dBm and ss_bcs), so a shorter run moves the 1 dB point
foreach power 0 5 15 20 25 $&rated_dbm
  alterparam power_dbm = $power
  reset

  * steps per power: the 0 dBm reference and 20 dBm carry the 1 dB point and keep 5 ps, as 10 ps moved the
  * 20 dBm gain by 0.01 dB at tt, and the 1 dB point at ss_hot moves 5.5 times as far as that gain. 20 ps
  * moves the 15 dBm gain by about 0.01 dB, and the device peaks at 2 and 5 dBm by under 1 mV as the post
  * refines them between samples. 25 dBm takes 4 ps, as 10 ps stalls at ss_cold, and twice the default
  * truncation tolerance, which saves a fifth of its time at ss_cold and ss_bcs and moves its gain 0.001 dB.
  set step = 20p
  set truncation = 7
  if $power = 0 | $power = 20
    set step = 5p
  end
  if $power = 25
    set step = 4p
    set truncation = 14
  end
  option trtol = $truncation
  tran 20p 16n 0 $step
  wrdata p1db_{$power}.txt v(source1) v(ant1) v(xcore1.x1.ats) v(xcore1.x1.gts) v(xcore1.x1.ptx) v(xcore1.x1.dtx) v(xcore1.x1.gth) v(xcore1.x1.stx) v(xcore1.x1.ars) v(xcore1.x1.grs) v(xcore1.x1.prx) v(xcore1.x1.drx) v(xcore1.x1.grh) v(xcore1.x1.srx) v(sub1)
end
.endc
.end
