kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "ramp_code_error"
figure = "ramp.code_error_lsb"
about = "16-point input ramp, |code - nominal code| at MSEL 31 (transistors)"
max = 16
unit = "LSB"
corners = ["tt"]
at = {ramp_step = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]}

[[spec]]
name = "convert_code_error"
figure = "convert.code_error_lsb"
about = "three-quarter-scale conversion, |code - nominal code| at MSEL 31 (transistors)"
max = 16
unit = "LSB"
at = {msel = 31}

[[spec]]
name = "comparator_window"
figure = "convert.vz_margin_mv"
min = 0
unit = "mV"
at = {msel = [12, 31]}

[[spec]]
name = "energy"
figure = "energy.energy_nj"
about = "energy per conversion from PD falling to a valid code, bridge and controller included (transistors)"
max = 2.5
unit = "nJ"
corners = ["tt"]
at = {msel = 31}

[[spec]]
name = "snr"
figure = "model.snr_db"
about = "SNR for a full-scale sine at OSR 1 (model, noise from .noise estimates)"
min = 46
unit = "dB"

[[spec]]
name = "snr_osr4"
figure = "model.snr_osr4_db"
about = "SNR for a full-scale sine at OSR 4 (model), stretch goal"
min = 54
unit = "dB"
stretch = true

[[spec]]
name = "model_agreement"
figure = "ramp.model_error_lsb"
about = "|model code - transistor code| on the 16-point ramp"
max = 2
unit = "LSB"
corners = ["tt"]
at = {ramp_step = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]}

[[spec]]
name = "pulse_nominal"
figure = "pulse.width_nominal_ns"
about = "sampling pulse at the nominal trim code (transistors)"
min = 153
max = 187
unit = "ns"
corners = ["tt"]
