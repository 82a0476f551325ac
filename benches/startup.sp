pemrx reference start-up, slow supply ramp and zero-current start
.include ../cells/pemrx_core.spice

vvss vss 0 0

* normal operating point
vnormal vnormal 0 dc {vdd}
xnormal gnormal vnormal vss bias

* supply from 0 V over 100 us
vramp vramp 0 pwl(0 0 100u {vdd})
xramp gramp vramp vss bias

* operating point held at zero current, released after 1 us
* leakage alone starts the loop 5 to 8 us later at tt, so the start is judged 2 us after release
vzero vzero 0 dc {vdd}
xzero gzero vzero vss bias
xholdn xzero.ngate holdn vss vss sg13_lv_nmos w=2u l=0.13u
xholdp xzero.pgate holdp vzero vzero sg13_lv_pmos w=4u l=0.13u
vholdn holdn 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
vholdp holdp 0 pwl(0 0 1u 0 1.1u {vdd})

.options method=gear reltol=1e-4
.control
tran 200n 130u
meas tran normal find v(xnormal.nres) at=130u
meas tran ramp find v(xramp.nres) at=130u
meas tran zero find v(xzero.nres) at=3.1u
meas tran zero_start find v(xzero.nres) at=0
let ramp_ratio = ramp / normal
let zero_ratio = zero / normal
let zero_start_ratio = zero_start / normal
echo "held start at $&zero_start_ratio of the normal reference current"
echo "current_ratio = $&ramp_ratio"
echo "current_ratio = $&zero_ratio"
.endc
.end
