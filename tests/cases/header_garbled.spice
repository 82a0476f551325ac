* ff_hot with a word for its temperature
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.option seed=1 method=gear reltol=1e-4
.temp hot
.param vdd=1.08
