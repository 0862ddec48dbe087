* bdc_levelshift: VDD to VH level shifter
.subckt bdc_levelshift in out outb vdd vh vss

* input inverter
xinvn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinvp inb in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-downs
* L=0.6u cuts the off leakage from VH about six times against Lmin at 85 C, and
* W=2.5u still overpowers the load PMOS at ss, -40 C, with VDD 0.95 V
xpdn outb in vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xpdp out inb vss vss sg13_hv_nmos w=2.5u l=0.6u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* cross-coupled loads
* Minimum width and a long channel, so the pull-down wins at low VDD. The outputs
* are the latch nodes themselves, and 0.3u/2u still charges 50 fF in about 12 ns.
xldn outb out vh vh sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xldp out outb vh vh sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch node wiring
cwout out vss 1f
cwoutb outb vss 1f
.ends bdc_levelshift
