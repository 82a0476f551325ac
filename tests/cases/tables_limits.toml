kind = "models"
kit = "nokit"

# a max row and a min row
[[spec]]
name = "loss"
figure = "switch.il_db"
max = 1.8
unit = "dB"
about = "loss, # not a comment inside a string"

[[spec]]
name = "isolation"
figure = "switch.iso_db"
min = 20
unit = "dB"
at = {temp = [85], vdd = 1.08}
corners = ["tt", "ss_hot"]
