# lerbridgeadc datasheet

lerbridgeadc is a 10-bit bridge-to-digital converter macro on IHP SG13G2 for a wireless
pressure-sensor SoC. It reads a 6 kOhm piezoresistive Wheatstone bridge and returns the bridge's
imbalance as a fraction of its own excitation. The bridge is powered only for a 170 ns pulse from
the decap on VH. The same pulse samples both bridge outputs onto 4 pF capacitors and the
excitation onto C_EXS, and the DAC reference V_DAC is 10/11 of that excitation sample, buffered.
The code therefore does not depend on VH or on how far the decap droops. Between conversions the
macro draws only leakage and its bias current. The technique follows "A 2.5nJ Duty-Cycled
Bridge-to-Digital Converter Integrated in a 13mm³ Pressure-Sensing System" (S. Oh et al., ISSCC,
paper 19.6).

## Use

The SoC connects the bridge between VEX and VSS with its two outputs on VINP and VINN, and gives
the macro a 1.1 MHz clock, 100 nA into IBIAS and the control inputs on VDD. To convert, the host
lowers PD, waits for DONE and reads DATA. A balanced bridge reads 512, and the full range maps
onto 0 to 1023:

DATA = 512 + 512 · (imbalance / range)

where the imbalance is (VINP - VINN) / VEX and the range is set by MSEL (see Input range). For
example, at MSEL 31 the range is 2.06 %, and a bridge that is 1.03 % out of balance reads 768 (the
transistors read 766 at tt). DATA holds its value through power-down until the next result is
written.

VH must carry the SoC's decap, because the excitation and the reference are both drawn from it.
The macro was simulated with 1.2 nF behind a 15 kOhm battery. The wake-up precharge and the pulse
pull VH down before the sample is taken, and the result is ratiometric to whatever VEX is at that
moment. With the battery at 3.3 V, VEX is 3.17 V when the samplers open (tt, the model bench's
generator run).

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VH | supply | 3.0 V to 3.6 V | high supply, on the SoC's decap |
| VDD | supply | 1.08 V to 1.32 V | core supply |
| VSS | ground | | |
| VEX | output | VH | bridge excitation, high only during the sampling pulse |
| VINP, VINN | input | analog | bridge outputs |
| IBIAS | input | analog | 100 nA into the pin, also in power-down |
| CLK | input | VDD | 1.1 MHz clock |
| RST_N | input | VDD | asynchronous reset, active low |
| PD | input | VDD | power-down, a falling edge starts a conversion and a rising edge aborts one |
| CAL | input | VDD | calibration conversion with the inputs shorted |
| MSEL[4:0] | input | VDD | input range, 12 to 31 (values below 12 are taken as 12) |
| SPL_TRIM[3:0] | input | VDD | sampling pulse trim, 13 for 170 ns at tt |
| B_OS[9:0] | input | VDD | offset code from calibration, 512 for none |
| DATA[9:0] | output | VDD | result, kept through power-down |
| DONE | output | VDD | DATA is new, cleared at once when PD rises |

MSEL and CAL are taken at the second rising CLK edge after PD falls, so they should be set before
PD falls. B_OS is used at the CLK edge that raises DONE and SPL_TRIM drives the one-shot directly,
so both must be held steady during a conversion.

## Input range

MSEL selects how many of the 31 unary DAC capacitors are joined to each DAC node X. The 1024
codes move each X by 32 binary unit capacitors (C_u) switched to V_DAC, so the range is

range = ± (V_DAC / EXS) · 32 C_u / C_X

