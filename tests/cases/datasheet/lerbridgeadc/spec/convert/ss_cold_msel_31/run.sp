lerbridgeadc convert
.param vbat={vh}
.param imbalance=0.0103
.param msel=31
.end
