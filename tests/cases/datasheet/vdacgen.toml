include = "tests/cases/datasheet/vdacgen.limits.toml"

[library]
cells = ["bdc_vdacgen"]
