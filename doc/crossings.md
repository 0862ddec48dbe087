# Crossings

The three sign-off corners move transistors, passives, supply, temperature and VH together. Before
the corners count as closed, each block's shortest testbench is run once at the combinations that
the specification's ranges allow and that no corner holds. `make crossings` runs them outside CI and
writes this page again. Crossings 1 and 2 override VDD and VH of a locked corner, and crossing 3
uses two corners of its own in tests/crossings/crossings.toml.

| Crossing | Transistors | Temperature | VDD | VH battery | Resistors, capacitors | Run as |
|---|---|---|---|---|---|---|
| 1 | ss | -40 C | 1.08 V | 3.6 V | res wcs, cap wcs | ss_cold with vdd 1.08 and vh 3.6 |
| 2 | ff | 85 C | 1.08 V | 3.0 V | res bcs, cap bcs | ff_hot with vdd 1.08 and vh 3.0 |
| 3a | ss | -40 C | 1.08 V | 3.0 V | res bcs, cap bcs | corner ss_cold_passives_bcs |
| 3b | ff | 85 C | 1.32 V | 3.6 V | res wcs, cap wcs | corner ff_hot_passives_wcs |

| Block | Testbench | Settings |
|---|---|---|
| bdc_oneshot | pulse | trim 0, 13 and 15 |
| bdc_vdacgen | stability | MSEL 31 and 12 |
| bdc_sampler, bdc_cdac, bdc_comparator, bdc_levelshift, bdc_bias | convert | three-quarter scale, MSEL 31 and 12 |

The pulse deck has no VH, so for the one-shot crossing 1 is the ss_cold corner itself and crossing 2
is ff_hot with VDD at 1.08 V. The width at trim 13 is judged at tt only, because the trim brings the
other corners to 170 ns, so it is printed here without a verdict. The V_DAC ripple is held to the
design budget of 5 mVpp, the one row here that the sign-off does not lock. Rows that the
configuration adds for a bench are judged too, unless they name their own corners or another MSEL.

## Results

The circuits run were those of commit 92f4ebd with uncommitted changes to Makefile,
benches/convert.sp, benches/figures.py, benches/stability.sp, benches/vdacgen.sp, layout/,
rtl/bdc_ctrl.sv, signoff/lerbridgeadc.toml, signoff/vdacgen.toml, spice/bdc_cdac.spice,
spice/bdc_sampler.spice, spice/bdc_top.spice, spice/bdc_vdacgen.spice,
tests/crossings/crossings.toml (digest 3ee5f4b3d3c2 of benches, layout, rtl and spice). 8 of 60
judged figures miss, and a run that stopped or printed no figure counts as a miss. Each command was
run from a copy of the tree in build/crossings/tree, so that edits made during the runs do not reach
them, and its log is in build/crossings/logs. The netlist column says which blocks signoff simulated
from an extracted layout and which from the schematic (hand-written transistors with estimated wire
loads).

