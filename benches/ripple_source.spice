* Ripple of the second conversion: a 50 mVpp 1 MHz square with edges of about 2 ns, phased so
* that an edge falls 8 ns before the samplers open. When the first conversion's pulse rose and
* how long it lasted are measured by two bench timers (1 V per us); the second pulse comes
* exactly 66 clock periods later.
bwidth 0 pulse_width i = (v(xchip.xtop.spl) > 0.5 && time < 30u) ? 1u : 0
cwidth pulse_width 0 1p
rwidth pulse_width 0 1e15

bseen seen_set 0 v = (v(xchip.xtop.spl) > 0.5 || v(seen) > 0.5) ? 1 : 0
rseen seen_set seen 1k
cseen seen 0 10f
brise 0 rise_time i = v(seen) < 0.5 ? 1u : 0
crise rise_time 0 1p
rrise rise_time 0 1e15

bripple ripple 0 v = time > 62.5u ? 0.025*tanh(100*sin(2*pi*1e6*(time - (v(rise_time) + 60 + v(pulse_width))*1e-6 + 8n))) : 0
