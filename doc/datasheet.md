# lerbridgeadc datasheet

lerbridgeadc is a 10-bit bridge-to-digital converter macro on IHP SG13G2 for a wireless
pressure-sensor SoC. It reads a 6 kOhm piezoresistive Wheatstone bridge and returns the bridge's
imbalance as a fraction of its own excitation. The bridge is powered only for a 170 ns pulse from
the decap on VH. The same pulse samples both bridge outputs and the excitation itself, and the DAC
reference is built from that sample, so the code does not depend on VH or on how far the decap
droops. Between conversions the macro draws only leakage and its bias current. The technique
follows "A 2.5nJ Duty-Cycled Bridge-to-Digital Converter Integrated in a 13mm³ Pressure-Sensing
System" (S. Oh et al., ISSCC, paper 19.6).

## Use

The SoC connects the bridge between VEX and VSS with its two outputs on VINP and VINN, and gives
the macro a 1.1 MHz clock, 100 nA into IBIAS and the control inputs on VDD. To convert, the host
lowers PD and waits for DONE, then reads DATA. A balanced bridge reads 512, and the full range
maps onto 0 to 1023:

DATA = 512 + 512 · (imbalance / range)

where the imbalance is (VINP - VINN) / VEX and the range is set by MSEL (next section). For
example, at MSEL 31 the range is 2.06 %, and a bridge that is 1.03 % out of balance reads 768.
DATA holds its value through power-down until the next result is written.

VH must carry the SoC's decap, because the excitation and the reference are both drawn from it.
The macro was verified with 1.2 nF behind a 15 kOhm battery. The wake-up precharge and the pulse
pull VH down by about 200 mV before the sample is taken, and the result is ratiometric to
whatever VEX is at that moment.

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

MSEL selects how many of the 31 unary DAC capacitors are joined to each DAC node X. The 1024 codes
span 32 unit capacitors (C_u) of V_DAC on each side, and V_DAC is 10/11 of the sampled
excitation, so the input range is

range = ± (10/11) · 32 C_u / C_X, with C_X = 44.3 C_u · MSEL + 40 C_u

where 44.3 C_u is a selected unary cell with its switch and wiring and 40 C_u is the binary array
and the rest of the node. The controller also lifts a number of the selected cells to V_DAC before
the input is connected, which sets the comparator's common mode but not the range. The table
below is computed from these design equations by `make datasheet`. It has not been checked
against transistor simulation yet. That check, at MSEL 12 and 31, comes with the real-number
model, which is not built yet.

| MSEL | Lifted cells | C_X (C_u) | Range (% of excitation) | Range at 3.3 V (mV) | LSB at 3.3 V (uV) |
|---|---|---|---|---|---|
| 12 | 9 | 572 | +/-5.09 | +/-168 | 328 |
| 13 | 9 | 616 | +/-4.72 | +/-156 | 304 |
| 14 | 10 | 660 | +/-4.41 | +/-145 | 284 |
| 15 | 11 | 704 | +/-4.13 | +/-136 | 266 |
| 16 | 11 | 749 | +/-3.89 | +/-128 | 250 |
| 17 | 12 | 793 | +/-3.67 | +/-121 | 236 |
| 18 | 13 | 837 | +/-3.47 | +/-115 | 224 |
| 19 | 13 | 882 | +/-3.30 | +/-109 | 213 |
| 20 | 14 | 926 | +/-3.14 | +/-104 | 202 |
| 21 | 15 | 970 | +/-3.00 | +/-99 | 193 |
| 22 | 15 | 1015 | +/-2.87 | +/-95 | 185 |
| 23 | 16 | 1059 | +/-2.75 | +/-91 | 177 |
| 24 | 17 | 1103 | +/-2.64 | +/-87 | 170 |
| 25 | 17 | 1148 | +/-2.54 | +/-84 | 163 |
| 26 | 18 | 1192 | +/-2.44 | +/-81 | 157 |
| 27 | 19 | 1236 | +/-2.35 | +/-78 | 152 |
| 28 | 19 | 1280 | +/-2.27 | +/-75 | 146 |
| 29 | 20 | 1325 | +/-2.20 | +/-72 | 142 |
| 30 | 21 | 1369 | +/-2.12 | +/-70 | 137 |
| 31 | 21 | 1413 | +/-2.06 | +/-68 | 133 |

The millivolt columns assume 3.3 V of excitation. The percentage is what the macro actually
holds, because VEX at the sample sits below VH (about 3.08 V at tt with VH at 3.3 V).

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
1.1 MHz, and the bridge is excited 5.5 us to 6.4 us after PD falls. The macro is verified at
1.1 MHz only. The SAR takes 11 decisions with weights 512, 256, 128, 64, 64, 32, 16, 8, 4, 2 and
1, so the raw code runs from 0 to 1087 and the repeated 64 corrects a wrong early decision. The
controller returns

