corners = ["slow", "fast"]
eye_row = "rate_eye"
errors_row = "rate_function"
current_row = "rate_m1_ones"

[[sweep]]
name = "Data rate"
parameter = "rate_gbps"
unit = "Gb/s"
values = [1.0, 1.5, 2.0]
held = {level_ua = 50}

[[sweep]]
name = "Input range"
parameter = "level_ua"
unit = "uA"
values = [50, 100]
held = {rate_gbps = 1.0}
