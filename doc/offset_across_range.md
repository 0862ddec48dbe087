# Offset across ranges

The offset that the calibration measures is a voltage, while an LSB scales with MSEL, so a B_OS
found at one range does not hold at another. `make offset-range` checks this on mismatch samples
at tt: it calibrates at MSEL 31 and converts a balanced bridge at MSEL 12, and the reverse, with
the bench host writing the calibration result to B_OS (tests/offset_range/offset_range.toml,
bench benches/offset_range.sp, limit 2 LSB as for the trimmed offset).

## Record

`make offset-range` on the schematic with the extracted V_DAC generator, in the working tree after
commit 5a246ca with the one-shot's wire load on its running node (two mismatch samples each way,
tt). The residual is the balanced code less 512 after B_OS is set to the calibration code.

| Sample | Calibrated at | Calibration code | Converted at | Code | Expected | Residual |
|---|---|---|---|---|---|---|
| 1 | MSEL 31 | 523 | MSEL 12 | 514 | 505 | 2 LSB |
| 2 | MSEL 31 | 508 | MSEL 12 | 530 | 513 | 18 LSB |
| 1 | MSEL 12 | 516 | MSEL 31 | 519 | 519 | 7 LSB |
| 2 | MSEL 12 | 509 | MSEL 31 | 511 | 511 | 1 LSB |

The limit of 2 LSB is missed both ways, as the arithmetic above predicts. The expected code takes
each sample's raw offset at the second range from its own calibration there. Calibrating at MSEL
12 and converting at 31 lands exactly on it. Going the other way, from MSEL 31 down to 12, the
first conversion at the new range reads 9 LSB and 17 LSB above it. The likely cause is the 19 unary
cells that MSEL 12 leaves off X, whose floating top plates keep the charge of the conversion at
MSEL 31. This has not been probed yet. Until it is, the host should keep one B_OS for each MSEL
and discard the first conversion after lowering MSEL.