DATA = clamp(raw - 32 - (B_OS - 512), 0, 1023).

To convert again the host raises PD and lowers it. Raising PD during a conversion aborts it, and
the next falling edge starts a new conversion from Wake.

## Calibration

The offset of the comparator and the samplers is removed by the host:

1. Set B_OS to 512 and CAL high, and run one conversion. CAL shorts the inputs ahead of the
   samplers, so DATA is 512 plus the offset.
2. Write that DATA to B_OS.
3. Set CAL low. From now on a balanced bridge reads 512.

The offset is a voltage, while an LSB scales with MSEL and with the excitation. The host should
therefore keep one B_OS for each MSEL it uses, and calibrate again when VH has moved by more than
0.15 V since the last calibration. An offset of 32 LSB, the most the specification allows
before trim, then moves by about 1.7 LSB at most. The offset range run (`make offset-range`),
which calibrates at one MSEL and converts at another, has not measured a residual yet, so this
rule rests on the arithmetic and not on a simulation.

## Power-down

PD high stops a conversion at once, without waiting for CLK. Every analog block is switched off,
X and the comparator inputs are grounded and DONE is cleared, while DATA keeps the last result.
The sampling pulse is gated by the sample cycle, so PD rising inside the pulse ends the
excitation. In the powerdown bench, PD raised 80 ns into the pulse left VEX high for 84 ns in
all (ff_hot, schematic with the V_DAC generator extracted). The current from VH in power-down is
given in the results below. IBIAS keeps its 100 nA in power-down, so the bias mirrors are ready in
the first cycle, and the SoC must budget that current. The current from VDD in power-down has not
been simulated. RST_N low clears DATA to 0.

## Results

The figures below come from `signoff run` of the lerbridgeadc and vdacgen configurations in a
clean clone of commit 9148af7, taken from each run's report and table of values. A later run will
replace them. Every bench simulates the analog blocks as hand-written transistors with estimated
wire loads (the schematic). All benches except the pulse bench simulate the V_DAC generator from
its drawn layout, extracted by Magic. None of these figures comes from the model. Where three
figures are given they are for tt, ss_cold and ff_hot.

| Row | Figure | Limit | Corners | Source | Run | Met |
|---|---|---|---|---|---|---|
| ramp_code_error | 8.1 LSB worst of 16 points | at most 16 | tt, MSEL 31 | schematic, V_DAC generator extracted | lerbridgeadc, 9148af7 | yes |
| convert_code_error | 4 / 5 / 4 LSB | at most 16 | all, MSEL 31 | same | same | yes |
| comparator_window | -0.0036 / -0.0044 / -0.0033 mV | at least 0 | all, worst of MSEL 12 and 31 | same | same | no |
| comparator_window_msel20 | -0.0032 mV | at least 0 | ff_hot, MSEL 20 | same | same | no |
| vdac_settle | 13.9 / 15.8 / 12.0 us | at most 50 | all, worst of MSEL 12 and 31 | same | same | yes |
| ratiometric | 8 / 7 / 7 LSB | at most 4 (stretch goal 2) | all | same | same | no |
| supply_ripple | 2 LSB / stopped / 1 LSB | at most 2 | all | same | same | no |
| powerdown_current | 7.3 nA | at most 10 | ff_hot | same | same | yes |
| raw_offset | 0 to 14 LSB in 8 samples | at most 32 | tt | same | same | yes |
| trimmed_offset | 0 LSB in both samples | at most 2 | all | same | same | yes |
| pulse_shortest | 46.9 / 49.6 / 45.7 ns | at most 60 | all, SPL_TRIM 0 | schematic | same | yes |
| pulse_nominal | 168.9 ns | 153 to 187 | tt, SPL_TRIM 13 | schematic | same | yes |
| pulse_longest | 467.1 / 462.7 / 416.8 ns | at least 240 | all, SPL_TRIM 15 | schematic | same | yes |
| vdac_phase_margin | 70.8 / 73.0 / 68.9 degrees | at least 45 | all, worst of MSEL 12 and 31 | schematic, V_DAC generator extracted | same | yes |
| dac_node_min | -5.8 / -6.3 / -8.2 mV | at least -100 | all, worst of MSEL 12 and 31 | same | same | yes |
| vdac_ratio | 0.012 / 0.036 / 0.025 % | at most 0.5 | all, worst of MSEL 12 and 31 | same | same | yes |
| vdacgen_settle | 14.0 / 15.9 / 11.9 us | at most 50 | all, worst of MSEL 12 and 31 | extracted, generator alone | vdacgen, 9148af7 | yes |
| vdacgen_ratio | 0.056 / 0.020 / 0.018 % | at most 0.5 | all, worst of MSEL 12 and 31 | extracted, generator alone | same | yes |
| energy | not measured yet | at most 2.5 nJ | tt | schematic, V_DAC generator extracted | lerbridgeadc, 9148af7 | no |
| snr | not measured yet | at least 46 dB | all | model | same | no |
| model_agreement | not measured yet | at most 2 LSB | tt, MSEL 31 | model against schematic | same | no |
| logic and flow rows | not measured yet | | | | same | no |

