Design review
=============

The plan of lerbridgeadc was read, before any design work, by reviewers who had no part in it
and who had only the specification and the plan. They worked concrete cases through it by hand
and reported the faults below, each with its failing case. The plan was then changed. A second
reading of the plan and the specification, also by hand, added the cases S1 to S3. The last
column names the bench, row or test that covers each finding in this project. The first whole
circuit was then read the same way, decision by decision from its waveforms, which gave L1 to L8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - At ff_hot and MSEL 31, a 40 pF to 50 pF rail with a 100 kHz to 200 kHz unity-gain
       bandwidth and 2 uA puts the buffer's second pole near 100 kHz, for 34 to 49 degrees of
       phase margin.
     - high
     - Unity-gain bandwidth of 80 kHz to 120 kHz, a 30 pF to 40 pF rail, up to 3.5 uA and
       60 degrees by design with the compensation taken to an internal node of the input stage.
     - Row ``vdac_phase_margin`` (stability bench, MSEL 12 and 31, every corner) and the planted
       fault ``halved_miller``.
   * - R2
     - PD rising or RST_N falling inside the 170 ns pulse, or a one-shot with no current, left
       the bridge excited with nothing to end the pulse.
     - high
     - The one-shot's output is ANDed with the sample-cycle enable, which PD and RST_N clear
       asynchronously. IBIAS flows in power-down, so the mirrors are awake at the first cycle.
     - Powerdown bench (PD rising 80 ns into the pulse, then ``ih_na`` and ``vex_high_ns``);
       convert bench (``vex_high_ns``); controller testbench (abort inside the sample cycle).
   * - R3
     - With a VH edge 8 ns before the samplers open, the input path (16 ns) and the C_EXS path
       (4 ns) settled differently and the ratio was off by up to 3.3 LSB at ss_cold.
     - medium
     - A kit resistor in series with the C_EXS switch brings both time constants within 20 %.
     - Ripple bench: its ripple is phased from the first conversion so that a VH edge falls
       8 ns before the samplers open in the second (``edge_before_open_ns``).
   * - R4
     - A die with +20 LSB of offset saturated the raw code at 1023 for inputs above +1.98 %.
     - medium
     - Eleven decisions with a repeated 64-LSB weight give a raw code of 0 to 1087, and the
       offset is subtracted with a clamp.
     - Controller testbench (codes at both ends with offsets); ramp bench, whose end points sit
       at +/-2.0 %.
   * - R5
     - The raw offset row was read as running at every corner.
     - none
     - Not a fault: a row with samples runs at the typical corner, and the locked row names tt.
     - Row ``raw_offset``.
   * - R6
     - DAC kicks of 0.2 pC to 0.7 pC kept V_DAC out of its 1.4 mV band until about 50 us
       after the pulse.
     - high
     - The settle row is measured up to the first bit decision, Prepare is 36 cycles, and the
       repeated 64 corrects early wrong decisions.
     - Rows ``vdac_settle``, ``convert_code_error`` and ``ramp_code_error``.
   * - R7
     - A gate-level controller in every convert run would take CI past 45 minutes.
     - medium
     - Energy has its own bench, the only one with the gate-level controller, which runs there
       alone with the comparator's decisions replayed; level-shifter lines go straight into the
       shifters' own inverters; TMAX is 100 ns.
     - CPU times in the README.
   * - R8
     - Offset and noise were budgeted at V_EX = 3.3 V, where the real sample is 3.08 V (tt) and
       2.78 V (ss_cold).
     - medium
     - Budgets restated at the real operating point; comparator sigma at most 1.0 mV.
     - Row ``raw_offset`` (8 mismatch samples at tt) and row ``snr`` (model bench, noise from
       .noise estimates of the blocks at each corner).
   * - R9
     - A quarter-area comparator pair could not move the model's SNR.
     - high
     - The model-moving fault is the split array's bridge capacitor at twice its value.
     - Planted fault ``bridge_capacitor``, which must fail row ``snr``.
   * - R10
     - Through the Miller capacitor, a 50 mVpp square on VH put about 1 LSB on V_DAC at
       three-quarter scale.
     - medium
     - Compensation taken to a node that follows C_EXS instead of VH, and a small capacitor from
       the output gate to VH, for a ripple budget of 5 mVpp on V_DAC.
     - Row ``supply_ripple``; the stability bench prints ``vdac_ripple_mvpp`` for a 50 mVpp VH
       square.
   * - R11
     - Between conversions Z could be driven to -0.6 V and then +1.45 V, because no phase
       opened Y-X or grounded Z.
     - medium
     - Done opens Y-X first; Z and X are grounded one cycle later and stay grounded through
       power-down, Wake and Prepare.
     - Row ``comparator_window`` (Connect to the end of Done) and the controller testbench
       (ordering of the Y-X switch, Z reset and X purge).
   * - S1
     - The settle row compares V_DAC with its own value at the first decision, so a slow
       buffer that is still 20 mV high there passes.
     - medium
     - The own row on the V_DAC ratio compares V_DAC at the first decision with 10/11 of the
       sampled excitation, so a buffer still 20 mV high there (0.7 %) fails it.
     - Own row ``vdac_ratio`` (at most 0.5 %, every corner, MSEL 12 and 31) beside ``vdac_settle``.
   * - S2
     - B_OS is in LSB, whose size depends on MSEL and V_EX, so one calibration does not hold
       after MSEL or VH changes.
     - medium
     - The datasheet asks for one B_OS per MSEL setting and a new calibration when VH moves by
       more than 0.15 V.
     - README (host sequence); ``make offset-range`` checks mismatched samples across MSEL
       outside CI (doc/offset_across_range.md), and its miss is listed in signoff/pending.
   * - S3
     - DONE stayed high just after PD fell, so a polling host took the previous result.
     - high
     - DONE is cleared asynchronously while PD is high, and DATA stays readable.
     - Controller testbench (DONE low at once with PD high, DATA kept).
   * - L1
     - tt, MSEL 31, imbalance -0.4 %: the N side's lower array, purged to ground with its plates
       on V_DAC, was pulled to -1.28 V by the lower bits and clamped by the off purge switch, so
       those bits weighed about half and the ramp ran 64 codes a step against 66.3.
     - high
     - The lower node is purged to ground on the P side and to the rail on the N side, each with
       its plates in their purge state, so no code takes it past either supply.
     - Own row ``dac_node_min`` (convert bench, both X nodes and both lower nodes, at least
       -100 mV at every corner); row ``ramp_code_error``.
   * - L2
     - V_DAC at the first decision was 0.892 (tt) and 0.855 (ff_hot) of VEX at the end of the
       pulse against 10/11, and ff_hot read 29 LSB high.
     - high
     - The C_EXS switch took its gate from the shifter's slow rising output and stayed closed
       while the excitation fell. It now opens on the fast edge through a local inverter.
     - Own rows ``vdac_ratio`` (convert bench) and ``vdacgen_ratio`` (vdacgen bench, generator
       alone), at most 0.5 % at every corner; rows ``convert_code_error`` and ``ratiometric``.
   * - L3
     - ff_hot, MSEL 12: the lift table, two thirds of the unary cells, ignored the binary array
       and wiring in C_X, and Z fell to -176 mV.
     - medium
     - The lifted count is floor((2 MSEL + 3) / 3), from the real C_X, which puts Z between
       0.2 V and 0.41 V for an excitation of 2.8 V to 3.5 V at every range.
     - Row ``comparator_window`` at MSEL 12 and 31, and own row ``comparator_window_msel20`` at
       ff_hot.
   * - L4
     - The gate-level energy run stopped at 6.14 us with a time step too small at the decap, so
       the energy row was not judged.
     - high
     - A buf_16 on every net into CLK or RESET_B, breakpoints where the clock buffer switches,
       and a trtol of 3. The run went to the end (1.07 nJ in CI's run of commit c5e9604). It took
       73 minutes, so the bench now runs the circuit with the controller in Icarus and then the
       gate-level controller alone (design notes, runs that stop).
     - Row ``energy`` (1.018 nJ at tt, README, Results).
   * - L5
     - Offset sample 3 stopped at 48.9 us, and ripple at ss_cold stopped on a time reversal in
       the Icarus shim of d_cosim.
     - medium
     - Not fixed. ngspice retries a rejected step from the Newton iterate that failed, and the
       kit's PSP devices have no limiting, so a few conversions of every full run stop. 8 fF on
       the one-shot's snap node ended the stops there; those in bit decisions remain (two in
       CI's run of commit 2e23b7c). Each stopped row is pending with a reason that starts with
       'tool:', and a rerun of its deck with a shorter step limit stands in (design notes, runs
       that stop).
     - Every conversion row; signoff/pending names the runs that stopped.
   * - L6
     - ff_hot, mismatch sample 1: the calibration conversion and the balanced conversion after
       it differed by 8 LSB.
     - medium
     - Rechecked after L1 and L2, which removed the fast corner's 29 LSB error.
     - Row ``trimmed_offset``.
   * - L7
     - tt and ss_cold, MSEL 31: the kick dummy fell before the Z reset closed at the end of Done
       and took Z 1.6 uV under ground for 25 ps.
     - low
     - The reset gate is zrst OR its delayed copy, so it closes on zrst itself, before the kick
       falls, and still opens after the kick at Connect.
     - Row ``comparator_window``.

   * - L8
     - tt, +1.9 % at MSEL 31, VH 3.0 V then 3.6 V: the codes parted by 8 LSB, and by the same
       with VH at 3.3 V for both. Each evaluation lifted both Z islands (about 150 fF behind the
       Y-X switch) by 58 mV, and their 2 % mismatch made a +1.1 mV differential step inside the
       integration window, a dynamic offset that followed the code.
     - high
     - A 1 pF capacitor from each Z to ground takes the kick to a few millivolts. The code's
       balance point does not move, because Z_P - Z_N is zero there.
     - Rows ``ratiometric``, ``convert_code_error`` and ``comparator_window``.
