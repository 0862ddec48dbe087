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

Figures are from `signoff run` of signoff/lerbridgeadc.toml and signoff/vdacgen.toml as `.ci/run`
ran them in a fresh clone of commit ab83615, with the project's shared documents beside it and an
empty HOME (the clean-clone run of ab83615). Its figures and stopped runs are those of CI's run of
commit 2e23b7c, which signoff/pending cites, and its energy bench ran both parts to the end. Every
analog block is simulated as hand-written transistors with estimated wire loads (the schematic), except
the V_DAC generator, which every bench simulates from its drawn layout, extracted by Magic. SNR
comes from the real-number model with parameters from block simulations at each corner. A row not
met is listed in signoff/pending with its reason. Where three figures are given they are for tt,
ss_cold and ff_hot.

| Row | Figure | Limit | Corners | Source | Met |
|---|---|---|---|---|---|
| ramp_code_error | 4.1 LSB worst of 15 points; point 7 stopped in ngspice | at most 16 | tt, MSEL 31 | schematic, V_DAC generator extracted | no (tool) |
| model_agreement | 1 LSB worst of 15 points; point 7 stopped in ngspice | at most 2 | tt, MSEL 31 | model against schematic | no (tool) |
| convert_code_error | 2 / 3 / 2 LSB | at most 16 | MSEL 31 | schematic, V_DAC generator extracted | yes |
| comparator_window | +0.00005 / +0.00011 / -0.00062 mV, worst of MSEL 12 and 31 | at least 0 | all | same | no |
| comparator_window_msel20 (own row) | -0.00058 mV | at least 0 | ff_hot, MSEL 20 | same | no |
| vdac_settle | 34.9 us worst | at most 50 | all, MSEL 12 and 31 | same | yes |
| energy | 1.018 nJ (0.903 nJ circuit, 0.115 nJ controller), PD falling to a valid code, bridge included | at most 2.5 | tt, MSEL 31 | schematic, V_DAC generator extracted; controller as kit transistors in its own run | yes |
| ratiometric | 1 / stopped in ngspice / 0 LSB | at most 4 | all | schematic, V_DAC generator extracted | no (tool) |
| supply_ripple | 2 (run read as failed) / 3 / 1 LSB | at most 2 | all | same | no |
| powerdown_current | 7.3 nA | at most 10 | ff_hot | same | yes |
| raw_offset | 1 to 12 LSB in 8 samples | at most 32 | tt | same | yes |
| trimmed_offset | 0 LSB, 1 LSB in ff_hot sample 2 | at most 2 | all, 2 samples | same | yes |
| pulse_shortest, pulse_longest | 51.75 ns worst, 417.5 ns worst | at most 60, at least 240 | all | schematic | yes |
| pulse_nominal | 170.1 ns | 153 to 187 | tt | schematic | yes |
| vdac_phase_margin | 68.9 degrees worst | at least 45 | all, MSEL 12 and 31 | schematic, V_DAC generator extracted | yes |
| dac_node_min (own row) | -8.3 mV worst | at least -100 | all, MSEL 12 and 31 | same | yes |
| vdac_ratio (own row) | 0.172 % worst | at most 0.5 | all, MSEL 12 and 31 | same | yes |
| snr | 53.0 / 53.9 / 52.2 dB | at least 46 | all | model, noise estimated by .noise | yes |
| snr_osr4 (stretch) | 58.8 / 59.5 / 58.1 dB | at least 52 | all | same | yes |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 | none | RTL with the model | yes |
| setup and hold slack | 87.1 and 0.487 ns slow, 89.3 and 0.203 ns fast | at least 0 | slow, fast Liberty | controller placed and routed | yes |
| route and antenna violations | 0 and 0 | 0 | | same | yes |
| vdacgen_settle (vdacgen) | 13.9 / 15.9 / 11.9 us, worst of MSEL 12 and 31 | at most 50 | all | extracted | yes |
| vdacgen_ratio (vdacgen, own row) | 0.054 % worst | at most 0.5 | all, MSEL 12 and 31 | extracted | yes |

The energy bench runs in two parts: the whole circuit with the controller in Icarus, then the
synthesised controller alone as kit transistors with the comparator's decisions of the first part
(doc/design_notes.md, section on runs that stop). In CI's run of commit 2e23b7c the second part
stopped at 0.38 us at the trtol of 7 it then used. At trtol 3 it ran to the end in the clean-clone
run of ab83615 and read the figure in the table (1.01804 nJ). In that run lerbridgeadc ended
SIGNOFF OPEN with exactly the pending rows, vdacgen ended SIGNOFF PASS, and all four faults were
caught.

