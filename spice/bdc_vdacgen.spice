* lerbridgeadc V_DAC generator: C_EXS sampler, 10/11 divider, follower OTA, rail
.subckt bdc_vdacgen vh vex vdac vfb spl_h share_h share_hb pre_hb ota_en_h nbias vss

* C_EXS sampler
* The series resistor brings the path to about 4 kOhm, so tau matches the input samplers (16 ns).
* A wide switch keeps most of that in the resistor, which spreads less over the corners.
xrsample vex sample_mid vss rppd w=1u l=12u
xmsample exs sample_gate sample_mid vh sg13_hv_pmos w=6u l=0.4u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
* The half-size dummy takes back most of the switch's channel charge when the sampler opens.
xmdummy exs dummy_gate exs vh sg13_hv_pmos w=3u l=0.4u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u

* sampler gate drivers
* The switch must open on the fast falling edge of spl_h. The shifter's rising spl_hb
* took 10 ns, the excitation was already off, and EXS lost 2 % through the open switch.
* The dummy's gate follows one inverter later, so it turns on after the switch is off.
xmgatep sample_gate spl_h vh vh sg13_hv_pmos w=2u l=0.4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmgaten sample_gate spl_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdummyp dummy_gate sample_gate vh vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmdummyn dummy_gate sample_gate vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* C_EXS, ten 400 fF units
xcexs0 exs vss cap_cmim w=16.28u l=16.28u
xcexs1 exs vss cap_cmim w=16.28u l=16.28u
xcexs2 exs vss cap_cmim w=16.28u l=16.28u
xcexs3 exs vss cap_cmim w=16.28u l=16.28u
xcexs4 exs vss cap_cmim w=16.28u l=16.28u
xcexs5 exs vss cap_cmim w=16.28u l=16.28u
xcexs6 exs vss cap_cmim w=16.28u l=16.28u
xcexs7 exs vss cap_cmim w=16.28u l=16.28u
xcexs8 exs vss cap_cmim w=16.28u l=16.28u
xcexs9 exs vss cap_cmim w=16.28u l=16.28u

* divider unit
xcdiv div vss cap_cmim w=16.28u l=16.28u
xmreset div reset_gate vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmjoin div join_gate_b exs vh sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* break-before-make for the divider
* Two cross-coupled NORs with weak PMOS stacks, so neither output rises before the
* other is close to ground. The join switch therefore never overlaps the reset.
xmnor1p1 nor1_mid share_h vh vh sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnor1p2 reset_gate join_gate nor1_mid vh sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnor1n1 reset_gate share_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnor1n2 reset_gate join_gate vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnor2p1 nor2_mid share_hb vh vh sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnor2p2 join_gate reset_gate nor2_mid vh sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnor2n1 join_gate share_hb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmnor2n2 join_gate reset_gate vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xminvp join_gate_b join_gate vh vh sg13_hv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xminvn join_gate_b join_gate vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* OTA tail, 4x the reference
* Every enable switch runs on ota_en_h, so ota_en_hb is not used inside.
xmtail tail_switch nbias vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmtailen tail ota_en_h tail_switch vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* input pair, split length
* Each input device is a long bottom half, which sets gm, under a wide top half, which
* gives the Cc node a low impedance. Cc goes to the midpoint on the exs side, which is
* tied to exs and not to VH, so a VH step is not coupled across Cc onto the rail.
* Two fingers each, interdigitated with the partner device in the layout.
xmina1 split_minus vfb tail vss sg13_hv_nmos w=0.6u l=20u ng=2 as=0.174p ad=0.087p ps=2.36u pd=0.88u
xmina2 mirror vfb split_minus vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.16p ad=0.58p ps=8.58u pd=2.29u
xminb1 split_plus exs tail vss sg13_hv_nmos w=0.6u l=20u ng=2 as=0.174p ad=0.087p ps=2.36u pd=0.88u
xminb2 stage1 exs split_plus vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.16p ad=0.58p ps=8.58u pd=2.29u

* PMOS load
xmload mirror mirror vh vh sg13_hv_pmos w=1u l=4u ng=2 as=0.29p ad=0.145p ps=2.58u pd=0.79u
xmloadout stage1 mirror vh vh sg13_hv_pmos w=1u l=4u ng=2 as=0.29p ad=0.145p ps=2.58u pd=0.79u

* output stage
* Wide and short so it stays in weak inversion with 0.25 V across it at ss_cold.
xmout vdac stage1 vh vh sg13_hv_pmos w=40u l=0.5u ng=4 as=11.6p ad=11.6p ps=88u pd=88u
xmsinken vdac ota_en_h sink_switch vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmsink sink_switch nbias vss vss sg13_hv_nmos w=48u l=4u ng=8 as=13.9p ad=13.9p ps=100u pd=100u
xmoff stage1 ota_en_h vh vh sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* compensation
xccomp split_plus vdac cap_cmim w=31.5u l=31.5u
* Holds the output gate to VH, so a VH step leaves the output current alone. It cuts the
* ripple on vdac from 2.7 to 0.6 mVpp and costs about 15 degrees of phase margin.
xcgate stage1 vh cap_cmim w=25.7u l=25.7u

* rail capacitor and precharge
* Six units, because one MIM may hold at most 5625 um2.
xcrail0 vdac vss cap_cmim w=62.05u l=62.05u
xcrail1 vdac vss cap_cmim w=62.05u l=62.05u
xcrail2 vdac vss cap_cmim w=62.05u l=62.05u
xcrail3 vdac vss cap_cmim w=62.05u l=62.05u
xcrail4 vdac vss cap_cmim w=62.05u l=62.05u
xcrail5 vdac vss cap_cmim w=62.05u l=62.05u
xmpre vdac pre_hb vh vh sg13_hv_pmos w=2u l=0.4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends bdc_vdacgen
