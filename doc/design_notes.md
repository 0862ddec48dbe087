# Design notes

Failures met while building lerbridgeadc, each with its cause and fix. Block figures quoted here
come from the block benches run while designing (schematic, plain ngspice), not from CI.

## Controller and benches

**Controller outputs stuck at 0 V in d_cosim.** The cosimulated wrapper had one 95-bit output
port. With Icarus, d_cosim passed only bits 0 to 30 of it, onto the wrong nodes. The outputs now
leave as four ports of at most 31 bits, listed MSB first in declaration order.

**Conversions a dozen cycles short.** In the whole-circuit run, trig came 3 cycles early and DONE
17 cycles early. The input bridges had a band between in_low and in_high in which they hand
Icarus an unknown level, and 0 to x and then x to 1 are two rising edges for the controller's
registers. A 5 ns clock edge crossed the band in about a nanosecond, and whether the analog steps
landed inside it decided whether a cycle was counted twice. The bridges now have one threshold
at half VDD.

**The sampling pulse lasted 770 ns in the whole circuit** and 170 ns on its own bench. The
one-shot hangs 1 pF on pbias, which sits at VDD in power-down, and 100 nA could not pull it down
within the 3.6 us wake. The pbias diode now carries 400 nA (four units wide, so the one-shot's
copies are unchanged) and settles in under 2 us.

**Operating point failed with the controller in d_cosim.** Icarus outputs are unknown at the
operating point, the level shifters sat between states, and gmin and source stepping failed. The
benches now start from zero (uic), ramp the supplies in 1 us, short the battery resistor for the
first 3 us and hold PD high for 3.3 us, with the IBIAS diode and nbias started near their level
(IBIAS flows in power-down, so a real part has them settled when PD falls).

**Transient start stalled at the divider's break-before-make latch.** With uic and the supplies
present at time zero, every node jumped at once. Ramping the battery and VDD from zero fixed it.

**A conversion took 5.6 CPU minutes.** Half of the time steps fall in the eleven bit cycles, and
ngspice tightens trtol from 7 to 1 as soon as the deck holds an XSPICE device. At xtrtol 7 the
run was 30 % faster but the sampling pulse came out 7 ns short; at 3 it is 20 % faster with the
pulse, V_DAC and the code unchanged, so the configuration set xtrtol to 3 (now 4, see below).

**Stability bench operating point failed at MSEL 12.** The 19 deselected unary top plates float
behind off transmission gates, and gmin stepping failed with rshunt at 1 TOhm. The bench gives
every node 10 pS (rshunt 100 GOhm), which the buffer's output conductance does not notice: the DC
loop gain is the same 96 dB with all plates selected.

**The gate-level controller sat unpowered in the energy bench.** Every output stayed near 50 mV
and the supply delivered no current. With the node vdd on a continuation line beside the
subcircuit's name, ngspice took it for the parameter vdd and wired every cell to a new node
named {vdd}. The generated subcircuit now lists vdd and vss first, as the analog top does.

**Sixty-two flip-flops held a static code.** The range lines sel and the lift lines m were
registered one flip-flop a line, although they only follow range_q, which loads while the
converter waits. Each is now the thermometer code of range_q gated by one registered enable, so
the lines still switch only on a clock edge and only with their enable. The synthesised
controller fell from 99 to 57 flip-flops and from 5,074 to 3,708 transistors, and the controller
testbench and the logic bench pass unchanged. In d_cosim every line switches at the same edge as
before.

**Set flip-flops did not map.** sg13g2_stdcell has reset flip-flops only. The synthesis script
runs dfflegalize to turn the power-down-high registers into reset flip-flops with inverters.

## V_DAC generator and bias

**Buffer first sized with equal 1u/4u input halves and 2.4 pF Cc.** The unity-gain bandwidth was
450 kHz and ff_hot showed 17 degrees of margin, because the bottom halves sat in triode and Cc
current leaked into the tail. A long low-gm bottom half, a wide top half and Cc of 1.5 pF fixed it.

**Loop gain read from the closed loop was wrong** (59 dB and 8 degrees against 92 dB and 125
degrees), because the split node follows EXS and Cc feeds EXS forward to the output. The cell now
has a sense input (vfb), tied to vdac at the top, so the bench opens the loop there.

**Bias gate switch leaked about 1 nA at ff_hot** as a core device. An hv switch leaks 0.13 nA.

**C_EXS path 1.19 times slower than the input path at ss_cold** with a 3 um switch. A 6 um switch
with a longer rppd gives 1.16.

