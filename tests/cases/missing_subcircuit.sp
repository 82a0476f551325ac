missing part
v1 a 0 1
x1 a 0 nothere
.control
op
.endc
.end
