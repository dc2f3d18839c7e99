# trimmed limits: max and min rows, a zero limit, the model rows and a stretch row
kind = "models"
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

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "resolution"
figure = "model.resolution_mk"
max = 5
unit = "mK rms"
about = "model: rms of 10 ms sinc2 conversions"

[[spec]]
name = "readout_error"
figure = "model.readout_error_mk"
max = 20
unit = "mK"
about = "model: readout against the ideal average after a first-order fit"

[[spec]]
name = "offset"
figure = "offset.offset_uv"
max = 50
unit = "uV"
about = "schematic: residual input offset"

[[spec]]
name = "phase_margin_cm"
figure = "int1_loop.pm_cm_deg"
min = 55
unit = "deg"
about = "extracted: common-mode loop of the first integrator"

[[spec]]
name = "decimator_hold_slack"
figure = "decimator_flow.hold_slack_ns"
min = 0
unit = "ns"
reason = "logic: the flow script times the slow and fast corners itself"
about = "worst hold slack"

[[spec]]
name = "resolution_stretch"
figure = "model.resolution_mk"
max = 1
unit = "mK rms"
stretch = true
about = "model: resolution in a 10 ms conversion"
