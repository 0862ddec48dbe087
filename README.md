# lerbridgeadc

lerbridgeadc is a 10-bit duty-cycled bridge-to-digital converter, a hard macro on IHP SG13G2 for
a wireless pressure-sensor SoC. It reads a 6 kOhm piezoresistive Wheatstone bridge over +/-2.06 %
of its excitation (+/-68 mV at 3.3 V, MSEL 31). A 170 ns pulse excites the bridge from the chip's
decap on VH, and the same pulse samples both bridge outputs onto 4 pF capacitors and the
excitation onto C_EXS. Ten elevenths of that sample, buffered by a two-stage Miller OTA, is the
DAC reference V_DAC, so the code follows the bridge's fractional imbalance and not VH or the
droop of the decap. A split capacitive SAR DAC with 31 unary range capacitors, a clocked
comparator on VDD and a SystemVerilog controller complete the converter. The design follows "A
2.5nJ Duty-Cycled Bridge-to-Digital Converter Integrated in a 13mm³ Pressure-Sensing System"
(S. Oh et al., ISSCC paper 19.6), ported from 0.18 um CMOS to SG13G2.

```
   VH (decap) ──┬───────────────┬──────────────────────────────────────┐
                │ excitation    │ C_EXS sampler + rppd                  │ level shifters (82)
                ▼ switch        ▼                                       │
   bridge ◄── VEX        bdc_vdacgen: 10 x 400 fF ─► +1 unit ─► OTA ─► V_DAC rail ─┐
     │                                                                              │
   VINP, VINN ─► bdc_sampler: C_S 4 pF, Y ──(Connect)── X ◄── bdc_cdac P and N ◄────┘
                              │ Z                          31 unary + split binary array
                              ▼
                      bdc_comparator (VDD) ─► bdc_ctrl (sg13g2_stdcell) ─► DATA[9:0], DONE
   IBIAS ─► bdc_bias ─► OTA bias, one-shot bias         bdc_oneshot ─► SPL, SPL_EX (VDD)
```

## Results

Figures are from the schematic (every analog block as hand-written transistors with estimated
wire loads), from `signoff run signoff/lerbridgeadc.toml` as `.ci/run` ran it in a clean clone of
commit 4e2b883. The V_DAC generator is
not drawn yet, so no figure comes from an extracted layout. A row not met, or not built, is
listed in signoff/pending.

| Row | Figure | Limit | Corners | Met |
|---|---|---|---|---|
| ramp_code_error | 16.5 LSB worst of 16 points (+1.47 %) | at most 16 | tt | no |
| convert_code_error | 9 / 1 / 29 LSB | at most 16 | tt / ss_cold / ff_hot, MSEL 31 | no (ff_hot) |
| comparator_window | -0.0017 / -18 mV at tt, -0.0011 / -0.0013 at ss_cold, -33 / -176 at ff_hot | at least 0 | MSEL 31 / 12 | no |
| vdac_settle | 16.0 / 17.2 / 15.5 us (MSEL 31) | at most 50 | tt / ss_cold / ff_hot | yes |
| energy | not measured: the gate-level run stops at 6.1 us (timestep too small) | at most 2.5 | tt | no |
| ratiometric | 0 / 2 LSB, not measured at ff_hot (clipped) | at most 4 | tt / ss_cold / ff_hot | no (ff_hot) |
| supply_ripple | 3 / 0 / 5 LSB (the ss_cold run of commit 4e2b883 stopped on an Icarus time reversal; 0 is from the run before) | at most 2 | tt / ss_cold / ff_hot | no |
| powerdown_current | 7.3 nA | at most 10 | ff_hot | yes |
| raw_offset | 1 to 20 LSB in seven samples, one sample stopped | at most 32 | tt, 8 samples | no |
| trimmed_offset | 0, 0 / 1, 0 / 8, 0 LSB | at most 2 | tt / ss_cold / ff_hot, 2 samples | no (ff_hot) |
| pulse_shortest | 49.6 ns worst | at most 60 | all | yes |
| pulse_longest | 417 ns worst | at least 240 | all | yes |
| pulse_nominal | 168.9 ns (trim 13) | 153 to 187 | tt | yes |
| vdac_phase_margin | 71.9 degrees worst | at least 45 | all, MSEL 12 and 31 | yes |
| model_agreement, snr, logic and flow rows | not built | | | no |

## Use

| Command | What it does |
|---|---|
| `make convert` | one conversion at three-quarter scale, tt, MSEL 12 and 31, whole circuit with the controller |
| `make check` | the test command: builds from source, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make test` runs only the controller's Icarus testbench and the tests of the bench measurements.

The tools it needs are make, Icarus Verilog 13 (with ngspice's ivlng library for d_cosim), Yosys
with read_slang, ngspice 45 with XSPICE, Python 3 with NumPy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

One conversion at tt, MSEL 31, with the controller in d_cosim, took 5.1 minutes in CI's run
(from its run folder's first and last file, with eight runs sharing the eight cores of this
machine), which is over the budget of 4 CPU minutes that the plan sets. The energy run with the
gate-level controller stopped after 6.1 us of simulated time, so its cost is not known yet. The
whole of `.ci/run` in a clean clone took 39 minutes (277 CPU minutes) and ended in SIGNOFF FAIL,
because that energy stop was not yet on the pending list; it is now.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VH | supply | 3.0 V to 3.6 V | high supply, the decap node |
| VDD | supply | 1.08 V to 1.32 V | core supply |
| VSS | ground | | |
| VEX | output | VH | bridge excitation, pulsed |
| VINP, VINN | input | analog | bridge outputs |
| IBIAS | input | analog | 100 nA into the pin, flowing in power-down too |
| CLK | input | VDD | 1.1 MHz clock |
| RST_N | input | VDD | asynchronous reset, active low |
| PD | input | VDD | power-down; its falling edge starts a conversion, its rising edge aborts one |
| CAL | input | VDD | calibration conversion with the inputs shorted |
| MSEL[4:0] | input | VDD | range select, 12 to 31 (below 12 is taken as 12) |
| SPL_TRIM[3:0] | input | VDD | sampling pulse trim; 13 gives 170 ns at tt, 15 the longest |
| B_OS[9:0] | input | VDD | offset code, 512 for none |
| DATA[9:0] | output | VDD | result, kept through power-down |
| DONE | output | VDD | DATA is new; cleared at once while PD is high |

DATA = clamp(raw - 32 - (B_OS - 512), 0, 1023), where raw is the sum of the SAR weights 512 256
128 64 64 32 16 8 4 2 1. A balanced bridge reads 512, and +/-2.06 % of excitation reads 0 and
1023 at MSEL 31.

## Host sequence

The host lowers PD to start a conversion and waits for DONE, about 51 us later (56 cycles of
CLK). To calibrate, it converts once with CAL high and B_OS = 512, and writes the result to B_OS.
The offset is a fixed voltage while an LSB scales with MSEL and with the excitation, so the host
keeps one B_OS for each MSEL setting it uses and calibrates again when VH has moved by more than
0.15 V since the last calibration.

## Documents

doc/design_notes.md records the failures met in design with their causes and fixes, and
doc/design_review.rst the review of the plan and what covers each finding.
