* Settings of two conversions in one run, 60 us (66 clock periods) apart. After the first
* result PD rises, the settings change and the bench shorts the battery resistor for 5 us,
* so that VH has recovered from the first conversion before the second starts.
.param pd_fall=10.591u
.param pd_rise=63u
.param second_setting=63.5u
.param pd_fall2=70.591u
vrecharge recharge 0 pwl(0 1.2 3u 1.2 3.01u 0 64u 0 64.01u 1.2 69u 1.2 69.01u 0)
