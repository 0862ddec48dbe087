* bdc_comparator: integrating PMOS preamp, dynamic latch, SR output latch

.subckt bdc_comparator inp inn clk out vdd vss

* clock
xclkn clock_bar clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xclkp clock_bar clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* decision detect
* One equal inverter on each latch node, so both nodes see the same load whatever the
* output state. They stop the preamp and drive the output latch.
xdonepn done_p win_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdonepp done_p win_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdonenn done_n win_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdonenp done_n win_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* integrating preamp
* The tail is a long switch in triode, so the integration current follows VDD and the
* corner. That moves only the decision time, because the gain and noise at the latch trip
* are set by gm/I and the 400 fF. The two stop switches open the tail once either latch
* node falls, so the integrators stop near 0.5 V instead of running up to VDD. At tt that
* takes a decision from 2.75 pJ to 0.71 pJ and the common-mode kick from 55 mV to 13 mV.
xtail tail_a clock_bar vdd vdd sg13_lv_pmos w=0.5u l=1.2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xstopp tail_b done_p tail_a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xstopn tail done_n tail_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 30 um2 a device gives 0.57 mV offset sigma, and W/L 77 keeps the pair in weak inversion
* for gain at the latch trip. The pair has its own n-well on the tail for headroom at 0.45 V.
xinp integ_p inp tail tail sg13_lv_pmos w=48u l=0.625u ng=4 as=13.92p ad=13.92p ps=96.58u pd=96.58u
xinn integ_n inn tail tail sg13_lv_pmos w=48u l=0.625u ng=4 as=13.92p ad=13.92p ps=96.58u pd=96.58u
xcintp integ_p vss cap_cmim w=16.3u l=16.3u
xcintn integ_n vss cap_cmim w=16.3u l=16.3u
* top plate and wire to the latch
cwirep integ_p vss 5f
cwiren integ_n vss 5f
xrstp integ_p clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrstn integ_n clock_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* latch
* win_p falls when inp is above inn, because integ_n then rises faster. The preamp gain at
* the trip is only 3 (ff_hot) to 10 (ss_cold), so the input devices get 16 um2 and the
* cross pairs 1.8 um2. The weak footer keeps the latch off while clk is low, and without it
* the long input devices, whose threshold is lower than a short device's, leaked 230 nA at
* ff_hot. It also slows the latch, so the preamp integrates further before the trip, which
* raised the gain at ff_hot from 1.7 to 3.
xlinp foot_p integ_n latch_tail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xlinn foot_n integ_p latch_tail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xlfoot latch_tail clk vss vss sg13_lv_nmos w=0.3u l=6u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xlcnp win_p win_n foot_p vss sg13_lv_nmos w=3u l=0.6u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xlcnn win_n win_p foot_n vss sg13_lv_nmos w=3u l=0.6u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xlcpp win_p win_n vdd vdd sg13_lv_pmos w=3u l=0.6u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xlcpn win_n win_p vdd vdd sg13_lv_pmos w=3u l=0.6u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xlrp win_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlrn win_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output SR latch
* NOR latch on the done inverters. A NAND latch straight on win_p and win_n loaded them by
* its own state and gave an offset above 60 uV at ff with VDD at 1.08 V.
xsnp1 out done_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsnp2 out out_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xspp1 set_mid done_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xspp2 out out_bar set_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsnn1 out_bar done_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsnn2 out_bar out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xspn1 reset_mid done_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xspn2 out_bar out reset_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* wire to the controller
cwireout out vss 5f

.ends bdc_comparator
