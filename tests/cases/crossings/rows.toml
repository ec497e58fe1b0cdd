[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "zt_100mhz"
figure = "ac.zt_dbohm"
min = 60
unit = "dBOhm"

[[spec]]
name = "bandwidth_stretch"
figure = "ac.bw_mhz"
min = 800
unit = "MHz"
stretch = true