| Block | Testbench | Crossing | Row | Figure | Limit | Result | Netlist | Command |
|---|---|---|---|---|---|---|---|---|
| bdc_oneshot | pulse | 1 | pulse_shortest | 49.65 ns | at most 60 | pass | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ss_cold --at vdd=1.08 -j 1 --out build/crossings/runs/ss_cold_high_vh.pulse` |
| bdc_oneshot | pulse | 1 | pulse_longest | 462.7 ns | at least 240 | pass | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ss_cold --at vdd=1.08 -j 1 --out build/crossings/runs/ss_cold_high_vh.pulse` |
| bdc_oneshot | pulse | 1 | width at trim 13 | 169.7 ns | 153 to 187 at tt only | not judged | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ss_cold --at vdd=1.08 -j 1 --out build/crossings/runs/ss_cold_high_vh.pulse` |
| bdc_oneshot | pulse | 2 | pulse_shortest | 39.97 ns | at most 60 | pass | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ff_hot --at vdd=1.08 -j 1 --out build/crossings/runs/ff_hot_low_vdd.pulse` |
| bdc_oneshot | pulse | 2 | pulse_longest | 357.1 ns | at least 240 | pass | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ff_hot --at vdd=1.08 -j 1 --out build/crossings/runs/ff_hot_low_vdd.pulse` |
| bdc_oneshot | pulse | 2 | width at trim 13 | 140.5 ns | 153 to 187 at tt only | not judged | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ff_hot --at vdd=1.08 -j 1 --out build/crossings/runs/ff_hot_low_vdd.pulse` |
| bdc_oneshot | pulse | 3a | pulse_shortest | 45.97 ns | at most 60 | pass | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ss_cold_passives_bcs -j 1 --out build/crossings/runs/ss_cold_passives_bcs.pulse` |
| bdc_oneshot | pulse | 3a | pulse_longest | 401.5 ns | at least 240 | pass | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ss_cold_passives_bcs -j 1 --out build/crossings/runs/ss_cold_passives_bcs.pulse` |
| bdc_oneshot | pulse | 3a | width at trim 13 | 149.2 ns | 153 to 187 at tt only | not judged | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ss_cold_passives_bcs -j 1 --out build/crossings/runs/ss_cold_passives_bcs.pulse` |
| bdc_oneshot | pulse | 3b | pulse_shortest | 50.2 ns | at most 60 | pass | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ff_hot_passives_wcs -j 1 --out build/crossings/runs/ff_hot_passives_wcs.pulse` |
| bdc_oneshot | pulse | 3b | pulse_longest | 480.1 ns | at least 240 | pass | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ff_hot_passives_wcs -j 1 --out build/crossings/runs/ff_hot_passives_wcs.pulse` |
| bdc_oneshot | pulse | 3b | width at trim 13 | 187.8 ns | 153 to 187 at tt only | not judged | schematic | `signoff sim tests/crossings/crossings.toml pulse --corner ff_hot_passives_wcs -j 1 --out build/crossings/runs/ff_hot_passives_wcs.pulse` |
| bdc_vdacgen | stability | 1, MSEL 31 | vdac_phase_margin | 73.18 deg | at least 45 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=31 -j 1 --out build/crossings/runs/ss_cold_high_vh.stability.msel31` |
| bdc_vdacgen | stability | 1, MSEL 31 | vdac_ripple | 0.385 mV | at most 5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=31 -j 1 --out build/crossings/runs/ss_cold_high_vh.stability.msel31` |
| bdc_vdacgen | stability | 2, MSEL 31 | vdac_phase_margin | 68.8 deg | at least 45 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=31 -j 1 --out build/crossings/runs/ff_hot_low_vdd.stability.msel31` |
| bdc_vdacgen | stability | 2, MSEL 31 | vdac_ripple | 0.45 mV | at most 5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=31 -j 1 --out build/crossings/runs/ff_hot_low_vdd.stability.msel31` |
| bdc_vdacgen | stability | 3a, MSEL 31 | vdac_phase_margin | 72.51 deg | at least 45 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ss_cold_passives_bcs --at msel=31 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.stability.msel31` |
| bdc_vdacgen | stability | 3a, MSEL 31 | vdac_ripple | 0.418 mV | at most 5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ss_cold_passives_bcs --at msel=31 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.stability.msel31` |
| bdc_vdacgen | stability | 3b, MSEL 31 | vdac_phase_margin | 69.51 deg | at least 45 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ff_hot_passives_wcs --at msel=31 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.stability.msel31` |
| bdc_vdacgen | stability | 3b, MSEL 31 | vdac_ripple | 0.355 mV | at most 5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ff_hot_passives_wcs --at msel=31 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.stability.msel31` |
| bdc_vdacgen | stability | 1, MSEL 12 | vdac_phase_margin | 74.83 deg | at least 45 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=12 -j 1 --out build/crossings/runs/ss_cold_high_vh.stability.msel12` |
| bdc_vdacgen | stability | 1, MSEL 12 | vdac_ripple | 0.419 mV | at most 5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=12 -j 1 --out build/crossings/runs/ss_cold_high_vh.stability.msel12` |
| bdc_vdacgen | stability | 2, MSEL 12 | vdac_phase_margin | 70.79 deg | at least 45 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=12 -j 1 --out build/crossings/runs/ff_hot_low_vdd.stability.msel12` |
| bdc_vdacgen | stability | 2, MSEL 12 | vdac_ripple | 0.49 mV | at most 5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=12 -j 1 --out build/crossings/runs/ff_hot_low_vdd.stability.msel12` |
| bdc_vdacgen | stability | 3a, MSEL 12 | vdac_phase_margin | 74.22 deg | at least 45 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ss_cold_passives_bcs --at msel=12 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.stability.msel12` |
| bdc_vdacgen | stability | 3a, MSEL 12 | vdac_ripple | 0.462 mV | at most 5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ss_cold_passives_bcs --at msel=12 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.stability.msel12` |
| bdc_vdacgen | stability | 3b, MSEL 12 | vdac_phase_margin | 71.45 deg | at least 45 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ff_hot_passives_wcs --at msel=12 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.stability.msel12` |
| bdc_vdacgen | stability | 3b, MSEL 12 | vdac_ripple | 0.388 mV | at most 5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml stability --corner ff_hot_passives_wcs --at msel=12 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.stability.msel12` |
| whole circuit | convert | 1, MSEL 31 | convert_code_error | 1 LSB | at most 16 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=31 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel31` |
| whole circuit | convert | 1, MSEL 31 | comparator_window | -0.007151 mV | at least 0 | miss | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=31 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel31` |
| whole circuit | convert | 1, MSEL 31 | vdac_settle | 16.28 us | at most 50 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=31 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel31` |
| whole circuit | convert | 1, MSEL 31 | dac_node_min | -5.577 mV | at least -100 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=31 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel31` |
| whole circuit | convert | 1, MSEL 31 | vdac_ratio | 0.01193 % | at most 0.5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=31 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel31` |
| whole circuit | convert | 2, MSEL 31 | convert_code_error | 6 LSB | at most 16 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=31 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel31` |
| whole circuit | convert | 2, MSEL 31 | comparator_window | -0.00824 mV | at least 0 | miss | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=31 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel31` |
| whole circuit | convert | 2, MSEL 31 | vdac_settle | 11.65 us | at most 50 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=31 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel31` |
| whole circuit | convert | 2, MSEL 31 | dac_node_min | -5.35 mV | at least -100 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=31 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel31` |
| whole circuit | convert | 2, MSEL 31 | vdac_ratio | 0.07645 % | at most 0.5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=31 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel31` |
| whole circuit | convert | 3a, MSEL 31 | convert_code_error | 7 LSB | at most 16 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=31 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel31` |
| whole circuit | convert | 3a, MSEL 31 | comparator_window | -0.008377 mV | at least 0 | miss | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=31 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel31` |
| whole circuit | convert | 3a, MSEL 31 | vdac_settle | 13.12 us | at most 50 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=31 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel31` |
| whole circuit | convert | 3a, MSEL 31 | dac_node_min | -6.39 mV | at least -100 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=31 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel31` |
| whole circuit | convert | 3a, MSEL 31 | vdac_ratio | 0.07008 % | at most 0.5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=31 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel31` |
| whole circuit | convert | 3b, MSEL 31 | convert_code_error | 3 LSB | at most 16 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=31 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel31` |
| whole circuit | convert | 3b, MSEL 31 | comparator_window | -0.008201 mV | at least 0 | miss | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=31 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel31` |
| whole circuit | convert | 3b, MSEL 31 | vdac_settle | 14.54 us | at most 50 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=31 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel31` |
| whole circuit | convert | 3b, MSEL 31 | dac_node_min | -7.379 mV | at least -100 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=31 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel31` |
| whole circuit | convert | 3b, MSEL 31 | vdac_ratio | 0.06633 % | at most 0.5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=31 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel31` |
| whole circuit | convert | 1, MSEL 12 | comparator_window | -0.006838 mV | at least 0 | miss | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=12 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel12` |
| whole circuit | convert | 1, MSEL 12 | vdac_settle | 15.8 us | at most 50 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=12 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel12` |
| whole circuit | convert | 1, MSEL 12 | dac_node_min | -5.131 mV | at least -100 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=12 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel12` |
| whole circuit | convert | 1, MSEL 12 | vdac_ratio | 0.02012 % | at most 0.5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold --at vdd=1.08 --at vh=3.6 --at msel=12 -j 1 --out build/crossings/runs/ss_cold_high_vh.convert.msel12` |
| whole circuit | convert | 2, MSEL 12 | comparator_window | -0.00855 mV | at least 0 | miss | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=12 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel12` |
| whole circuit | convert | 2, MSEL 12 | vdac_settle | 11.4 us | at most 50 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=12 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel12` |
| whole circuit | convert | 2, MSEL 12 | dac_node_min | -5.405 mV | at least -100 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=12 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel12` |
| whole circuit | convert | 2, MSEL 12 | vdac_ratio | 0.09173 % | at most 0.5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot --at vdd=1.08 --at vh=3.0 --at msel=12 -j 1 --out build/crossings/runs/ff_hot_low_vdd.convert.msel12` |
| whole circuit | convert | 3a, MSEL 12 | comparator_window | -0.008444 mV | at least 0 | miss | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=12 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel12` |
| whole circuit | convert | 3a, MSEL 12 | vdac_settle | 34.68 us | at most 50 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=12 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel12` |
| whole circuit | convert | 3a, MSEL 12 | dac_node_min | -5.831 mV | at least -100 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=12 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel12` |
| whole circuit | convert | 3a, MSEL 12 | vdac_ratio | 0.07631 % | at most 0.5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ss_cold_passives_bcs --at msel=12 -j 1 --out build/crossings/runs/ss_cold_passives_bcs.convert.msel12` |
| whole circuit | convert | 3b, MSEL 12 | comparator_window | -0.00817 mV | at least 0 | miss | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=12 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel12` |
| whole circuit | convert | 3b, MSEL 12 | vdac_settle | 14.14 us | at most 50 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=12 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel12` |
| whole circuit | convert | 3b, MSEL 12 | dac_node_min | -7.545 mV | at least -100 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=12 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel12` |
| whole circuit | convert | 3b, MSEL 12 | vdac_ratio | 0.04923 % | at most 0.5 | pass | bdc_vdacgen extracted, the rest schematic | `signoff sim tests/crossings/crossings.toml convert --corner ff_hot_passives_wcs --at msel=12 -j 1 --out build/crossings/runs/ff_hot_passives_wcs.convert.msel12` |
