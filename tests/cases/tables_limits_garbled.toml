[[spec]]
name = "loss"
figure = "switch.il_db"
max = 1.8 dB
