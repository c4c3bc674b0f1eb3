kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 105
res = "low"
cap = "low"

[[spec]]
name = "core_startup"
figure = "core.t90_ns"
max = 50
unit = "ns"
cell = "spalm_core"