The rows that are missed or not measured are listed as pending in signoff/pending, with these
reasons:

- comparator_window and comparator_window_msel20. The comparator inputs dip 2 uV to 4 uV under ground for about 50 ps at
  Connect, while the reset switch still holds them. Three fixes have been tried.
- ratiometric. The sampled input and V_DAC are ratiometric within 0.08 %, but the comparator's
  kickback onto its floating inputs in the last three decisions moves the code by up to 8 LSB
  between the two excitations.
- supply_ripple. The ss_cold run stops on a time reversal in the Icarus shim of d_cosim in the
  second conversion. The tt and ff_hot figures above are from the bench's printed output of those
  runs, because signoff records no value for a row in which one run gave none. At ff_hot the VH
  edge fell 19 ns before the samplers opened, against the 8 ns that the bench aims for, so that
  figure is from a milder case than intended.
- energy. The energy bench, with the synthesised controller as kit transistors, stops with a time
  step too small at the decap node at 5.7 us.
- snr and model_agreement. The real-number model and its noise estimates are not built yet.
- logic and flow rows. The self-checking bench around the model and the controller's place and
  route script were not built at commit 9148af7.

## Energy

The energy per conversion has not been measured, because the energy bench stops (see above). The
specification's limit is 2.5 nJ at tt, 3.3 V and 27 C, bridge included. The design estimate,
which no simulation has checked yet, splits as follows:

| Part | Estimate |
|---|---|
| bridge, 170 ns pulse | 0.30 nJ |
| C_S and C_EXS | 0.09 nJ |
| V_DAC rail and unary DAC | 0.51 nJ |
| buffer and bias | 0.52 nJ |
| comparator, level shifters, drivers and buffers | 0.12 nJ |
| controller | 0.15 nJ |
| total | 1.69 nJ |

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of
this clocked converter can only be estimated from .noise analyses of its blocks, which the
real-number model will use to give the SNR. Neither the model nor those estimates are built yet,
so no noise figure is given here. The design budget is 163 uV rms referred to the input, mostly
from the comparator (150 uV), which would give 48.8 dB for a full-scale sine at tt.

## Area

The V_DAC generator is the drawn core. It measures 190.8 um by 300.3 um (57,302 um2), passes the
kit's KLayout DRC with no error and matches its schematic in netgen (vdacgen run of commit
9148af7). The density and antenna rules were not run on it. The other blocks are not drawn yet,
so their area is an estimate. `make datasheet` sums the device area of each block from its
netlist (capacitor and resistor plate area, and the gate, source and drain area of each
transistor) and scales it by 2.04, the ratio of the drawn generator's area to its own summed
device area. The generator is mostly MIM capacitors, so for blocks that are mostly transistors,
such as the 81 level shifters and the comparator, this estimate is probably low.

| Cell | Instances | Device area (um2) | Area (um2) | Basis |
|---|---|---|---|---|
| bdc_vdacgen | 1 | 28,054 | 57,302 | drawn |
| bdc_cdac | 2 | 18,573 | 37,936 | estimate |
| bdc_sampler | 1 | 5,605 | 11,448 | estimate |
| bdc_oneshot | 1 | 979 | 1,999 | estimate |
| bdc_bias | 1 | 757 | 1,545 | estimate |
| bdc_comparator | 1 | 725 | 1,481 | estimate |
| bdc_levelshift | 81 | 701 | 1,432 | estimate |
| sg13g2_buf_1 | 8 | 58 | 58 | standard cell |
| total | | 55,451 | 113,201 | |

The total of about 0.11 mm2 leaves out the controller, whose placed area will come from its place
and route flow, and the wiring between blocks.

The drawn generator, from `make layout`:

![V_DAC generator layout](bdc_vdacgen_layout.png)

## Plots

Both plots are made by `make datasheet` (scripts/datasheet_plots.py) from the same run of commit
9148af7, and each names its run and source in its bottom line. The ramp plot shows the 16-point
input ramp at MSEL 31 and tt, with each code against the nominal code and its error. The error
is mostly a gain error of about -1.5 %, from 7 LSB above nominal at -2 % to 8 LSB below it at
+2 %. The model's error will be drawn beside it once the ramp run prints it.

![Ramp transfer and code error](datasheet_ramp.png)

The pulse bench measures the sampling pulse at SPL_TRIM 0, 13 and 15 at each corner. The plot
shows those points with the specification's limits.

![Sampling pulse against trim code](datasheet_pulse.png)
