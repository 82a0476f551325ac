receive deck writing a current
.control
run
wrdata out.txt v(ant) i(vvdd)
.endc
.end
