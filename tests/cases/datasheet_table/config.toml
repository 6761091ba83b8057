include = "tests/cases/datasheet_table/limits.toml"

[library]
cells = ["ccii", "biquad_hq"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "biquad_hq"
layout = "build/layout/biquad_hq.gds"

[[bench]]
name = "filter"
cell = ["ccii", "biquad_hq"]
command = "python3 benches/filter.py"

[[bench]]
name = "noise"
cell = ["ccii", "biquad_hq"]
command = "python3 benches/noise.py"

[[bench]]
name = "replica"
cell = ["ccii"]
command = "python3 benches/replica.py"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[spec]]
name = "rc_error"
figure = "replica.rc_error_pct"
min = -1
max = 1
unit = "%"
samples = 3
about = "replica R1 C1 against its target"
