kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "phase_margin_dm"
figure = "int1_loop.pm_dm_deg"
min = 55
unit = "deg"
about = "extracted: differential loop of the drawn core"
