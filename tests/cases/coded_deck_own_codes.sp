pemrx test deck that sets its own code
.include ../cells/pemrx_core.spice
.param gain_code=15
.end