"Stopped in ngspice" marks a run that ended on "timestep too small": ngspice retries a rejected
step from the Newton iterate that failed, and the kit's PSP devices are evaluated there, so a run
that loses one step at a regeneration cannot recover. Those rows stand in signoff/pending with a
reason that starts with 'tool:', and where it was run, a rerun of the stopped deck with a shorter
step limit stands in (doc/design_notes.md, section on runs that stop). The four planted faults are caught:
the halved Miller capacitor (vdac_phase_margin), a wire drawn over the divider node
(vdacgen_ratio), a sign slip in the offset subtraction (logic_bench) and the split array's bridge
capacitor at twice its value (snr).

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
| `make model` | the real-number model's SNR at tt, with its parameters from that corner's block simulations |
| `make logic` | the self-checking Icarus bench of the controller and the real-number model |
| `make flow` | the controller's place and route on the kit's stock OpenROAD flow, into build/flow |
| `make datasheet` | the datasheet's plots from a sign-off run folder (DATASHEET_RUN) |

`make test` runs the controller's Icarus testbench, the logic bench and the tests of the bench
measurements, without the transistor simulations.

The tools it needs are make, Icarus Verilog 13 (with ngspice's ivlng library for d_cosim), Yosys
with read_slang, ngspice 45 with XSPICE and KLU, Magic, OpenROAD with the OpenROAD flow scripts,
Python 3 with NumPy, Matplotlib, pytest and the klayout module, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list.

## Simulation time

The whole of `.ci/run` in the clean-clone run of ab83615 took 35.7 minutes and 249 CPU minutes
(`time`'s real time, and its user plus system time, 247.4 + 1.4) on the eight cores of this
machine. A clean-clone run of the same commit without the shared documents beside it, and so
without the lock check, took 32.2 minutes and 215 CPU minutes (213.9 + 1.3), and a clean-clone
run of commit 5f4175f, which changed only documents and the datasheet script, took 29.5 minutes
and 200.3 CPU minutes (199.1 + 1.2), with the same figures and stops. The same simulations thus
took 200 to 249 CPU minutes from run to run on this machine. CI should keep to 200 CPU minutes,
so that the run also ends within CI's 120 minutes on a two-core machine. That is not met: all
three runs are at or over it, and no bench has been made faster for it yet. A conversion with
the controller in d_cosim took 258 CPU seconds at tt with few other runs on the machine (xtrtol 3;
xtrtol 4 takes 7 % fewer time points), about the budget of 4 minutes (doc/design_notes.md,
section on simulation time), and CI runs about 57 of them.

The split by bench below is each run's wall time in the clean-clone run of ab83615, from the
creation of its log to the last file it wrote, while up to eight runs shared the eight cores.
These add up to 240 minutes against the 249 CPU minutes of the whole run. The vdacgen
configuration and the planted faults add about 2 minutes.

| Bench | Runs in CI | Minutes a run | Minutes |
|---|---|---|---|
| ramp (with the model's block runs) | 16 | 3.7 | 60 |
| trim | 6 | 6.6 (two conversions) | 40 |
| offset | 8 | 4.0 | 32 |
| convert | 7 | 3.9 | 27 |
| ripple | 3 | 9.2 (two conversions) | 27 |
| energy | 1 | 25.3 (4.1 for the circuit, 21.2 for the controller) | 25 |
| ratiometric | 3 | 6.5 (two conversions, the ss_cold run stopped at 53.47 us) | 20 |
| stability | 6 | 0.5 | 3 |
| flow | 1 | 2.4 | 2 |
| model | 3 | 0.5 | 2 |
| powerdown, logic, pulse | 5 | | 2 |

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
0.15 V since the last calibration. The first conversion after MSEL is lowered read 9 to 17 LSB
high in `make offset-range` (doc/offset_across_range.md), so the host should discard it.

## Documents

doc/datasheet.md is the macro's datasheet. doc/design_notes.md records the failures met in design
with their causes and fixes, doc/design_review.rst the review of the plan and what covers each
finding, and doc/offset_across_range.md the calibration check across ranges.
