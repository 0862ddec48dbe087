* Bench board around the chip: battery and decap, VDD, bridge, clock, bias and logic pins
* The deck sets imbalance, msel, cal, b_os, trim, vbat and pd_fall, and for a second
* conversion pd_rise, pd_fall2, vbat2, cal2 and msel_second at the time second_setting. It drives
* the nodes ripple (volts, subtracted from VH and VDD) and recharge (above 0.6 V shorts the 15 kOhm),
* and names the controller model bdc_ctrl_model.

* One threshold at half VDD: a band between in_low and in_high gives Icarus an unknown level,
* and 0 to x to 1 is two rising edges for the controller's registers.
.model bdc_in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model bdc_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.param period=909.09n
.param clock_delay=227n

* battery behind 15 kOhm and the 1.2 nF decap. The run starts from zero (uic), because the
* controller's outputs are unknown at an operating point: the supplies ramp up in 1 us, the
* bench shorts the battery resistor for the first 3 us, and PD stays high for 3.3 us. IBIAS
* flows in power-down, so in a system its diode and the nbias line have long settled; here the
* SoC's reference gives 1 uA for the first 1.5 us to charge them.
vbattery battery 0 pwl(0 0 1u {vbat} {second_setting} {vbat} {second_setting+100n} {vbat2})
rbattery battery decap 15k
cdecap decap 0 1.2n
bvh_ripple decap vh_pin v = v(ripple)
vh_meter vh_pin vh 0
vsupply supply 0 pwl(0 0 1u {vdd})
bvdd_ripple supply supply_ripple v = v(ripple)
rsupply supply_ripple vdd_pin 0.5
vdd_meter vdd_pin vdd 0
cvdd vdd 0 100p

* Between conversions the bench may short the battery resistor, so that the next conversion
* starts from a settled VH without tens of microseconds of idle simulation.
sbattery battery decap recharge 0 bench_switch
.model bench_switch sw vt=0.6 vh=0.1 ron=20 roff=1e12

* 6 kOhm bridge on VEX; vinp - vinn = imbalance * vex
rbridge1 vex vinp {6k*(1-imbalance)}
rbridge2 vinp 0 {6k*(1+imbalance)}
rbridge3 vex vinn {6k*(1+imbalance)}
rbridge4 vinn 0 {6k*(1-imbalance)}
cpinp vinp 0 2p
cpinn vinn 0 2p

* 1.1 MHz clock with 5 ns edges through 200 Ohm
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 5n 5n {period/2-5n} {period})
rclock clock_source clk 200
cclk clk 0 20f

* reset released at 1 us; PD falls at pd_fall, rises at pd_rise and falls again at pd_fall2
vreset reset_source 0 pwl(0 0 1u 0 1.005u {vdd})
rreset reset_source rst_n 1k
vpd pd_source 0 pwl(0 {vdd} {pd_fall} {vdd} {pd_fall+5n} 0 {pd_rise} 0 {pd_rise+5n} {vdd}
+ {pd_fall2} {vdd} {pd_fall2+5n} 0)
rpd pd_source pd 1k

* logic pins, each through 1 kOhm
.func bit_of(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index+1))}
vcal cal_source 0 pwl(0 {vdd*cal} {second_setting} {vdd*cal} {second_setting+5n} {vdd*cal2})
rcal cal_source cal 1k
vmsel0 msel0_source 0 pwl(0 {vdd*bit_of(msel, 0)} {second_setting} {vdd*bit_of(msel, 0)}
+ {second_setting+5n} {vdd*bit_of(msel_second, 0)})
rmsel0 msel0_source msel0 1k
vmsel1 msel1_source 0 pwl(0 {vdd*bit_of(msel, 1)} {second_setting} {vdd*bit_of(msel, 1)}
+ {second_setting+5n} {vdd*bit_of(msel_second, 1)})
rmsel1 msel1_source msel1 1k
vmsel2 msel2_source 0 pwl(0 {vdd*bit_of(msel, 2)} {second_setting} {vdd*bit_of(msel, 2)}
+ {second_setting+5n} {vdd*bit_of(msel_second, 2)})
rmsel2 msel2_source msel2 1k
vmsel3 msel3_source 0 pwl(0 {vdd*bit_of(msel, 3)} {second_setting} {vdd*bit_of(msel, 3)}
+ {second_setting+5n} {vdd*bit_of(msel_second, 3)})
rmsel3 msel3_source msel3 1k
vmsel4 msel4_source 0 pwl(0 {vdd*bit_of(msel, 4)} {second_setting} {vdd*bit_of(msel, 4)}
+ {second_setting+5n} {vdd*bit_of(msel_second, 4)})
rmsel4 msel4_source msel4 1k
vb_os0 b_os0_source 0 {vdd*bit_of(b_os, 0)}
rb_os0 b_os0_source b_os0 1k
vb_os1 b_os1_source 0 {vdd*bit_of(b_os, 1)}
rb_os1 b_os1_source b_os1 1k
vb_os2 b_os2_source 0 {vdd*bit_of(b_os, 2)}
rb_os2 b_os2_source b_os2 1k
vb_os3 b_os3_source 0 {vdd*bit_of(b_os, 3)}
rb_os3 b_os3_source b_os3 1k
vb_os4 b_os4_source 0 {vdd*bit_of(b_os, 4)}
rb_os4 b_os4_source b_os4 1k
vb_os5 b_os5_source 0 {vdd*bit_of(b_os, 5)}
rb_os5 b_os5_source b_os5 1k
vb_os6 b_os6_source 0 {vdd*bit_of(b_os, 6)}
rb_os6 b_os6_source b_os6 1k
vb_os7 b_os7_source 0 {vdd*bit_of(b_os, 7)}
rb_os7 b_os7_source b_os7 1k
vb_os8 b_os8_source 0 {vdd*bit_of(b_os, 8)}
rb_os8 b_os8_source b_os8 1k
vb_os9 b_os9_source 0 {vdd*bit_of(b_os, 9)}
rb_os9 b_os9_source b_os9 1k
vspl_trim0 spl_trim0_source 0 {vdd*bit_of(trim, 0)}
rspl_trim0 spl_trim0_source spl_trim0 1k
vspl_trim1 spl_trim1_source 0 {vdd*bit_of(trim, 1)}
rspl_trim1 spl_trim1_source spl_trim1 1k
vspl_trim2 spl_trim2_source 0 {vdd*bit_of(trim, 2)}
rspl_trim2 spl_trim2_source spl_trim2 1k
vspl_trim3 spl_trim3_source 0 {vdd*bit_of(trim, 3)}
rspl_trim3 spl_trim3_source spl_trim3 1k

* IBIAS: 100 nA from a PMOS mirror on VDD
ireference mirror 0 pwl(0 1u 1.5u 1u 1.6u 100n)
xmirror_diode mirror mirror vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror_out ibias mirror vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

xchip vh vdd 0 vex vinp vinn ibias clk rst_n pd cal
+ msel4 msel3 msel2 msel1 msel0
+ b_os9 b_os8 b_os7 b_os6 b_os5 b_os4 b_os3 b_os2 b_os1 b_os0
+ spl_trim0 spl_trim1 spl_trim2 spl_trim3
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 done bdc_chip
