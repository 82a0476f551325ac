.include trsw.spice
.include trsw_drive.spice
.include lna.spice
.include trim_dac.spice
.include bias.spice
.include txdrv.spice

.subckt pemrx_core ant tx rxsw lna_g lna_s lna_d txen trim4 trim3 trim2 trim1 trim0 lo txp2 txp1 txp0 drv vdd vss sub
x1 ant tx rxsw tx_on rx_on vss sub trsw
x2 txen tx_on rx_on vdd vss trsw_drive
x3 lna_g lna_s lna_d vcas sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vdd vss lna
x4 trim4 trim3 trim2 trim1 trim0 sel4 sel3 sel2 sel1 sel0 selb4 selb3 selb2 selb1 selb0 vcas vdd vss trim_dac
x5 lna_g vcas tx_on rx_on vdd vss bias
x6 lo tx_on txp2 txp1 txp0 drv vdd vss txdrv
.ends pemrx_core
