kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "edge"
figure = "filter.edge_mhz"
min = 19.776
max = 21.424
unit = "MHz"
samples = 3
corners = ["typical", "slow"]
about = "-0.5 dB edge after calibration"

[[spec]]
name = "ripple"
figure = "filter.ripple_db"
max = 0.6
unit = "dB"
about = "passband ripple to 18 MHz"

[[spec]]
name = "noise"
figure = "noise.inoise_na"
max = 50
unit = "nA"
stretch = true
about = "input noise to 20 MHz (stretch)"

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
max = 1.0
unit = "mV"
samples = 4
statistic = "sigma"
about = "comparator offset, standard deviation"

[[spec]]
name = "model_edge"
figure = "model.edge_error_pct"
max = 2
unit = "%"
about = "model edge against the transistor edge"

[[spec]]
name = "logic_reset"
figure = "logic.reset_unknowns"
max = 0
unit = "outputs"
corners = ["typical"]
reason = "an RTL simulation"
about = "controller outputs unknown after reset"