**Break-before-make of the divider had only 0.3 ns** with plain NOR gates, which switch near
mid-rail. Weak long PMOS stacks and a slow inverter give 2.7 ns.

## DAC, level shifter and sampler

**Z kicked 144 mV below ground** when a 24 um Z reset opened, because Z floats on about 140 fF
while Y also floats. A clamp on splex_h during the pulse, a minimum Z reset on a filtered copy of
zrst and a dummy that kicks Z upwards keep it above ground.

**Input-dependent injection** from the sampler's channel charge changed a 62 mV sample by 0.83 mV.
Dummies on spl_hb at three quarters of the switch width bring it under 0.3 LSB.

**Deselected selection NMOS drained X by 0.2 nA at ff_hot** at L = 0.45 um. L = 0.6 um gives
about 20 pA.

**A core device on Z drifted it 2.4 mV during the bits** at ff_hot. Every device on Z is hv.

## Comparator and one-shot

**Latch stuck balanced under gear.** With 1 ns steps the first latch sat at its balanced point for
the whole phase on a 60 uV input, because gear damps the unstable mode at large steps. The final
latch resolves under gear with TMAX 10 ns down to 60 uV.

**2.3 pJ a decision and 55 mV of common-mode kick**, because the integrators ran up to VDD. Stop
switches in the tail open on the first latch-node fall: 0.7 pJ and 13 mV at tt.

**Offset from the output latch.** A NAND SR latch on the latch nodes loaded them by its own state.
A NOR SR latch on the done inverters removed it.

**Latch-dominated offset of 1.3 mV.** The preamplifier's gain at the trip was only 2 to 5. Larger
pair and latch devices and a weak clocked footer bring the sigma to 0.7 mV.

**230 nA of leakage at ff_hot with clk low**, from the long latch devices' lower threshold. A
clock-gated footer cuts it to 18 nA.

**Shortest pulse 144 ns at ss_cold** with switches between the mirror drains and the ramp. All trim
switches now sit on the source side.

**The pbias kick doubled the shortest pulse.** Turning the mirrors on draws channel charge through
pbias. A 1 pF capacitor from pbias to VDD holds it.

## Accuracy repairs of the first whole circuit

The first whole-circuit run read up to 29 LSB high at ff_hot and missed the ramp by half an LSB
at tt. Reading its waveforms decision by decision gave the faults below.

**The N side's lower array clamped below ground.** The N side drives the complement of the bits,
so at the purge its five lower plates sat on V_DAC while the lower node was grounded. Every lower
bit the SAR then set pulled the floating node down, to -1.28 V at tt, where the off purge switch
clamped it, and the five lower bits weighed about half. The lower node now has a transmission-gate
purge to its own reference: ground on the P side, whose plates start on ground, and the rail on
the N side, whose plates start on the rail. Each side then moves only towards the other end. The
convert bench prints the lowest of both X nodes and both lower nodes from the end of the purge to
the end of Done (`dac_node_min_mv`); it is -5.9 mV at tt MSEL 31 (schematic, `signoff sim
signoff/lerbridgeadc.toml convert --corner tt`), from the lift and start code landing in the same
cycle, against 1.28 V under ground before. The code error at tt MSEL 31 fell from 9 to 1 LSB with
this fix alone.

**V_DAC was 2 % to 6 % short of 10/11 of the excitation.** We probed the generator alone (vdacgen
bench, tt, MSEL 31, schematic) at the end of the pulse, after the join and at the time of the
first decision:

| Node | End of pulse | 50 ns later | After the join | First decision |
|---|---|---|---|---|
| VEX | 3.158 V | 0.003 V | | |
| EXS | 3.165 V | 3.094 V | 2.810 V | 2.809 V |
| V_DAC | | | | 2.810 V |

The join (10/11 within 0.1 %) and the buffer (0.4 mV of offset) were sound. The loss was in the
C_EXS sampler. Its PMOS switch took its gate from the level shifter's rising output spl_hb, which
took about 10 ns to pass the threshold, while the excitation switch opened 6 ns after spl and VEX
fell to zero. EXS followed VEX down through the still-closed switch and lost 70 mV (2.2 %). The
input samplers are NMOS on the falling spl_h and were already open, so only the reference lost
its charge. At ff_hot the faster excitation pull-down made it 6 %. The switch gate now comes from
a local hv inverter on spl_h, which opens the switch within about a nanosecond of the input
samplers, and the dummy follows one inverter later. The ratio error at the first decision is now
0.1 % at every corner on the generator alone and in the whole circuit (vdacgen and convert
benches, schematic), and the code error at three-quarter scale is 4 to 5 LSB at all three
corners against 9, 1 and 29 before.

