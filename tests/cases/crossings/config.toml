include = "tests/cases/crossings/rows.toml"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.71
temp = 100
res = "high"
cap = "high"

[[spec]]
name = "final_code"
figure = "cal.final_code"
min = 1
max = 30
unit = "code"
