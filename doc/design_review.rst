Design review
=============

The plan of lerbridgeadc was read, before any design work, by reviewers who had no part in it
and who had only the specification and the plan. They worked concrete cases through it by hand
and reported the faults below, each with its failing case. The plan was then changed. A second
reading of the plan and the specification, also by hand, added the cases S1 to S3. The last
column names the bench, row or test that covers each finding in this project.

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
     - Energy has its own bench, the only one with the gate-level controller; level-shifter
       lines go straight into the shifters' own inverters; TMAX is 10 ns.
     - CPU times in the README.
   * - R8
     - Offset and noise were budgeted at V_EX = 3.3 V, where the real sample is 3.08 V (tt) and
       2.78 V (ss_cold).
     - medium
     - Budgets restated at the real operating point; comparator sigma at most 1.0 mV.
     - Row ``raw_offset`` (8 mismatch samples at tt) and the SNR row of the model (pending).
   * - R9
     - A quarter-area comparator pair could not move the model's SNR.
     - high
     - The model-moving fault is the split array's bridge capacitor at twice its value.
     - That fault, with the model (both pending).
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
     - Not yet fixed: a second run with the clock paused late in Prepare would give the static
       value to compare against.
     - Listed in signoff/pending.
   * - S2
     - B_OS is in LSB, whose size depends on MSEL and V_EX, so one calibration does not hold
       after MSEL or VH changes.
     - medium
     - The datasheet asks for one B_OS per MSEL setting and a new calibration when VH moves by
       more than 0.15 V.
     - README (host sequence); a mismatched-sample check across MSEL is listed in
       signoff/pending.
   * - S3
     - DONE stayed high just after PD fell, so a polling host took the previous result.
     - high
     - DONE is cleared asynchronously while PD is high, and DATA stays readable.
     - Controller testbench (DONE low at once with PD high, DATA kept).
