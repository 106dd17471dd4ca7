kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

# hot with low resistors
[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "noise"
max = 30