where C_X is everything on X at that MSEL, with the lower array seen through its bridge capacitor,
and V_DAC / EXS is the buffer's gain times C_EXS / (C_EXS + C_divider), 10/11 by design. `make
datasheet` computes the table in exactly this way from the capacitances that the model bench
measures in short block runs of the netlist at tt (the clean-clone run of commit ab83615, see
Results), which are the
numbers the real-number model converts with. The controller also lifts a number of the selected
cells to V_DAC before the input is connected, which sets the comparator's common mode but not the
range.

| MSEL | Lifted cells | C_X (C_u) | Range (% of excitation) | Range at 3.3 V (mV) | LSB at 3.3 V (uV) |
|---|---|---|---|---|---|
| 12 | 9 | 570 | +/-5.11 | +/-169 | 329 |
| 13 | 9 | 614 | +/-4.74 | +/-156 | 305 |
| 14 | 10 | 658 | +/-4.42 | +/-146 | 285 |
| 15 | 11 | 703 | +/-4.14 | +/-137 | 267 |
| 16 | 11 | 747 | +/-3.90 | +/-129 | 251 |
| 17 | 12 | 791 | +/-3.68 | +/-121 | 237 |
| 18 | 13 | 835 | +/-3.48 | +/-115 | 225 |
| 19 | 13 | 879 | +/-3.31 | +/-109 | 213 |
| 20 | 14 | 924 | +/-3.15 | +/-104 | 203 |
| 21 | 15 | 968 | +/-3.01 | +/-99 | 194 |
| 22 | 15 | 1012 | +/-2.88 | +/-95 | 185 |
| 23 | 16 | 1056 | +/-2.76 | +/-91 | 178 |
| 24 | 17 | 1100 | +/-2.64 | +/-87 | 170 |
| 25 | 17 | 1145 | +/-2.54 | +/-84 | 164 |
| 26 | 18 | 1189 | +/-2.45 | +/-81 | 158 |
| 27 | 19 | 1233 | +/-2.36 | +/-78 | 152 |
| 28 | 19 | 1277 | +/-2.28 | +/-75 | 147 |
| 29 | 20 | 1322 | +/-2.20 | +/-73 | 142 |
| 30 | 21 | 1366 | +/-2.13 | +/-70 | 137 |
| 31 | 21 | 1410 | +/-2.06 | +/-68 | 133 |

The millivolt columns assume 3.3 V of excitation. The percentage is what the macro holds, because
VEX at the sample sits below VH.

The convert bench converts 1.03 % of excitation at MSEL 12 and 31 at every corner (schematic with
the extracted V_DAC generator, the clean-clone run of commit ab83615). The table below compares its code
with the code that the model's range at the same corner predicts, and gives the range that the
code implies. The convert bench has no mismatch, so its offset is near zero.

| Corner | MSEL | Imbalance (%) | Model range (%) | Code from the model's range | Transistor code | Range from the code (%) |
|---|---|---|---|---|---|---|
| tt | 12 | 1.03 | 5.107 | 615.3 | 614 | 5.170 |
| tt | 31 | 1.03 | 2.064 | 767.5 | 766 | 2.076 |
| ss_cold | 12 | 1.03 | 5.100 | 615.4 | 614 | 5.170 |
| ss_cold | 31 | 1.03 | 2.060 | 768.0 | 765 | 2.084 |
| ff_hot | 12 | 1.03 | 5.111 | 615.2 | 614 | 5.170 |
| ff_hot | 31 | 1.03 | 2.067 | 767.1 | 766 | 2.076 |

The transistors read 1 to 3 LSB below the code that the capacitors predict, so their range is
1.1 % to 1.4 % wider than the table's at MSEL 12 and 0.4 % to 1.2 % wider at MSEL 31. At MSEL 12
one LSB of code is about 1 % of the range, so there the two agree to within about one LSB. The
capacitors leave out the comparator's kick that follows X_P - X_N, which acts as a gain error
("Design notes", section Model against the transistors), so the table should be read as good to
about 1 %.

## Conversion sequence

The controller runs a fixed schedule of CLK cycles. PD is first synchronised to CLK over two
rising edges, and the cycles below are counted from there.

| Phase | Cycles | Count | What happens |
|---|---|---|---|
| Wake | 1 to 3 | 3 | bias on, range selected, X purged in cycles 1 and 2 and left floating in cycle 3, V_DAC rail held at VH |
| Lift | 4 | 1 | lifted cells and the start code applied |
| Sample | 5 | 1 | one sampling pulse, the bridge is excited |
| Prepare | 6 to 41 | 36 | divider joined, buffer on, V_DAC settles |
| Connect | 42 | 1 | comparator inputs released from ground |
| Bits | 43 to 53 | 11 | inputs joined to X, one decision a cycle, DATA written and DONE raised at the end of cycle 53 |
| Done | 54 | 1 | inputs disconnected, bias and buffer off |
| Ground | 55 | 1 | comparator inputs and X grounded |
| Idle | 56 on | | every analog block off until the next conversion |

DONE therefore rises at the 56th rising CLK edge after PD falls, 50.0 us to 50.9 us later at
1.1 MHz (50.55 us in the energy bench), and the bridge is excited 5.5 us to 6.4 us
after PD falls. The macro is simulated at 1.1 MHz only. The SAR takes 11 decisions with weights
512, 256, 128, 64, 64, 32, 16, 8, 4, 2 and 1, so the raw code runs from 0 to 1087 and the
repeated 64 corrects a wrong early decision. The controller returns

DATA = clamp(raw - 32 - (B_OS - 512), 0, 1023).

To convert again the host raises PD and lowers it. Raising PD during a conversion aborts it, and
the next falling edge starts a new conversion from Wake.

## Calibration

The offset of the comparator and the samplers is removed by the host:

1. Set B_OS to 512 and CAL high, and run one conversion. CAL shorts the inputs ahead of the
   samplers, so DATA is 512 plus the offset.
2. Write that DATA to B_OS.
3. Set CAL low. From now on a balanced bridge reads 512.

The offset is a voltage, while an LSB scales with MSEL and with the excitation. A B_OS found at
one MSEL therefore does not hold at another, and the host must keep one B_OS for each MSEL it
uses. The offset range run shows the size of the error (`make offset-range`, outside CI, in the
working tree after commit 5a246ca, two mismatch samples at tt, schematic with the extracted V_DAC
generator). Calibrated at MSEL 31 and converted at MSEL 12, a balanced bridge is left 2 and 18 LSB
off, and calibrated at 12 and converted at 31 it is left 7 and 1 LSB off, against the 2 LSB
allowed after trim. The first conversion after MSEL is lowered also reads 9 to 17 LSB above what
the new range's own calibration predicts, probably because the unary cells that the lower MSEL
leaves off X keep the charge of the previous conversion on their floating top plates. This has not
been probed yet, so the host should discard the first conversion after lowering MSEL. The record
is in "Offset across ranges", section Record.

The host should also calibrate again when VH has moved by more than 0.15 V since the last
calibration. An offset of 32 LSB, the most the specification allows before trim, then moves by
about 1.7 LSB at most. This rule rests on the arithmetic and has not been simulated.

## Power-down

PD high stops a conversion at once, without waiting for CLK. Every analog block is switched off, X
and the comparator inputs are grounded and DONE is cleared, while DATA keeps the last result. The
sampling pulse is gated by the sample cycle, so PD rising inside the pulse ends the excitation. In
the powerdown bench, PD raised 80 ns into the pulse left VEX high for 83.8 ns in all, and the
current from VH with PD high is 7.32 nA (ff_hot, schematic with the extracted V_DAC generator,
the clean-clone run of commit ab83615). IBIAS keeps its 100 nA in power-down, so the bias mirrors are ready
in the first cycle, and the SoC must budget that current. The current from VDD in power-down has
not been simulated. RST_N low clears DATA to 0.

## Results

Every figure in this datasheet comes from the clean-clone run of commit ab83615: `.ci/run` in a
fresh clone of main, with the project's shared documents beside it and an empty HOME, running
`signoff run` on the lerbridgeadc and vdacgen configurations. Its figures and its stopped runs are
those of CI's run of commit 2e23b7c, which signoff/pending cites, and its energy bench ran both
parts to the end. The tables below are printed by `make datasheet` from signoff's own table of
rows and report: Worst, Where, Least, Greatest and Status are signoff's, over every run of the
row, and where a row did not pass, the line under it is what signoff wrote, with the pending
reason in brackets. The paths in those lines are those of the run's clone. `make datasheet` adds
only the Source column, named as follows.

- Schematic: the analog blocks as hand-written transistors with estimated wire loads. Every bench
  of this kind except the pulse bench simulates the V_DAC generator from its drawn layout,
  extracted by Magic, and the table says so.
- Extracted: the V_DAC generator alone, from its drawn layout.
- Model: the real-number SystemVerilog model with the controller in Icarus, its capacitors, V_DAC
  and comparator coupling taken from block runs of the schematic at the same corner, and its
  noise from .noise estimates of the blocks (see Noise).
- RTL and model, routed controller: the logic bench and the controller's place and route flow.

The rows dac_node_min, vdac_ratio, comparator_window_msel20 and vdacgen_ratio are the project's
own, beside those of the specification. The lerbridgeadc configuration
ended in SIGNOFF OPEN, with exactly the rows of signoff/pending open, and the vdacgen
configuration in SIGNOFF PASS. Every planted fault was caught: the halved Miller capacitor
(vdac_phase_margin), the flipped offset sign (logic_bench), the bridge capacitor (snr) and the
wire over the divider node (vdacgen_ratio).

lerbridgeadc:

| Row | Worst | Where | Least | Greatest | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| ramp_code_error |  |  |  |  | LSB | at most 16 | not measured | schematic, V_DAC generator extracted |
|   1 of 16 runs gave no value: at tt ramp_step=7, the command of bench ramp exited with 1: ramp: ngspice failed, see /tmp/tmp.1CaFPkahYb/main/build/signoff/lerbridgeadc/spec/ramp/tt_ramp_step_7/ramp.log; see build/signoff/lerbridgeadc/spec/ramp/tt_ramp_step_7/command.log [open: tool: ngspice retries a rejected time step from the Newton iterate that failed, and the kit's PSP transistors (OSDI) are evaluated at that iterate, so once one step across a regeneration diverges every shorter step fails too; ramp point 7 stopped this way at 48.00 us, in a bit decision, with 'timestep too small' (CI's run of commit 2e23b7c); the other 15 points meet the limit of 16 LSB, worst 4.1 LSB at +2 %, and point 7's own deck rerun with a 50 ns step limit reads 479, 0.1 LSB (stand-in, doc/design_notes.md)] |
| convert_code_error | 3 | ss_cold msel=31 | 2 | 3 | LSB | at most 16 | met on the schematic | schematic, V_DAC generator extracted |
| comparator_window | -0.0006197 | ff_hot msel=12 | -0.0006197 | 0.00022164 | mV | at least 0 | missed on the schematic | schematic, V_DAC generator extracted |
|   -0.000619701 mV (at least 0) at ff_hot msel=12; 6 values from -0.0006197 to 0.00022164, 2 outside [open: worst figure -0.00062 mV at ff_hot MSEL 12, -0.00053 to -0.00062 mV at ff_hot, +0.00005 to +0.00022 mV at tt and ss_cold (convert bench, schematic with the extracted V_DAC generator, CI's run of commit 2e23b7c): at 85 C Z already rests 0.3 to 0.4 uV under ground behind the closed reset and dips about 0.26 uV more as zrst falls; four attempts recorded in doc/design_notes.md] |
| vdac_settle | 34.909 | ss_cold msel=12 | 34.815 | 34.909 | us | at most 50 | met on the schematic | schematic, V_DAC generator extracted |
| energy | 1.018 | tt msel=31 | 1.018 | 1.018 | nJ | at most 2.5 | met on the schematic | schematic, V_DAC generator extracted |
| ratiometric |  |  |  |  | LSB | at most 4 | not measured | schematic, V_DAC generator extracted |
|   1 of 3 runs gave no value: at ss_cold, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.34703e-05, timestep = 1.25e-19: cause unrecorded., tran simulation(s) aborted and 1 more; see build/signoff/lerbridgeadc/spec/ratiometric/ss_cold/run.log [open: tool: the ss_cold run stopped at 53.47 us in a bit decision with 'timestep too small', the same ngspice retry from a diverged PSP iterate as ramp_code_error (CI's run of commit 2e23b7c); tt shifts 1 LSB and ff_hot 0 LSB (limit 4)] |
| ratiometric_stretch |  |  |  |  | LSB | at most 2 | not measured (stretch) | schematic, V_DAC generator extracted |
|   1 of 3 runs gave no value: at ss_cold, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.34703e-05, timestep = 1.25e-19: cause unrecorded., tran simulation(s) aborted and 1 more; see build/signoff/lerbridgeadc/spec/ratiometric/ss_cold/run.log |
| supply_ripple |  |  |  |  | LSB | at most 2 | not measured | schematic, V_DAC generator extracted |
|   1 of 3 runs gave no value: at tt, ngspice: Error: time reversal (0.000112503187->0.000112503069) in Icarus Shim VPI!; see build/signoff/lerbridgeadc/spec/ripple/tt/run.log [open: 3 LSB at ss_cold (limit 2), 1 LSB at ff_hot (ripple bench, schematic with the extracted V_DAC generator, CI's run of commit 2e23b7c): the rippled conversion reads 768 against 765; the cause, a common-mode current through unequal input switches just before the sample, and a repair (wider switches, sharper gate edges) that read 2 LSB at ss_cold in a working copy are recorded as the third attempt in doc/design_notes.md, but the repair is not yet in the netlist; tool: the tt run went to the end (766, then 768, 2 LSB) but printed a time reversal in ngspice's Icarus shim at 112.5 us, so it is read as failed] |
| powerdown_current | 7.3218 | ff_hot | 7.3218 | 7.3218 | nA | at most 10 | met on the schematic | schematic, V_DAC generator extracted |
| raw_offset | 12 | tt sample 6 | 1 | 12 | LSB | at most 32 | met on the schematic | schematic, V_DAC generator extracted |
| trimmed_offset | 1 | ff_hot sample 2 | 0 | 1 | LSB | at most 2 | met on the schematic | schematic, V_DAC generator extracted |
| snr | 52.2 | ff_hot | 52.2 | 53.94 | dB | at least 46 | met on the schematic | model |
| snr_osr4 | 58.13 | ff_hot | 58.13 | 59.54 | dB | at least 52 | met on the schematic (stretch) | model |
| model_agreement |  |  |  |  | LSB | at most 2 | not measured | model and schematic |
|   1 of 16 runs gave no value: at tt ramp_step=7, the command of bench ramp exited with 1: ramp: ngspice failed, see /tmp/tmp.1CaFPkahYb/main/build/signoff/lerbridgeadc/spec/ramp/tt_ramp_step_7/ramp.log; see build/signoff/lerbridgeadc/spec/ramp/tt_ramp_step_7/command.log [open: tool: ramp point 7 stopped in ngspice as under ramp_code_error, so its model error is not judged; the other 15 points read 0 or 1 LSB (limit 2; ramp bench, tt, model parameters from block runs in each point's own run, CI's run of commit 2e23b7c), and the model reads 479 at point 7, the same as the 50 ns stand-in of the transistors] |
| pulse_shortest | 51.752 | ss_cold | 45.974 | 51.752 | ns | at most 60 | met on the schematic | schematic |
| pulse_longest | 417.5 | ff_hot | 417.5 | 468.89 | ns | at least 240 | met on the schematic | schematic |
| pulse_nominal | 170.08 | tt | 170.08 | 170.08 | ns | at least 153, at most 187 | met on the schematic | schematic |
| vdac_phase_margin | 68.944 | ff_hot msel=31 | 68.944 | 74.657 | deg | at least 45 | met on the schematic | schematic, V_DAC generator extracted |
| logic_bench | 0 | tt | 0 | 0 | checks | at most 0 | met | RTL and model |
| logic_reset | 0 | tt | 0 | 0 | outputs | at most 0 | met | RTL and model |
| setup_slack_slow | 87.076 | tt | 87.076 | 87.076 | ns | at least 0 | met | routed controller |
| hold_slack_slow | 0.4871 | tt | 0.4871 | 0.4871 | ns | at least 0 | met | routed controller |
| setup_slack_fast | 89.291 | tt | 89.291 | 89.291 | ns | at least 0 | met | routed controller |
| hold_slack_fast | 0.2029 | tt | 0.2029 | 0.2029 | ns | at least 0 | met | routed controller |
| route_violations | 0 | tt | 0 | 0 | violations | at most 0 | met | routed controller |
| antenna_violations | 0 | tt | 0 | 0 | violations | at most 0 | met | routed controller |
| dac_node_min | -8.263 | ff_hot msel=12 | -8.263 | -5.5592 | mV | at least -100 | met on the schematic | schematic, V_DAC generator extracted |
| vdac_ratio | 0.17195 | ff_hot msel=12 | 0.093732 | 0.17195 | % | at most 0.5 | met on the schematic | schematic, V_DAC generator extracted |
| comparator_window_msel20 | -0.0005832 | ff_hot msel=20 | -0.0005832 | -0.0005832 | mV | at least 0 | missed on the schematic | schematic, V_DAC generator extracted |
|   -0.000583202 mV (at least 0) at ff_hot msel=20 [open: -0.00058 mV at ff_hot MSEL 20 (convert bench, same run), the same rest and dip at Connect as comparator_window] |

vdacgen:

| Row | Worst | Where | Least | Greatest | Unit | Limit | Status | Source |
|---|---|---|---|---|---|---|---|---|
| vdacgen_settle | 15.851 | ss_cold msel=31 | 11.713 | 15.851 | us | at most 50 | met | extracted |
| vdacgen_ratio | 0.054086 | tt msel=12 | 0.015199 | 0.054086 | % | at most 0.5 | met | extracted |

The rows not met, with the reason for each:

- ramp_code_error, model_agreement. Ramp point 7 stopped in ngspice at 48.00 us in a bit decision,
  on "timestep too small" ("Design notes", section Runs that stop). The other 15 points meet
  ramp_code_error (4.1 LSB worst, at +2 %), and the model agrees with them within 1 LSB. Point 7's
  own deck rerun with a 50 ns step limit reads 479, 0.1 LSB from nominal, and the model reads 479
  there too.
- comparator_window, comparator_window_msel20. At ff_hot the window reads -0.00053 to -0.00062 mV
  at MSEL 12 and 31 and -0.00058 mV at MSEL 20: at 85 C Z already rests 0.3 to 0.4 uV under
  ground behind the closed reset and dips about 0.26 uV more as zrst falls. tt and ss_cold read
  +0.00005 to +0.00022 mV. Four attempts are recorded in "Design notes", section Accuracy repairs
  of the first whole circuit.
- ratiometric, ratiometric_stretch. The ss_cold run stopped in ngspice at 53.47 us in a bit
  decision, on "timestep too small". tt shifts 1 LSB and ff_hot 0 LSB. No rerun of that deck is
  recorded. The stand-in is the ss_cold deck of CI's run of commit c5e9604, which stopped at
  49.84 us: rerun with a 50 ns step limit it reads 980 and 983, a shift of 3 LSB, which meets the
  limit of 4 but not the stretch goal of 2.
- supply_ripple. The ss_cold run reads 3 LSB against 2 (765, then 768), with a VH edge about 9 ns
  before the samplers open: the step drives a common-mode current through the unequal input
  switches just before the sample, and the difference of the two drops is held as signal
  ("Design notes", section Runs that stop). ff_hot reads 1 LSB. The tt run went to the end and
  read 2 LSB (766, then 768), but printed a time reversal in the Icarus shim of d_cosim at
  112.5 us, so it is read as failed. Wider input switches with sharper gate edges read 2 LSB at
  ss_cold in a working copy and are not yet in the netlist.

The offset across ranges is a further open item of the project, outside the limits file (see
Calibration).

## Energy

The energy bench converts 1.03 % at MSEL 31 and tt and integrates the power into the supplies from
PD falling to DONE rising, in two runs. The first runs the whole converter with the controller in
Icarus and meters VH and VDD, which counts the bridge, the analog blocks and the line buffers and
level shifters. The second runs the synthesised controller alone as kit transistors, with the
comparator's decisions of the first run, and meters only its own supply. The bench's IBIAS mirror
sits on VDD, so the 100 nA bias and the mirror's reference branch are included in the first part,
about 0.01 nJ of it.

| Part | Energy | Source |
|---|---|---|
| whole circuit, controller in Icarus | 0.903 nJ | the clean-clone run of commit ab83615 |
| synthesised controller | 0.115 nJ | the same run |
| total | 1.018 nJ | against the limit of 2.5 nJ |

Both parts ran to the end in that run. The split of the first part among the blocks below is the design estimate, not a
measurement. It adds up to 1.54 nJ, more than the 0.903 nJ measured, so at least one of its parts
is pessimistic, and no simulation has said which.

| Part | Estimate |
|---|---|
| bridge, 170 ns pulse | 0.30 nJ |
| C_S and C_EXS | 0.09 nJ |
| V_DAC rail and unary DAC | 0.51 nJ |
| buffer and bias | 0.52 nJ |
| comparator, level shifters, drivers and buffers | 0.12 nJ |

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
this clocked converter is estimated block by block. The model bench runs a .noise analysis of
each block at its operating point in the phase that matters and hands the result to the model as
a Gaussian source, drawn once a sample or once a decision. Every figure in this table is such an
estimate from .noise, in uV rms at the node named (model bench, the clean-clone run of commit ab83615).

| Block | Node | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input sampler | each Y | 33.4 | 28.2 | 38.2 |
| excitation sampler | EXS | 31.9 | 26.9 | 36.7 |
| DAC purge | each X at MSEL 31 | 17.5 | 14.8 | 20.2 |
| V_DAC buffer | V_DAC | 146.5 | 127.8 | 163.8 |
| comparator | Z, over its integration window | 68.0 | 50.3 | 81.1 |
| comparator preamplifier | comparator input | 67.4 | 49.9 | 80.5 |
| comparator latch | comparator input | 8.5 | 6.4 | 10.5 |

The model then converts a sine of 13 cycles in 1024 conversions at 500 LSB amplitude (0.2 dB
below full scale) at MSEL 31, and the SNR counts everything but DC and the sine itself as noise,
harmonics included. At OSR 4 it sums each group of four conversions.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| SNR at OSR 1 (dB) | 53.0 | 53.9 | 52.2 |
| SNR at OSR 4 (dB) | 58.8 | 59.5 | 58.1 |
| noise and distortion at OSR 1 (LSB rms) | 0.80 | 0.71 | 0.87 |
| VEX at the sample (V) | 3.174 | 2.877 | 3.469 |

Both meet their limits at every corner (see Results). The noise and distortion line follows from
the SNR and the sine's 354 LSB rms, and includes the 0.29 LSB rms of quantisation. The comparator
dominates. One LSB at MSEL 31 and tt is 128 uV at the input and, by our arithmetic from the
model's capacitors, about 94 uV at Z, so its 68 uV is about 0.7 LSB rms. These figures are only as
good as the .noise estimates behind them, and no transistor run has measured noise.

## Area

The V_DAC generator is the drawn core. It measures 190.8 um by 300.3 um (57,302 um2), passes the
kit's KLayout DRC with no error and matches its schematic in LVS, 51 devices and 11 ports
(vdacgen, the clean-clone run of commit ab83615). The density and antenna rules were not run on it. The other
analog blocks are not drawn yet, so their area is an estimate. `make datasheet` sums the device
area of each block from its netlist (capacitor and resistor plate area, and the gate, source and
drain area of each transistor) and scales it by 2.04, the ratio of the drawn generator's area to
its own summed device area. The generator is mostly MIM capacitors, so for blocks that are mostly
transistors, such as the 81 level shifters and the comparator, this estimate is probably low.

| Cell | Instances | Device area (um2) | Area (um2) | Basis |
|---|---|---|---|---|
| bdc_vdacgen | 1 | 28,054 | 57,302 | drawn |
| bdc_cdac | 2 | 18,573 | 37,936 | estimate |
| bdc_sampler | 1 | 6,936 | 14,167 | estimate |
| bdc_oneshot | 1 | 984 | 2,010 | estimate |
| bdc_bias | 1 | 757 | 1,545 | estimate |
| bdc_comparator | 1 | 725 | 1,481 | estimate |
| bdc_levelshift | 81 | 701 | 1,432 | estimate |
| sg13g2_buf_1 | 8 | 58 | 58 | standard cell |
| bdc_ctrl | 1 | | 29,287 | placed and routed |
| total | | | 145,218 | |

The controller's figure is its own routed block, 171.13 um square, from the router's log in
the flow bench (the clean-clone run of commit ab83615). Its standard cells take 7,971 um2 of it, 49 % of
the core. The total of about 0.15 mm2 leaves out the wiring between the blocks.

The drawn generator, from `make layout`:

![V_DAC generator layout](bdc_vdacgen_layout.png)

## Plots

Every plot is made by `make datasheet` from the clean-clone run of commit ab83615, and each names its run
and source in its bottom line.

The ramp plot shows the 16-point input ramp at MSEL 31 and tt, each transistor and model code
against the nominal code for a range of 2.06 % and its error. Point 7 (-0.13 %) is missing,
because its transistor run stopped. The transistors have a gain error of about -0.7 %, from
3.1 LSB above nominal at -2 % to 4.1 LSB below it at +2 %. The model follows them within 1 LSB
at every point that ran.

![Ramp transfer and code error](datasheet_ramp.png)

The spectrum plot shows the model's 1024 codes of the full-scale sine at tt and OSR 1, each bin
against a full-scale sine. The floor is flat at about 82 dB below full scale a bin, and the
harmonics sit near it (the third is 76.6 dB down and the fifth 79.7 dB), so noise and not
distortion sets the SNR.

![Model spectrum of the full-scale sine](datasheet_spectrum.png)

The pulse bench measures the sampling pulse at SPL_TRIM 0, 13 and 15 at each corner (schematic).
The plot shows those points with the specification's limits.

![Sampling pulse against trim code](datasheet_pulse.png)
