pemrx rppd thermal noise, one resistor alone in .noise

* noise resistor, driven by a noiseless current source
iin 0 n dc 0 ac 1
xr n 0 0 rppd w=1u l=30u b=0

* same resistor at 1 uA for its value
itest 0 m dc 1u
xrtest m 0 0 rppd w=1u l=30u b=0

.control
op
let r = v(m) / 1u
noise v(n) iin lin 2 1meg 2meg
setplot noise1
let density = onoise_spectrum[0]
setplot op1
let kelvin = 300.15
let ratio = noise1.density^2 / (4 * 1.380649e-23 * kelvin * r)
echo "rppd of $&r ohm at 27 C"
echo "rppd_noise_ratio = $&ratio"
.endc
.end
