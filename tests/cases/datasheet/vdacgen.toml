include = "tests/cases/datasheet/vdacgen.limits.toml"

[library]
cells = ["bdc_vdacgen"]

[[spec]]
name = "vdacgen_ratio"
figure = "vdacgen.vdac_ratio_error_pct"
about = "V_DAC at the time of the first decision over VEX when the samplers open, against 10/11 (generator alone)"
max = 0.5
unit = "%"
at = {msel = 31}
