kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "vdacgen_settle"
figure = "vdacgen.settle_us"
max = 50
unit = "us"
at = {msel = 31}
