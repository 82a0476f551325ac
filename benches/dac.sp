pemrx gain against trim code in receive
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice

xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, power code 0, pa into 50 ohm
rlo vss lo 300
rtxp2 vss txp2 1k
rtxp1 vss txp1 1k
rtxp0 vss txp0 1k
rpa pa vss 50
vvss vss 0 0
vvdd vdd 0 {vdd}
rtxen vss txen 1k

* code pins through 1 kohm, set by alterparam
.param code=15
vtrim4 drive4 0 {vdd*floor(code/16)}
vtrim3 drive3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 drive2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 drive1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 drive0 0 {vdd*(code-2*floor(code/2))}
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

vsrc src 0 dc 0 ac 1
rsrc src ant 50
rtx tx vss 50
rout out vss 50

.control
set num_threads=1
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac lin 1 2.441g 2.441g
  let g = mag(2*v(out))
  echo $&g >> dac.txt
  let code = code + 1
end
.endc
.end
