# Two rows and a stretch row for the rows table's tests
kind = "analog"
kit = "sky130"

[[spec]]
name = "ugf"
figure = "loop.ugf_mhz"
min = 1
unit = "MHz"

[[spec]]
name = "iq"
figure = "quiescent.iq_ua"
max = 15
unit = "uA"

[[spec]]
name = "slew"
figure = "slew.sr_vus"
min = 0.5
unit = "V/us"
stretch = true
