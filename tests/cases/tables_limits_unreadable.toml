[[spec]]
name = "loss"
max 1.8