**The lift table left Z near ground at MSEL 12.** The table followed two thirds of the unary
cells and ignored the binary array and the wiring in C_X. With C_X = 44.3 C_u a selected cell plus
40 C_u, and Z's common mode 0.95 (alpha · 10/11 - 1/2) · V_EX, the lifted count is now chosen for
every MSEL to put Z nearest 0.3 V at 3.15 V of excitation: floor((2 · MSEL + 3) / 3) cells, one more
than before at two ranges in three. Z then stays between 0.2 V and 0.41 V over 2.8 V to 3.5 V at
every range. In the convert runs (schematic) Z at the first decision sits at 0.24 V to 0.42 V
over the three corners and MSEL 12 and 31.

**Z went a few microvolts under ground at the edges of the Z reset.** At the end of Done the kick
dummy falls one inverter after zrst rises, before the delayed reset closed. The reset gate is now
zrst OR its delayed copy, so it closes on zrst itself and opens only after the kick has lifted Z.
A first version with a second reset switch on zrst alone opened that switch before the kick and
took Z 2.7 mV under ground at Connect.

**The comparator window read a few microvolts under ground at Connect.** Three attempts
were made, each on the convert bench at tt, MSEL 31 (schematic except for the extracted V_DAC
generator in the third):

1. A second reset pair on zrst itself, in parallel with the delayed one. The Done edge was clean,
   but at Connect this pair opened before the kick and took Z 2.7 mV under ground.
2. One reset pair on zrst OR its delayed copy (NOR and inverter). Z read -4.2 uV at Connect, and
   -7.9 uV with the NOR's PMOS stack swapped, because the stack's middle node shared its charge
   with the reset gate.
3. A NAND of zrstraw and the filtered zrstb drives the reset, with the fast input on the lower
   NMOS. The Done edge stays clean and Z dips 2.0 uV for about 50 ps at the moment the zrst
   buffer switches, while the reset is still closed. Held at ground, Z already rests at -0.09 uV.

What was left is supply and gate coupling onto a node that a closed switch holds at ground. The
1 pF load on each Z that cured the comparator's kickback (below) also takes this coupling down
seven times. In CI's run of commit c5e9604 the window reads +0.06 uV to +0.28 uV at its lowest at
tt and ss_cold, but -0.58 uV to -0.66 uV at ff_hot at every range, with the reset still closed at
Connect, so the row stays pending.

Reading that run's waveforms shows the ff_hot case in two parts. Before Connect, with the reset
closed, Z already rests at -0.3 uV to -0.4 uV and drifts lower over the Prepare phase, while it
rests at +0.5 uV at tt and +0.65 uV at ss_cold. Some leakage out of Z at 85 C flows through the
reset's on-resistance. Then Z dips another 0.26 uV as zrst falls, before the reset opens. A fourth
attempt quadrupled the reset switch (1.2 um wide) to lower its resistance (convert bench, ff_hot,
MSEL 12, the deck of that run with only this change). The rest point moved up, but the larger
switch's channel charge at release outweighed the kick dummy and took Z 226 uV under ground
3 ns after Connect, so the switch stays at 0.3 um.

## Controller layout

**The clock root drove 16 buffers** against the Liberty fanout limit of 8, after clock tree
synthesis with buffers every 100 um. The tree had no level between the root and its sixteen
leaf buffers on a core 150 um wide. At 50 um it gets levels in between, and every driver
stays at 8 or fewer.

**One Metal3 spacing error held the router for 17 iterations** (10.5 CPU minutes for the whole
flow). The platform's core margin of 17.5 um leaves the outer TopMetal ring about 1 um from the
die edge, and the ring's via stacks down to Metal1 came too close to clk's pin on the east edge.
A margin of 20 um clears the pins, and the router now ends clean after its sixth iteration
(8.7 CPU minutes for the flow and both final timing runs).

## Simulation time

**A conversion took 7.8 CPU minutes** at tt with the machine loaded (ten single-threaded runs on
eight logical cores), against a budget of 4. The KLU solver cut the vdacgen bench from 2.6 to
2.25 CPU minutes with the same figures to five digits, and a step limit of 25 ns instead of 10 ns
cut a conversion to 6.7 CPU minutes with the same code, window, settling and ratio (tt, MSEL 31).
A relative tolerance of 1e-3 cut it to 5.0 minutes but put a -543 mV spike on Z, so it was not
taken.

