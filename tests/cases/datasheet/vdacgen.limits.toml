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
about = "V_DAC generator alone, extracted, loaded by both DAC sides switched as in a conversion up to Connect and still after it: time from the sampling pulse after which V_DAC stays within V_DAC/2048 of its static value, in a run that lasts at least 100 us after the pulse"
max = 50
unit = "us"
at = {msel = 31}
