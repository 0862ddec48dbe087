* lerbridgeadc bias: IBIAS input diode, nbias line and gated pbias mirror
.subckt bdc_bias ibias nbias pbias en vdd vss

* input diode
* IBIAS keeps flowing in power-down, so this diode and the nbias line are never gated.
* 2u/4u keeps VGS near 0.70 V at ss_cold, which leaves the SoC mirror 0.38 V on VDD 1.08 V.
xmdiode ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* nbias line filter
* The OTA's tail and sink gates hang on nbias and their drain switches kick it at enable.
* The resistor and capacitor keep that kick off the input diode and the SoC's mirror.
xrfilter ibias nbias vss rhigh w=0.5u l=36u
xcfilter nbias vss cap_cmim w=26u l=26u
cfilter_plate nbias vss 8f

* pbias mirror, 4:1 to the reference
* The one-shot hangs 1 pF on pbias, and pbias starts at VDD when the bias wakes. At 400 nA the
* line settles in under 2 us of the 3.6 us wake; at 100 nA it was still high at the sample and
* stretched the pulse to 770 ns. The diode is four units wide, so a 1u/4u copy still carries 100 nA.
* The gate switch is an hv device because an lv one leaks about 1 nA at ff_hot
* from the pulled-up pbias into the still-biased mirror.
xmcopy copy nbias vss vss sg13_hv_nmos w=8u l=4u ng=4 as=1.16p ad=1.4p ps=10.32u pd=11.6u
xmgate pbias en copy vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmpdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=0.58p ad=0.7p ps=5.16u pd=5.8u

* power-down pull-up
* L = 0.5u keeps its off-state leakage at ff_hot well below 1 % of the mirrored 100 nA.
xmpullup pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* wire loads
cwire_nbias nbias vss 20f
cwire_pbias pbias vss 10f
.ends bdc_bias
