receive deck with one wrdata line
vvdd vdd 0 1.2
.control
save v(ant) v(xcore.x3.casc) v(lna_d)
run
wrdata out.txt v(ant) v(xcore.x3.casc) v(lna_d)
.endc
.end
