* code pins through 1 kohm to node high or to vss by each bit; the open side is 1 Tohm, as rshunt is elsewhere
.subckt gain_pins high vss trim4 trim3 trim2 trim1 trim0 code=15
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
rhigh4 high trim4 {bit4 > 0.5 ? 1k : 1t}
rlow4 vss trim4 {bit4 > 0.5 ? 1t : 1k}
rhigh3 high trim3 {bit3 > 0.5 ? 1k : 1t}
rlow3 vss trim3 {bit3 > 0.5 ? 1t : 1k}
rhigh2 high trim2 {bit2 > 0.5 ? 1k : 1t}
rlow2 vss trim2 {bit2 > 0.5 ? 1t : 1k}
rhigh1 high trim1 {bit1 > 0.5 ? 1k : 1t}
rlow1 vss trim1 {bit1 > 0.5 ? 1t : 1k}
rhigh0 high trim0 {bit0 > 0.5 ? 1k : 1t}
rlow0 vss trim0 {bit0 > 0.5 ? 1t : 1k}
.ends gain_pins

.subckt power_pins high vss txp2 txp1 txp0 code=4
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
rhigh2 high txp2 {bit2 > 0.5 ? 1k : 1t}
rlow2 vss txp2 {bit2 > 0.5 ? 1t : 1k}
rhigh1 high txp1 {bit1 > 0.5 ? 1k : 1t}
rlow1 vss txp1 {bit1 > 0.5 ? 1t : 1k}
rhigh0 high txp0 {bit0 > 0.5 ? 1k : 1t}
rlow0 vss txp0 {bit0 > 0.5 ? 1t : 1k}
.ends power_pins
