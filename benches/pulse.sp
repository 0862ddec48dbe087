lerbridgeadc pulse: one-shot widths at trim codes 0, 13 and 15, and trig falling inside the pulse

vdd vdd 0 {vdd}
vbias vddbias 0 {vdd}
vlogic vddlogic 0 {vdd}

* bias diode as in bdc_bias
xdiode pbias pbias vddbias vddbias sg13_lv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
ibias pbias 0 100n

* Sample-cycle enable from the controller, one 909 ns cycle
vtrig trig_source 0 pulse(0 {vdd} 200n 0.2n 0.2n 909.09n 5000n)
xtrigbuf trig trig_source vddlogic 0 sg13g2_buf_1
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xdut trig t0 t1 t2 t3 pbias spl splex vdd 0 bdc_oneshot

* second copy, code 15, trig falling 100 ns into the pulse
xdiodecut pbias_cut pbias_cut vddbias vddbias sg13_lv_pmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
ibiascut pbias_cut 0 100n
vtrigcut trig_cut_source 0 pulse(0 {vdd} 200n 0.2n 0.2n 100n 5000n)
xtrigcutbuf trig_cut trig_cut_source vddlogic 0 sg13g2_buf_1
xcut trig_cut vddlogic vddlogic vddlogic vddlogic pbias_cut spl_cut splex_cut vddlogic 0 bdc_oneshot

* half supply for the measures
ehalf half 0 vdd 0 0.5

* level-shifter input inverters
xspln spl_load spl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsplp spl_load spl vddlogic vddlogic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xexn splex_load splex 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xexp splex_load splex vddlogic vddlogic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xspcn spl_cut_load spl_cut 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xspcp spl_cut_load spl_cut vddlogic vddlogic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xexcn splex_cut_load splex_cut 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xexcp splex_cut_load splex_cut vddlogic vddlogic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.control
save v(trig) v(spl) v(splex) v(half) v(trig_cut) v(spl_cut) v(splex_cut)
op
let vh = v(half)
set half = "$&vh"
let high = 2*vh
set high = "$&high"

* code 0, shortest
tran 0.1n 1200n 0 2n
meas tran width_min TRIG v(spl) VAL=$half RISE=1 TARG v(spl) VAL=$half FALL=1
meas tran lag_min TRIG v(spl) VAL=$half FALL=1 TARG v(splex) VAL=$half FALL=1
meas tran cut_spl TRIG v(trig_cut) VAL=$half FALL=1 TARG v(spl_cut) VAL=$half FALL=1
meas tran cut_splex TRIG v(trig_cut) VAL=$half FALL=1 TARG v(splex_cut) VAL=$half FALL=1
let width_min_ns = width_min*1e9
let splex_lag_ns = lag_min*1e9
let trig_cut_ns = max(cut_spl, cut_splex)*1e9
print width_min_ns splex_lag_ns trig_cut_ns

* code 13, nominal
alter vt0 dc=$high
alter vt2 dc=$high
alter vt3 dc=$high
tran 0.1n 1200n 0 2n
meas tran width_nominal TRIG v(spl) VAL=$half RISE=1 TARG v(spl) VAL=$half FALL=1
meas tran lag_nominal TRIG v(spl) VAL=$half FALL=1 TARG v(splex) VAL=$half FALL=1
let width_nominal_ns = width_nominal*1e9
let splex_lag_ns = lag_nominal*1e9
print width_nominal_ns splex_lag_ns

* code 15, longest
alter vt1 dc=$high
tran 0.1n 1200n 0 2n
meas tran width_max TRIG v(spl) VAL=$half RISE=1 TARG v(spl) VAL=$half FALL=1
meas tran lag_max TRIG v(spl) VAL=$half FALL=1 TARG v(splex) VAL=$half FALL=1
let width_max_ns = width_max*1e9
let splex_lag_ns = lag_max*1e9
print width_max_ns splex_lag_ns

.endc
.end
