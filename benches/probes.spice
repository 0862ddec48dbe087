* Bench probes: the deck's settings as constant nodes, written beside the waveforms
vimbalance_probe imbalance_probe 0 {imbalance}
rimbalance_probe imbalance_probe 0 1meg
vmsel_probe msel_probe 0 {msel}
rmsel_probe msel_probe 0 1meg
