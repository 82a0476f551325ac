pemrx gain against trim code in receive
.include ../cells/pemrx.spice
.include ../cells/pemrx_core.spice
.include code_pins.spice

xdut ant tx out pa txen trim4 trim3 trim2 trim1 trim0 txp2 txp1 txp0 lo vdd vss pemrx
* lo held still through the synthesizer's 300 ohm, the power code set at test, pa into 50 ohm
rlo vss lo 300
xpower vdd vss txp2 txp1 txp0 power_pins code={power_code}
rpa pa vss 50
vvss vss 0 0
vvdd vdd 0 {vdd}
rtxen vss txen 1k

* code pins through 1 kohm, stepped by alter
vtrim4 drive4 0 0
vtrim3 drive3 0 0
vtrim2 drive2 0 0
vtrim1 drive1 0 0
vtrim0 drive0 0 0
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k
.csparam trim_high={vdd}

vsrc src 0 dc 0 ac 1
rsrc src ant 50
rtx tx vss 50
rout out vss 50

* alter in place of alterparam and reset, which set up the extracted core's devices again at every code;
* noopiter, as the driver's nand stacks float with lo and the enables low, direct newton fails on every
* operating point and gmin stepping finds it
.control
set num_threads=1
option noopiter
let code = 0
while code < 32
  let high4 = trim_high * floor(code / 16)
  let high3 = trim_high * (floor(code / 8) - 2 * floor(code / 16))
  let high2 = trim_high * (floor(code / 4) - 2 * floor(code / 8))
  let high1 = trim_high * (floor(code / 2) - 2 * floor(code / 4))
  let high0 = trim_high * (code - 2 * floor(code / 2))
  alter vtrim4 dc = $&high4
  alter vtrim3 dc = $&high3
  alter vtrim2 dc = $&high2
  alter vtrim1 dc = $&high1
  alter vtrim0 dc = $&high0
  ac lin 1 2.441g 2.441g
  let g = mag(2*v(out))
  echo $&g >> dac.txt
  let code = code + 1
end
.endc
.end
