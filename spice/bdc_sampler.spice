* bdc_sampler: bridge excitation switch and input samplers
.subckt bdc_sampler vh vex vinp vinn zp zn xp xn spl_h spl_hb splex_h splex_hb cal_h cal_hb
+ conn_h conn_hb zrst vdd vss

* excitation switch
* 72u gives 84 Ohm at ss, -40 C, with VH drooped to 2.83 V. The drain is the
* shared inner diffusion, which keeps its junction leakage from VH small.
xexc vex exgate vh vh sg13_hv_pmos w=72u l=0.4u ng=8 as=16.38p ad=13.68p ps=93.64u pd=75.04u

* excitation gate driver, about 130 fF of gate
* The long NMOS keeps its leakage from VH low in power-down.
xexdrvp exgate splex_h vh vh sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xexdrvn exgate splex_h vss vss sg13_hv_nmos w=1.5u l=0.6u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* excitation pull-down
xexoff vex splex_hb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input selection
* The P side goes through an always-on copy of the CAL switch, so both inputs see
* the same series resistance in normal and calibration conversions.
xselp inputp vh vinp vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xseln inputn cal_hb vinn vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xselcal inputn cal_h vinp vss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* samplers
* L=0.6u because Y holds for about 45 us with the inputs at ground, and at 85 C a
* minimum-length switch leaks five times more for the same resistance.
xsamplep yp spl_h inputp vss sg13_hv_nmos w=24u l=0.6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
xsamplen yn spl_h inputn vss sg13_hv_nmos w=24u l=0.6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* injection dummies
* Source and drain on Y. They turn on after the samplers open and take back the
* channel charge left on Y, which depends on the input and would otherwise give
* about 1.3 % of gain error. The width was set by simulation, not by the usual half.
xdummyp yp spl_hb yp vss sg13_hv_nmos w=18u l=0.6u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xdummyn yn spl_hb yn vss sg13_hv_nmos w=18u l=0.6u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u

* hold capacitors, bottom plate on Y
xholdp zp yp cap_cmim w=51.6u l=51.6u
xholdn zn yn cap_cmim w=51.6u l=51.6u

* Z load
* At nanosecond scale Z sees only C_S in series with the small Y node, because X sits behind
* the Y-X switch. The comparator's evaluation kicked that island by about 58 mV, and a 2 % mismatch
* between the sides turned it into a 1 mV differential step inside the integration window.
xzloadp zp vss cap_cmim w=25.8u l=25.8u
xzloadn zn vss cap_cmim w=25.8u l=25.8u

* Z clamp during the pulse
* Grounds Z firmly while C_S charges. It takes splex_h, which ends after spl_h,
* so Z is still held when the samplers open.
xzclampp zp splex_h vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xzclampn zn splex_h vss vss sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* Z reset
* Holds Z at ground outside the pulse, so it can be minimum size. Thick oxide,
* because a core NMOS leaks about 100 times more at 85 C.
xzresetp zp zhold vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xzresetn zn zhold vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset gate: zrst or its filtered copy
* The reset must close on zrst itself at the end of Done, before the kick dummy falls, which
* took Z a few uV under ground when the reset waited for the filtered edge. A NAND of zrstraw
* and zrstb closes it on zrst and opens it only once zrstb has lifted Z. The fast input is the
* lower NMOS, so the stack's middle node never shares charge with the reset gate at release.
xzholdp1 zhold zrstraw vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzholdp2 zhold zrstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzholdn1 zhold zrstb zhold_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzholdn2 zhold_mid zrstraw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Z release kick
* When zrst falls, Z floats with only about 140 fF on it, and the reset switch
* alone would leave it a few mV below ground until Y is joined to X. A dummy on
* the inverted zrst lifts Z by 10 to 25 mV instead. The reset opens only once zrstb
* has risen past the NAND's threshold, so the lift comes first, and the 200 kOhm filter keeps the
* first inverter's undershoot off Z. The dummy is thick oxide because a core
* device on Z leaks millivolts away during the bit cycles at 85 C.
xzinv1n zrstraw zrst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xzinv1p zrstraw zrst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzfilter zrstraw zrstb vss rhigh w=0.5u l=75u
xzkickp zp zrstb zp vss sg13_hv_nmos w=0.5u l=2.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xzkickn zn zrstb zn vss sg13_hv_nmos w=0.5u l=2.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Y to X
xconnpn yp conn_h xp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xconnpp yp conn_hb xp vh sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xconnnn yn conn_h xn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xconnnp yn conn_hb xn vh sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wiring and plate loads
* Each Y carries the bottom plate of its C_S, about 25 fF to substrate.
cwvex vex vss 20f
cwexgate exgate vss 5f
cwinputp inputp vss 5f
cwinputn inputn vss 5f
cwyp yp vss 35f
cwyn yn vss 35f
cwzp zp vss 5f
cwzn zn vss 5f
cwzrstraw zrstraw vss 1f
cwzrstb zrstb vss 2f
cwzhold zhold vss 2f
.ends bdc_sampler
