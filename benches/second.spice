* Settings of two conversions in one run, 60 us (66 clock periods) apart. After the first
* result PD rises, the settings change and the bench shorts the battery resistor for 5 us,
* so that VH has recovered from the first conversion before the second starts.
.param pd_fall=3.318u
.param pd_rise=55.7u
.param second_setting=56.2u
.param pd_fall2=63.318u
vrecharge recharge 0 pwl(0 1.2 3u 1.2 3.01u 0 56.7u 0 56.71u 1.2 61.7u 1.2 61.71u 0)
.param msel_second={msel}
