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

Figures are from `signoff run` of signoff/lerbridgeadc.toml and signoff/vdacgen.toml on commit
RUNCOMMIT, RUNWHERE. Every analog block is simulated as hand-written transistors with estimated
wire loads (the schematic), except the V_DAC generator, which every bench simulates from its drawn
layout, extracted by Magic. A row not met, or not built, is listed in signoff/pending.

| Row | Figure | Limit | Corners | Source | Met |
|---|---|---|---|---|---|
RESULTROWS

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

CPUTEXT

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
