# a small configuration for the datasheet's tests: corners and four rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
cap = "wcs"
params = {vddl = 1.08}

[[spec]]
name = "delay"
figure = "link.delay_us"
max = 1.5
unit = "us"
about = "delay, worst edge"

[[spec]]
name = "env_fall_slew"
figure = "peakdet.fall_slew_v_per_us"
min = 0.2
unit = "V/us"
about = "fall slew | at 1.2 V peak"

[[spec]]
name = "hysteresis_mismatch"
figure = "trim.hyst_mv"
min = 6
max = 16
samples = 2
unit = "mV"
about = "hysteresis over seeds"

[[spec]]
name = "window_centre"
figure = "trim.centre_mv"
min = -3
max = 3
samples = 2
unit = "mV"
about = "centre over seeds"

[[spec]]
name = "model_depth_gap"
figure = "model.depth_gap_pp"
max = 1
unit = "pp"
about = "model against transistors"
