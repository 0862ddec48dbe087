* Settings of a single conversion: nothing changes after the first
.param pd_fall=3.318u
.param pd_rise=1
.param pd_fall2=2
.param second_setting=1
.param vbat2={vbat}
.param cal2={cal}
.param msel_second={msel}
