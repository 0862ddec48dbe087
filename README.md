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
                │ excitation    │ C_EXS sampler + rppd                  │ level shifters (81)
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

Figures are from `signoff run` of signoff/lerbridgeadc.toml and signoff/vdacgen.toml as
`.ci/run` ran them in a clean clone of commit 9148af7. Every analog block is simulated as
hand-written transistors with estimated wire loads (the schematic), except the V_DAC generator,
which every bench simulates from its drawn layout, extracted by Magic. A row not met, or not
built, is listed in signoff/pending. Both planted faults of this stage are caught: the halved
Miller capacitor (vdac_phase_margin, 39.7 to 46.8 degrees, five of six runs under 45) and a wire
drawn over the divider node (vdacgen_ratio).

| Row | Figure | Limit | Corners | Source | Met |
|---|---|---|---|---|---|
| ramp_code_error | 8.1 LSB worst of 16 points (+2.0 %) | at most 16 | tt | schematic, V_DAC generator extracted | yes |
| convert_code_error | 4 / 5 / 4 LSB | at most 16 | tt / ss_cold / ff_hot, MSEL 31 | same | yes |
| comparator_window | -0.0035 / -0.0044 / -0.0033 mV worst of MSEL 12 and 31 | at least 0 | tt / ss_cold / ff_hot | same | no |
| vdac_settle | 13.9 / 15.8 / 12.0 us worst of MSEL 12 and 31 | at most 50 | tt / ss_cold / ff_hot | same | yes |
| energy | not measured: the gate-level run stops at 5.7 us | at most 2.5 | tt | | no |
| ratiometric | 8 / 7 / 7 LSB | at most 4 | tt / ss_cold / ff_hot | same | no |
| supply_ripple | 2 / stopped / 1 LSB | at most 2 | tt / ss_cold / ff_hot | same | no (ss_cold) |
| powerdown_current | 7.3 nA | at most 10 | ff_hot | same | yes |
| raw_offset | 0 to 14 LSB in 8 samples | at most 32 | tt | same | yes |
| trimmed_offset | 0 LSB in every sample | at most 2 | tt / ss_cold / ff_hot, 2 samples | same | yes |
| pulse_shortest, pulse_longest, pulse_nominal | 49.6 ns worst, 416.8 ns worst, 168.9 ns | at most 60, at least 240, 153 to 187 | all, all, tt | schematic | yes |
| vdac_phase_margin | 68.9 degrees worst | at least 45 | all, MSEL 12 and 31 | schematic, V_DAC generator extracted | yes |
| dac_node_min (own row) | -8.2 mV worst | at least -100 | all, MSEL 12 and 31 | same | yes |
| vdac_ratio (own row) | 0.036 % worst | at most 0.5 | all, MSEL 12 and 31 | same | yes |
| comparator_window_msel20 (own row) | -0.0032 mV | at least 0 | ff_hot, MSEL 20 | same | no |
| vdacgen_settle (vdacgen) | 14.0 / 15.9 / 11.9 us worst of MSEL 12 and 31 (tt / ss_cold / ff_hot) | at most 50 | all, MSEL 12 and 31 | extracted | yes |
| vdacgen_ratio (vdacgen, own row) | 0.056 % worst | at most 0.5 | all, MSEL 12 and 31 | extracted | yes |
| model_agreement, snr, logic and flow rows | not built | | | | no |

The drawn V_DAC generator (layout/bdc_vdacgen.tcl, `make layout`) measures 190.8 um by 300.3 um
(57,302 um2). It passes the kit's KLayout DRC and matches its schematic in Magic and netgen.

![V_DAC generator layout](doc/bdc_vdacgen_layout.png)

## Use

| Command | What it does |
|---|---|
| `make convert` | one conversion at three-quarter scale, tt, MSEL 12 and 31, whole circuit with the controller |
| `make check` | the test command: builds from source, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make layout` | draws the V_DAC generator into build/layout/ |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, into doc/crossings.md |
| `make offset-range` | a mismatched sample calibrated at MSEL 31 and converted at MSEL 12, and the reverse, outside CI |

`make test` runs only the controller's Icarus testbench and the tests of the bench measurements.

The tools it needs are make, Icarus Verilog 13 (with ngspice's ivlng library for d_cosim), Yosys
with read_slang, ngspice 45 with XSPICE and KLU, Magic, Python 3 with NumPy, pytest and the
klayout module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list.

## Simulation time

The whole of `.ci/run` in a clean clone of commit 9148af7 took 71 minutes and 410 CPU minutes
(`time`'s real and user time) on the eight logical cores of this machine, with two other
single-threaded runs on it. That is over the 300 CPU minutes and 45 minutes that CI should keep
to. A conversion with the controller in d_cosim takes about 6.7 CPU minutes at tt (user time of
one run with the machine loaded), over the budget of 4. The KLU solver and a 25 ns step limit
took it down from 7.8 minutes (doc/design_notes.md, section on simulation time).

The split by bench is estimated from the user time of single runs of the same decks at tt, and
adds up to the measured total.

| Bench | Runs in CI | CPU minutes a run | CPU minutes |
|---|---|---|---|
| ramp | 16 | 6.7 | 107 |
| trim | 6 | 13 (two conversions) | 80 |
| offset | 8 | 6.7 | 54 |
| convert | 7 | 6.7 | 47 |
| ratiometric | 3 | 13 (two conversions) | 40 |
| ripple | 3 | 13 (two conversions) | 40 |
| vdacgen, with its fault | 12 | 2.3 | 27 |
| stability, with its fault | 12 | 1 | 12 |
| powerdown, energy, pulse | 5 | | about 5 (energy stops at 5.7 us) |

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
