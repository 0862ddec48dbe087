# Offset across ranges

The offset that the calibration measures is a voltage, while an LSB scales with MSEL, so a B_OS
found at one range does not hold at another. `make offset-range` checks this on mismatch samples
at tt: it calibrates at MSEL 31 and converts a balanced bridge at MSEL 12, and the reverse, with
the bench host writing the calibration result to B_OS (tests/offset_range/offset_range.toml,
bench benches/offset_range.sp, limit 2 LSB as for the trimmed offset).

## Record

| Run | Calibrated at | Converted at | Residual | Result |
|---|---|---|---|---|
| `make offset-range`, schematic with the extracted V_DAC generator, commit 34fec51 | MSEL 31 | MSEL 12 | not measured | miss |
| same | MSEL 12 | MSEL 31 | not measured | miss |

All four runs (two samples each way) stopped at signoff's 30-minute limit for one run, because
they shared the machine with a full sign-off run and ran at the lowest priority. The bench now
allows 90 minutes. No residual has been measured yet, so the host rule of one B_OS for each MSEL
setting rests on the arithmetic above, not on a run.