With ngspice's accounting on (tt, MSEL 31, 25 ns limit), device loading took 374 of 439 seconds:
33,000 Newton iterations of about 940 PSP transistors, 8,975 accepted and 2,102 rejected time
points. In the 33 us of Prepare the 25 ns limit alone set 36 points a cycle, and the clock edges
another 48. A 100 ns limit gives the same figures (code, window, settling, ratio, pulse width) and
took a conversion to about 5.4 CPU minutes, still above the budget of 4. Three other changes were
tried on the same deck and not taken: trtol 7 for the XSPICE decks (4.9 minutes, but 15 ns steps
across the one-shot's threshold ended the pulse 13 ns early in the whole circuit), a reltol of
3e-4 and the trapezoidal method (the pulse 7 to 9 ns short), and a clock with smooth tanh edges
instead of a pulse source (more time points, and a 16 ns shorter pulse).

**Looser tolerances move the sampling pulse, not the code.** The convert deck of CI's run of commit
c5e9604 was rerun with ngspice's accounting (tt, MSEL 31, few other runs on the machine): 258 CPU
seconds and 9,500 time points at reltol 1e-4 and xtrtol 3. At reltol 2e-4 it took 226 seconds with
the same code and figures, but at ff_hot and MSEL 12 VEX stayed high for 140.4 ns, against 147.8 ns
at 1e-4 and 159.5 ns at 5e-5. At 3e-4 the tt pulse fell to 154 ns. The tolerance stays at 1e-4.
An xtrtol of 4 instead of 3 took 7 % fewer time points at tt, with the same code, pulse, V_DAC,
ratio and window at tt and ss_cold (MSEL 31), and 159.1 ns at ff_hot, MSEL 12, so the
configuration now sets 4.

**The pulse in a conversion can end one solver step early.** The pulse bench, with a 2 ns step
limit, gives 169.3 ns at tt and 164.2 ns at ff_hot. In CI's run of commit c5e9604, at the 100 ns
limit, VEX stayed high for 169.0 to 169.1 ns at 13 of the 15 ramp points that ran, but for 158.0 and
158.1 ns at points 4 and 12, and for 146 to 150 ns in all three ff_hot convert runs. The timing
capacitor charges linearly, so the solver's steps grow to 10 to 30 ns during the pulse, and the
snap PMOS makes the threshold crossing regenerative, so a long implicit step can land on the
switched state early. The codes at points 4 and 12 are in line with their neighbours (1.0 and
2.3 LSB from nominal, against 2.3, 0.7, 2.0 and 2.5 LSB at points 3, 5, 11 and 13). Short steps
over the pulse were tried with a train of breakpoints. A pulse source with zero width set none,
and one with 0.5 ns pulses every 2 ns set 3,000 time points over 320 ns in a small test deck,
a third of a conversion's points, so neither was taken. The pulse rows are judged on the pulse bench.

## Runs that stop

**The gate-level energy run stopped at 5.7 us** with "timestep too small" at the decap, after
warnings of a singular matrix at a synthesised net. At ngspice's default trtol of 7, which holds
for this deck because it has no XSPICE device, gear stepped across the flip-flops' clock edges
into a Newton iterate of NaN, and every retry started from it. Three things fixed it together.
The synthesis script now puts a buf_16 on every net into CLK or RESET_B, as clock tree synthesis
would, because the clock pin fed 99 flip-flops and one _1 output fed 80 resets, and their slow
edges stalled the solver. Three breakpoint sources mark the moment the clock buffer switches in
every cycle (and the RST_N and PD edges), so no step straddles it. And the deck takes the trtol of
3 and the 100 ns step limit of the d_cosim decks. The run then went to the end and read 1.05 nJ
with code 766, the same code as the d_cosim conversion (clean-clone run of `.ci/run` on commit
5a246ca with these changes), and 1.07 nJ in CI's run of commit c5e9604, after the one-shot's
wire load. It takes about 78 CPU minutes, so it sets the wall time of CI.

**That run took 73 minutes and set CI's wall time.** About 100 time points of about 10 ps fall on
each clock edge, where the flip-flops switch, so the gate-level controller cost far more than the
analog circuit. The energy bench now runs in two parts. The first is the whole circuit with the
controller in Icarus, with VH and VDD metered, which counts the analog blocks, the bridge and the
line buffers and level shifters. The second runs the synthesised controller alone as kit
transistors and meters only its supply. The first stage of every line it drives sits on supplies of
its own, so only its input charge is counted, and the comparator's output is replayed from the
first run. The second part must read the same code. The split was checked on the netlist of
commit c5e9604: the parts read 0.9014 nJ and 0.1724 nJ (after taking out 6 pJ of the IBIAS mirror
that the second run's meter also saw), 1.0738 nJ against 1.0748 nJ for the single run in CI's
run of that commit. The controller part then took 64 CPU minutes at reltol 1e-4 and trtol 3.
Since only supply charge is wanted there, it was tried at ngspice's default tolerances
(reltol 1e-3, trtol 7). That took 26 CPU minutes and read 0.1871 nJ, 8.5 % high on the part and
1.4 % on the total. With the 57-flip-flop controller (above) the part read 0.1126 nJ at the tight
tolerances in 48 CPU minutes and 0.1164 nJ at the defaults in 20. In CI's run of commit 2e23b7c,
though, the part stopped at 0.38 us, while the supplies ramp, after warnings of a singular matrix
at a gate's inner node; an rshunt of 1 TOhm stopped at the same instant. It now runs at
reltol 1e-3 with trtol 3: the same deck went to the end in 27 CPU minutes on a loaded machine and
read 0.1153 nJ, 2.4 % above the tight figure, which errs on the safe side of a maximum.

**Offset sample 3 stopped at 48.9 us** in the bit cycles in CI's run of commit 5619226. In the
full run of commit 34fec51 all eight samples ran to the end (0 to 14 LSB). The shorted inputs
leave the comparator's final latch near balance, where gear takes nanosecond steps, so a NaN
iterate there is still possible at trtol 3; an explicit trtol of 1 in the offset deck is the
candidate fix, not yet run on all samples.

**Conversions stop on "timestep too small"** a few times in every full run. In a clean-clone run
of `.ci/run` on commit 5a246ca four stopped: convert at tt and MSEL 12 at 9.477 us and offset
sample 8 at 9.495 us, both where the one-shot's ramp reaches the threshold inverter and the snap
PMOS closes the loop, and ramp points 4 and 8 at 47.08 us and 53.45 us, inside bit decisions.
Every one ended at a 1.25e-19 s step. ngspice's OSDI load routine evaluates a compiled device at
the last Newton iterate, and after a rejected step the retry starts from the iterate that failed.
The kit's PSP model has no limiting, so once a step across a regeneration sends the iterate away,
every shorter step fails as well. itl4 = 100 and gmin = 1e-11 stopped at the same instant. A 50 ns
or 25 ns step limit ran past it, and so did a 2 fF wire load on the one-shot's running node, which
had none. With that capacitor all four runs went to the end at the 100 ns limit, with the pulse
0.4 ns longer at tt (169.3 ns).

The capacitor only changed the sequence of steps. CI's run of commit c5e9604, which has it, stopped
in three other places: ramp point 1 at 9.483 us and trim at ss_cold, sample 2, at 69.47 us, both
in a one-shot snap, and ratiometric at ss_cold at 49.84 us in a bit decision. The 9148af7 run at a
25 ns limit had no such stop, the 5619226 run at 25 ns had one, so a shorter limit lowers the rate
without ending it, at about a fifth more CPU time. We keep 100 ns, list each stopped row in
signoff/pending with a reason that starts with 'tool:', and rerun the stopped deck with a shorter
limit as a stand-in, from the run folder of that CI run:

| Stopped run | Stand-in | Result | CPU |
|---|---|---|---|
| ramp point 1, tt | same deck, 50 ns limit | code 84, 2.8 LSB from nominal | 5.2 min |
| ratiometric, ss_cold | same deck, 50 ns limit | 980 and 983, a shift of 3 LSB | 10.6 min |
| trim, ss_cold, sample 2 | same deck, 50 ns limit | stopped at 48.93 us, in the first conversion's bits | |
| trim, ss_cold, sample 2 | same deck, 25 ns limit | 509, then 512 with B_OS written, 0 LSB | 9.7 min |

**The snap node now carries 10 fF.** A clean-clone run of `.ci/run` on commit a526293, stopped
after 36 minutes for the next commit, lost ramp point 8 at 9.485 us and ratiometric at tt at
69.47 us, both in a one-shot snap, and ripple at ss_cold at 51.65 us in a bit decision. With 8 fF
of MIM beside the 2 fF wire on the node running, the snap loop switches more slowly, and three
decks that had stopped in a snap went to the end: ramp point 8 of that run (code 545, 0.1 LSB from
nominal), and ramp point 1 (code 84, VEX high for 169.8 ns) and trim at ss_cold, sample 2 (509,
then 512) of CI's run of commit c5e9604. The pulse bench then reads 170.0 ns at tt instead of
169.3 ns, and at ss_cold the shortest pulse is 51.6 ns (limit 60) instead of 49.95 ns. Stops in
the bit decisions, where the comparator's latch regenerates from a small residue, remain. In
CI's run of commit 2e23b7c, which has the capacitor, no run stopped in a snap, and in every
convert run VEX stayed high within 0.3 ns of the others at its corner (169.8 to 169.9 ns at tt,
182.6 to 182.9 ns at ss_cold, 159.8 to 159.9 ns at ff_hot). Two runs stopped in a bit decision,
ramp point 7 at 48.00 us and ratiometric at ss_cold at 53.47 us. The same ramp deck with a 50 ns
step limit reads 479, 0.1 LSB from nominal (5.3 CPU minutes).

**Ripple at ss_cold stopped on "time reversal in Icarus Shim VPI"** in CI's runs of commits
5619226 and 9148af7. The run itself went to the end: ngspice's d_cosim shim prints this error when
the analog side rejects a step after the digital side has already moved on, here by 0.14 ns at
67.5 us and again at 107.5 us, and the sign-off reads any ngspice error as a failed run. The
reversal depends on the exact time steps. In CI's run of commit c5e9604 it came again, at
112.5 us at ss_cold, and that run also went to the end.

**Ripple at ss_cold reads 3 LSB** (limit 2) once it runs to the end (ripple bench, schematic with
the extracted V_DAC generator, CI's run of commit c5e9604, read from its waveforms). The clean
conversion reads 765 and the rippled one 768, with a VH edge 9.6 ns before the samplers open.
With the ripple on VH alone the rippled code is again 768 (edge 6.8 ns before, working-tree run),
and on VDD alone 766, so VH carries it. Three attempts are recorded:

1. CI's runs of 5619226 and 9148af7: no figure, the run was read as failed (above).
2. The Z load capacitors of the kickback repair: 3 LSB at ss_cold, 1 LSB at tt, 0 at ff_hot.
3. Wider input switches on a sharp gate edge, below: 2 LSB at ss_cold, 1 LSB at tt and ff_hot,
   in a working copy. The change is kept on the branch ripple-input-switches and is not yet in
   the netlist that CI runs, because it has not had a full CI run. CI's run of commit 2e23b7c,
   without it, reads 3 LSB at ss_cold, 2 LSB at tt (a run read as failed, see above) and 1 LSB at
   ff_hot.

For the third attempt both conversions of the ss_cold deck (copied from CI's run of c5e9604) were
probed. The shift is in the sample. With the ripple stopped 100 ns after the samplers open the
code is again 768, and the held Y_P - Y_N over EXS is 1.0288 % in the clean conversion and
1.0402 % in the rippled one. That is 1.1 % of the sampled difference, which at three-quarter
scale is 2.8 LSB. (Earlier we counted the error against the code from zero, not from mid-scale,
and asked for only 0.4 %.) The input pins and C_EXS follow the VH step about alike. The error is
made in the switches. At ss_cold the selection switch and the sampler have about 0.35 V of
overdrive, and at the P input, 30 mV above the N input, they add up to 666 Ohm against 600 Ohm.
The step drives a common-mode current of a few microamps through both sides into C_S just before
the sample, and the difference of the two drops (0.23 mV just before the samplers open) is held
as signal. The samplers also opened on the shifter's slow edge about 4 ns before C_EXS, which added
to it.

On the branch the selection switches are 40u and the samplers 48u, twice the first sizes. The
samplers open on a two-inverter buffer on VH about 0.6 ns before C_EXS, and the N side's selection
gates have their own inverters on VH so they follow a VH step as the P gate does. The dummies are
30u, which keeps the sampled gain within 0.05 % of the first sizes at every corner. In a block
bench (sampler, shifters, extracted generator, bridge and decap) a 50 mV VH drop 2 ns to 40 ns
before the samplers open moves the held ratio by at most 1.0 LSB at ss_cold, against 2.4 LSB
before, and 0.8 LSB at tt and 0.9 LSB at ff_hot, against 1.4 and 1.3 LSB. Twice the width again
gained only 0.15 LSB, because the input pins then lag C_EXS more. In the ss_cold ripple deck the
held ratio moves by 0.38 % and the codes read 765 and 767. About half of that is the last
decisions. With the ripple only up to the sample, or only after it, each run reads 766, and after
the sample the residues on Z move by at most 20 uV. The sign-off's ripple run at ss_cold printed
the Icarus shim's time reversal (at 67.5 us and 107.5 us) and went to the end. The same deck with
a 50 ns step limit reads 765 and 766, 1 LSB. At tt and ff_hot both read 1 LSB, but with the
edge 21 ns and 27 ns before the samplers open, because those runs were made before the snap
capacitor. The branch's convert runs read the window at ff_hot 0.4 to 0.6 uV lower than before,
its ratiometric stand-in at ss_cold (50 ns limit) 2 LSB, and its trim at tt moved sample 1's raw
offset from +11 to -12 LSB (residual 0 LSB); ramp, energy, offset, pulse, stability, model and
the other trim and ratiometric runs were not run on it.

At tt and ff_hot the bench misses its aim: the edge it places 8 ns before the predicted opening
moves the opening itself. VDD steps by 50 mV there, the one-shot's threshold follows VDD, and the
second pulse ends 13 to 14 ns before the first one did, so the edge falls just after the samplers
open and the bench prints the edge before it (494 ns). Only ss_cold, where the pulse moved less,
had the edge where the bench means it to be. Those early ends were the solver's (see Simulation
time). With the snap capacitor (Runs that stop) the edge falls 7.0 ns, 9.0 ns and 8.0 ns before
the samplers open at tt, ss_cold and ff_hot (CI's run of commit 2e23b7c), and tt now reads
2 LSB (766, then 768) where it read 1 LSB with the edge after the opening.

## Comparator kickback on Z

**The ratiometric shift was 7 to 8 LSB.** The ratiometric bench converts +1.9 % with the battery at
3.0 V and then 3.6 V, and read 972 and 980 at tt (nominal 984). Probing both conversions of one run
(tt, schematic with the extracted V_DAC generator) showed the sampled differential input at
1.9049 % and 1.9064 % of VEX and V_DAC at 0.9075 of EXS in both, so the analog samples were
ratiometric. With both conversions at 3.3 V the run still read 972 and 980, and a 10 ns step
limit gave the same decisions, so the codes parted wherever a residue sat near a decision. In the
last three decisions the comparator decided for the DAC side with residues of -0.53, -0.73 and
-0.84 mV on Z.

Reading Z through one decision of the convert bench (tt, MSEL 31) showed why. At nanosecond scale Z
sees only C_S in series with the small Y node, because X sits behind the Y-X switch, so Z is an
island of about 150 fF. When the comparator clock rises, the input pair's tail step and the
integrating nodes couple through the pair's 48 um gates and lift both Z nodes by 58 mV within
4 ns. The two islands differ by about 2 %, so Z_P - Z_N stepped +1.1 mV inside the integration
window on every decision, whichever way it went. The comparator therefore had a dynamic offset of
-0.3 to -0.8 mV that followed the code and the Y voltages, and no redundancy was left to absorb it
in the last decisions.

A 1 pF MIM capacitor from each Z to ground now sits beside the Z reset. It adds the same
capacitance to both islands, so the common-mode kick falls to a few millivolts and its differential
part with it. At balance Z_P - Z_N is zero, so the capacitors hold no differential charge and the
code's balance point does not move. The attempts, each a ratiometric run at tt (two conversions):

1. The first probe (no change): 8 LSB, at a 25 ns and at a 10 ns step limit.
2. 1 pF and 2 pF from each Z to ground: 1 LSB in both (980/981 and 982/983). The convert bench
   read a code error of 2 and 1 LSB instead of 4. At ss_cold and ff_hot 1 pF gives 3 and 2 LSB.
3. 1 pF across Z_P and Z_N, in two halves with opposite plates: 4 LSB. This keeps the common mode
   as it was and only shunts the differential step, which was not enough. 0.5 pF to ground gave
   3 LSB of code error, against 2 at 1 pF, and still let the Z window dip to -0.1 uV.

The cost is at Connect: Y's move now pulls charge through C_S into the grounded capacitors, and so
through the DAC plates out of the rail. V_DAC dips 7 mV and is still 3.8 mV low at the first
decision at tt, against 1.2 mV before, and recovers over about 3 us. The settling row, which looks
for V_DAC's last exit from V_DAC/2048 of its value at the first decision, reads 35 us at every
corner (limit 50) instead of 14 us, and the ratio error 0.08 % to 0.16 % (limit 0.5 %). The
repeated 64-LSB weight absorbs the early error.

## Model against the transistors

**The model read 3 LSB above the transistors at +2 % and 3 LSB below at -2 %** (ramp bench, tt,
MSEL 31, schematic with the extracted V_DAC generator, working tree). The transistors gave 1005 and
18, the model 1008 and 15, so the model's gain was 0.6 % high. The capacitor reading and the
generator were not the cause. V_DAC over VEX is 0.9096 in the generator run and 0.9080 to 0.9104
across the transistors' eleven decisions, and the samplers alone keep 0.9998 of the differential
input. The transistors part from the model in the last decisions: at +2 % they decided for P with
residues of -0.17 and -0.23 mV on Z and for N at -0.41 mV, so their threshold sat near -0.3 mV.

The comparator's evaluation kicks both Z islands (see the kickback section above), and how much of
the kick each island keeps depends on its X. At balance X_P - X_N equals the sampled input, so a
threshold that follows X_P - X_N reads as a gain error. A block run with the sampler and the
comparator, X held apart by ideal sources and Z started from a set difference, shows it directly
at tt: the threshold is -0.32 mV with X 32 mV apart and -0.64 mV with 64 mV, and it falls to
-0.51 mV when X sits at 1.86 V instead of 1.98 V.

The model now has a parameter x_coupling, the share of X_P - X_N that the comparator adds to
Z_P - Z_N. The model and ramp benches find it with that block run, at the X and Z levels of the
model's own last decision on a 2 % input. Three attempts were made, each on the ramp at tt:

1. No X term: 3 LSB, with 1008 and 15 at the ends.
2. x_coupling from the block run with the comparator started from its DC operating point, X on
   ideal sources and VH at 3.3 V: 0.0083, and 3 LSB the other way (1002 and 21, CI's run of
   commit c5e9604). There the evaluation lifted Z by 26 mV common mode and 0.57 mV differential,
   while in the conversion the same decision lifted it by 15.6 mV and 0.23 mV. A clock through the
   kit's buffer with a 1 ns edge left the block run unchanged. The thresholds quoted above come
   from this block run.
3. The block run under the converter's conditions (below): 0.0046, and 1 LSB at worst.

The difference was the comparator's own state. We reran CI's deck of ramp point 15 with the
comparator's internal nodes saved and compared its last decision with the block run. While the
clock is low the preamp's tail floats, because the tail switch is off and the input pair drains
the tail only by its subthreshold current. The tail comes down from about 0.43 V at the end of one
evaluation to 0.33 V at the start of the next, before every decision but the first. At the DC
operating point it sits at 0.09 V, so in the block run the clock edge swung it by 0.49 V instead
of 0.25 V and kicked Z almost twice as far. Two smaller conditions were off as well. VH sits near
3.247 V during the bits, because the decap recovers from the pulse through the 15 kOhm battery
resistor, and the lower VH raises the resistance of the Y-X switches. X rose by about 2 mV during
the evaluation and took up part of the kick, while ideal sources held it still.

| Block run at tt | x_coupling |
|---|---|
| DC operating point, X on ideal sources, VH 3.3 V | 0.0083 |
| after a previous decision, X on ideal sources, VH 3.3 V | 0.0042 |
| after a previous decision, X on ideal sources, VH 3.247 V | 0.0050 |
| after a previous decision, X on C_X, VH 3.247 V | 0.0046 |

The search resolves 23 uV, which is 0.0004 of x_coupling at 64 mV between the X nodes.

The block run now clocks the comparator once, a clock period ahead and with Z held, and starts
every try of the threshold search from the comparator's internal nodes 20 ns before the next
edge. X floats on C_X from the capacitance run (13.8 pF at MSEL 31) behind switches that open
with those on Z, and VH is the generator run's level at the first decision. Set to the levels of
the converter's last decision at +2 %, this block run follows its Z_P - Z_N within about 8 uV over the
first 40 ns of the evaluation. As a check that needs no model, the transistors' own decisions 8
to 10 at the fifteen ramp points that ran put the coefficient between 0.0040 and 0.0048, taking
the threshold as proportional to X_P - X_N. Against the transistor codes of CI's run (point 1
from its 50 ns stand-in), the model now differs by 1 LSB at five points and agrees at the other
eleven, and the ramp bench itself (working tree, tt) read model errors of 1, 1 and 0 LSB at
points 0, 13 and 15. The block runs take about 20 CPU seconds a ramp point, of which the previous
decision takes 1.5 s. In CI's run of commit 2e23b7c the model read 0 or 1 LSB from the transistors
at the 15 points that ran. Point 7 stopped in ngspice, so the row stays pending as a tool item,
and the model's 479 there equals the transistors' 50 ns stand-in.
