pemrx test deck at the codes set at test
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice
xcore1 a b c pemrx_core
xgain vdd vss t4 t3 t2 t1 t0 gain_pins code={gain_code}
save v(xcore1.x1.ats) v(xdut.xcore.tx_on) v(xdut.x5.nres)
.end
