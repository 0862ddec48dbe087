lerbridgeadc energy, controller part: the synthesised controller as kit transistors
.param vbat={vh}
.param imbalance=0.0103
.param cal=0
.param b_os=512
.param trim=13
.include $ROOT/benches/single.spice
.include $ROOT/benches/board.spice
.include $ROOT/benches/quiet.spice
.include $ROOT/build/synth/bdc_ctrl.spice
.include $ROOT/benches/bdc_chip_controller.spice

* The kit's PSP model has no Newton limiting in ngspice. A time step that straddles the moment
* the flip-flops switch sends the iterate to hundreds of volts and then to NaN, and every retry
* starts from that iterate. Breakpoints keep those steps short. The clock buffer switches about
* 2.9 ns into each 5 ns clock ramp, and RST_N and PD cross the input thresholds at about the same
* point of their own ramps.
vclock_mark0 clock_mark0 0 pulse(0 1 {clock_delay+2.6n} 50p 50p {period/2-50p} {period})
rclock_mark0 clock_mark0 0 1k
vclock_mark1 clock_mark1 0 pulse(0 1 {clock_delay+2.9n} 50p 50p {period/2-50p} {period})
rclock_mark1 clock_mark1 0 1k
vclock_mark2 clock_mark2 0 pulse(0 1 {clock_delay+3.2n} 50p 50p {period/2-50p} {period})
rclock_mark2 clock_mark2 0 1k
vedge_mark edge_mark 0 pwl(0 0 {1u+2.3n} 0 {1u+2.6n} 1 {1u+2.9n} 0
+ {pd_fall+2.3n} 0 {pd_fall+2.6n} 1 {pd_fall+2.9n} 0)
redge_mark edge_mark 0 1k

* Only the supply charge matters here, so the digital edges run at a looser reltol. Against
* reltol 1e-4 this read the controller's energy 2.4 % high, in about half the time. At trtol 7
* the run stopped while the supplies ramped.
.option reltol=1e-3 trtol=3

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(done) i(v.xchip.vcontroller_meter)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
tran 10n 55.3u 0 100n uic
let power = v(vdd)*i(v.xchip.vcontroller_meter)
wrdata controller.txt vdd pd done power data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
.endc
.end
