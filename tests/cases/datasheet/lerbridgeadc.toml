include = "tests/cases/datasheet/lerbridgeadc.limits.toml"

[library]
cells = ["bdc_sampler", "bdc_vdacgen"]

[[cell]]
name = "bdc_vdacgen"
layout = "build/layout/bdc_vdacgen.gds"

[[spec]]
name = "pulse_shortest"
figure = "pulse.width_min_ns"
about = "sampling pulse at the trim code for the shortest pulse (transistors)"
max = 60
unit = "ns"
