# The ring's wire loads, doubled

klockring's oscillator is four differential stages in a ring. Each of its eight output nodes
carries a 20 fF delay capacitor (`Cla`, `Clb`, times cscale), the devices of its own stage, the
gates of the two stages that it drives, and a wire load of `{cwire*wscale}` (0.15 fF at wscale 1).
Each stage also has two nets of its own, the head's drain `t` and the tail's drain `s`, and each
carries the same wire load. On ASAP7 nothing analog is drawn, so layout enters the design as a
stated wire load, and the report below doubles the ring's (wscale = 2). That adds 0.15 fF to
each of the eight ring nodes and to each stage's `t` and `s`, 2.4 fF in the whole ring. The blocks
around the ring keep their own wire loads. An extracted ring runs at 0.45 to 0.8 of its bare
schematic, which a doubled wire load does not reach. The last section therefore also asks how
much load the ring can take before a row fails.

We count `t` and `s` among the ring's wire loads because they are nets of the ring, drawn with
it, so `Cw1` and `Cw2` of `ring_stage` carry `{cwire*wscale}` like the nodes between the stages.
At wscale 1 the netlist is the same as before.

## What was run

Every figure at wscale 1 comes from the sign-off run (`.ci/run` in a fresh clone at commit 0ae5bc5,
whose table is in the README). The wscale 2 runs were made on that design (commit 0c08e1b and its parents change only the wire loads' scaling of the ring stage's own nets, equal at wscale 1); the pump was resized for matching after them (commit 00df190), and the report was not run again on the resized pump. Every figure at
wscale 2 comes from a one-off `signoff sim` run of the bench named in its line, on the schematic,
at the corner's own supply and temperature with `--at wscale=2`. `make wires` makes these runs and
then this document's generated part. The loop bench ran the whole loop on transistors at every
corner (N = 18); the runs shown were made at commit 0c08e1b, when the sign-off configuration's loop
bench ran that form, and `make wires` now takes it from `records/wires-loop.toml` (the loop bench
with `--form transistors`), since the sign-off loop bench runs the two-run form. Its model part is the model bench's own calculation on the same measured blocks,
so the model rows at wscale 2 are taken from it where no model bench ran. The oscillator's runs
use `records/wires-vco.toml`, which holds the oscillator bench and its rows alone and judges each
row only at the place named. With the sign-off configuration, each such run also repeats the two
crossings.

Not run at wscale 2: the model bench (its figures come from the loop runs' model part, the same calculation) and the logic bench, which has no corner and no ring. The pump bench at ff first stopped at the pump's operating point (a singular-matrix warning at the bias divider's midpoint, which ngspice then cleared by gmin stepping); the operating point now starts at that midpoint, and the run shown is the second one. Wall times of the wscale 2 runs: loop 41.4 min at tt, 37.7 at ss and about 40 at ff; oscillator 6 to 11 min; pump 6 to 8; buffer 10 to 11; divider 8; power 7.

## Results

No row that was met at wscale 1 misses at wscale 2. The ring's node grows by 0.15 fF of about 35 fF (35.08 to 35.23 fF at tt, model bench part of the loop runs), so band 7's top falls by 0.3 to 0.4 % at every corner, the bands' overlaps move by under 0.02 points, and the loop calibrates the same band and code at each corner. The rows missed at both scales are the pending `vco_kvco_linearity` and the stretch jitter row at tt and ff. At ss the stretch row is met at wscale 2 (3.485 ps, model estimate), because the V-to-I term fell from 2.00 to 1.73 ps. The ring term did not move. The generated tables below give every row.

## How far the ring can go

The oscillator bench was run at larger wscale at ss (125 °C, 0.665 V) and at the slow, cold crossing (ss, -40 °C), two points past wscale 2 at each, chosen from a 1/f-linear-in-C estimate. At ss, `range_high` holds at 4.5 fF of extra load a node (4.605 GHz) and fails at 6.0 fF (4.483 GHz). At ss, -40 °C, the project row `range_high_ss_cold` holds at 1.2 fF (4.546 GHz) and fails at 1.8 fF (4.496 GHz). The band overlaps do not bind: a load that slows every band alike leaves their ratios, and the worst overlap rises slightly with load (6.57 to 6.68 % at ss, 7.42 to 7.48 % cold). `doc/plots/ring_reach.png` plots fmax and the worst overlap against the extra load.

A tighter limit is band 7 at V2, which band search needs to hold the 4.5 GHz target. At ss, -40 °C it is 4.537 GHz at wscale 1 and 4.523 GHz at wscale 2, and by the same fit it reaches 4.5 GHz near 0.4 fF a node (wscale about 3.8). No row binds it yet.

## What it means

The design tolerates a slowdown to about 0.97 of its schematic at the cold crossing (1.2 to 1.8 fF a node against a node of about 36 fF) and about 0.89 at ss, 125 °C. An extracted ring at 0.45 to 0.8 of its schematic would lose the top of the range at ss, so a layout must give the load back. The 20 fF delay capacitors are where it can: each fF of extracted load a node can come out of `Cla` and `Clb`. This was not run.

<!-- generated by benches/wire_report.py from the runs' spec/values.csv: edit the script, not this part -->

wscale 1: the sign-off run (.ci/run in a fresh clone, commit 0ae5bc5). wscale 2: the run named in each line.

| row | where | limit | unit | wscale 1 | wscale 2 | margin at 1 | margin at 2 | moved | wscale 2 run | from |
|---|---|---|---|---|---|---|---|---|---|---|
| range_low | tt | <= 3 | GHz | 1.736 | 1.73 | 1.264 | 1.27 | 0.00651 | vco-tt | schematic |
| range_low | ss | <= 3 | GHz | 1.437 | 1.431 | 1.563 | 1.569 | 0.00529 | vco-ss | schematic |
| range_low | ff | <= 3 | GHz | 2.375 | 2.367 | 0.6245 | 0.6334 | 0.00886 | vco-ff | schematic |
| range_high | tt | >= 4.5 | GHz | 6.398 | 6.379 | 1.898 | 1.879 | -0.01911 | vco-tt | schematic |
| range_high | ss | >= 4.5 | GHz | 5.029 | 5.014 | 0.5295 | 0.5136 | -0.01582 | vco-ss | schematic |
| range_high | ff | >= 4.5 | GHz | 8.534 | 8.51 | 4.034 | 4.01 | -0.02435 | vco-ff | schematic |
| band_overlap | tt | >= 5 | % | 6.945 | 6.946 | 1.945 | 1.946 | 0.00099 | vco-tt | schematic |
| band_overlap | ss | >= 5 | % | 6.566 | 6.569 | 1.566 | 1.569 | 0.00304 | vco-ss | schematic |
| band_overlap | ff | >= 5 | % | 6.519 | 6.526 | 1.519 | 1.526 | 0.00667 | vco-ff | schematic |
| bandwidth | tt | >= 7 and <= 13 | MHz | 9.603 | 9.575 | 2.603 | 2.575 | -0.02866 | loop-tt (its model part) | model |
| bandwidth | ss | >= 7 and <= 13 | MHz | 10.43 | 10.4 | 2.573 | 2.598 | 0.0248 | loop-ss (its model part) | model |
| bandwidth | ff | >= 7 and <= 13 | MHz | 10.77 | 10.73 | 2.231 | 2.275 | 0.0437 | loop-ff (its model part) | model |
| phase_margin | tt | >= 55 | deg | 58.1 | 58.12 | 3.103 | 3.117 | 0.014 | loop-tt (its model part) | model |
| phase_margin | ss | >= 55 | deg | 57.48 | 57.5 | 2.476 | 2.497 | 0.0207 | loop-ss (its model part) | model |
| phase_margin | ff | >= 55 | deg | 57.39 | 57.38 | 2.39 | 2.382 | -0.008 | loop-ff (its model part) | model |
| jitter | tt | <= 5 | ps | 3.834 | 3.912 | 1.166 | 1.088 | -0.07751 | loop-tt (its model part) | model |
| jitter | ss | <= 5 | ps | 3.625 | 3.485 | 1.375 | 1.515 | 0.1403 | loop-ss (its model part) | model |
| jitter | ff | <= 5 | ps | 3.656 | 3.628 | 1.344 | 1.372 | 0.02762 | loop-ff (its model part) | model |
| jitter_stretch (stretch) | tt | <= 3.5 | ps | 3.834 | 3.912 (missed) | -0.3344 | -0.4119 | -0.07751 | loop-tt (its model part) | model |
| jitter_stretch (stretch) | ss | <= 3.5 | ps | 3.625 | 3.485 | -0.1254 | 0.0149 | 0.1403 | loop-ss (its model part) | model |
| jitter_stretch (stretch) | ff | <= 3.5 | ps | 3.656 | 3.628 (missed) | -0.1559 | -0.1283 | 0.02762 | loop-ff (its model part) | model |
| lock_time | tt | <= 3 | us | 1.024 | 1.024 | 1.976 | 1.976 | 0 | loop-tt (its model part) | model |
| lock_time | ss | <= 3 | us | 1.024 | 1.024 | 1.976 | 1.976 | 0 | loop-ss (its model part) | model |
| lock_time | ff | <= 3 | us | 1.024 | 1.024 | 1.976 | 1.976 | 0 | loop-ff (its model part) | model |
| ref_spur | tt | <= -35 | dBc | -49.02 | -49.01 | 14.02 | 14.01 | -0.0125 | pump-tt | schematic |
| ref_spur | ss | <= -35 | dBc | -51.3 | -51.31 | 16.3 | 16.31 | 0.0175 | pump-ss | schematic |
| ref_spur | ff | <= -35 | dBc | -46.75 | -46.76 | 11.75 | 11.76 | 0.0087 | pump-ff | schematic |
| duty_cycle | tt | >= 45 and <= 55 | % | 49.17 | 49.17 | 4.168 | 4.169 | 0.001 | buffer-tt | schematic |
| duty_cycle | ss | >= 45 and <= 55 | % | 48.97 | 48.97 | 3.973 | 3.974 | 0.001 | buffer-ss | schematic |
| duty_cycle | ff | >= 45 and <= 55 | % | 49.14 | 49.14 | 4.136 | 4.139 | 0.003 | buffer-ff | schematic |
| duty_samples | tt | >= 30 |  | 30 | 30 | 0 | 0 | 0 | buffer-tt | schematic |
| duty_samples | ss | >= 30 |  | 30 | 30 | 0 | 0 | 0 | buffer-ss | schematic |
| duty_samples | ff | >= 30 |  | 30 | 30 | 0 | 0 | 0 | buffer-ff | schematic |
| power | tt | <= 13 | mW | 1.644 | 1.649 | 11.36 | 11.35 | -0.00545 | power-tt | schematic |
| power_stretch (stretch) | tt | <= 9 | mW | 1.644 | 1.649 | 7.356 | 7.351 | -0.00545 | power-tt | schematic |
| lock_typical | tt | <= 10 |  | 0.8586 | 0.9101 | 9.141 | 9.09 | -0.05152 | loop-tt | schematic |
| lock_corners | tt | <= 10 |  | 0.8586 | 0.9101 | 9.141 | 9.09 | -0.05152 | loop-tt | schematic |
| lock_corners | ss | <= 10 |  | 0.8728 | 1.065 | 9.127 | 8.935 | -0.1921 | loop-ss | schematic |
| lock_corners | ff | <= 10 |  | 1.951 | 2.068 | 8.049 | 7.932 | -0.117 | loop-ff | schematic |
| static_phase_error | tt | <= 100 | ps | 2.321 | 2.362 | 97.68 | 97.64 | -0.04055 | loop-tt | schematic |
| static_phase_error | ss | <= 100 | ps | 1.892 | 2.437 | 98.11 | 97.56 | -0.545 | loop-ss | schematic |
| static_phase_error | ff | <= 100 | ps | 2.513 | 2.673 | 97.49 | 97.33 | -0.1594 | loop-ff | schematic |
| model_agreement | tt | <= 20 | % | 6.397 | 6.508 | 13.6 | 13.49 | -0.1108 | loop-tt | schematic |
| model_agreement | ss | <= 20 | % | 10.5 | 10.62 | 9.503 | 9.38 | -0.123 | loop-ss | schematic |
| model_agreement | ff | <= 20 | % | 6.017 | 6.088 | 13.98 | 13.91 | -0.07099 | loop-ff | schematic |
| logic_bench | tt | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| logic_out_of_band | tt | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| logic_cal_fail | tt | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| logic_reset | tt | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| pump_window_mismatch | tt | <= 10 | % | 0.1845 | 0.1845 | 9.815 | 9.815 | 0 | pump-tt | schematic |
| pump_window_mismatch | ss | <= 10 | % | 0.8462 | 0.8462 | 9.154 | 9.154 | 0 | pump-ss | schematic |
| pump_window_mismatch | ff | <= 10 | % | 0.0655 | 0.0655 | 9.935 | 9.935 | 0 | pump-ff | schematic |
| pump_leakage | tt | <= 45 | ps | 0.02585 | 0.02585 | 44.97 | 44.97 | 0 | pump-tt | schematic |
| pump_leakage | ss | <= 45 | ps | 1.412 | 1.412 | 43.59 | 43.59 | 0 | pump-ss | schematic |
| pump_leakage | ff | <= 45 | ps | 0.02288 | 0.02288 | 44.98 | 44.98 | 0 | pump-ff | schematic |
| pump_dummy_node | tt | <= 25 | mV | 15.19 | 15.19 | 9.807 | 9.807 | 0 | pump-tt | schematic |
| pump_dummy_node | ss | <= 25 | mV | 11.88 | 11.88 | 13.12 | 13.12 | 0 | pump-ss | schematic |
| pump_dummy_node | ff | <= 25 | mV | 19.44 | 19.44 | 5.564 | 5.564 | 0 | pump-ff | schematic |
| divider_ratios | tt | <= 0 |  | 0 | 0 | 0 | 0 | 0 | divider-tt | schematic |
| divider_ratios | ss | <= 0 |  | 0 | 0 | 0 | 0 | 0 | divider-ss | schematic |
| divider_ratios | ff | <= 0 |  | 0 | 0 | 0 | 0 | 0 | divider-ff | schematic |
| vco_span_overlap | tt | >= 1 | % | 2.418 | 2.413 | 1.418 | 1.413 | -0.00509 | vco-tt | schematic |
| vco_span_overlap | ss | >= 1 | % | 2.28 | 2.281 | 1.28 | 1.281 | 0.00102 | vco-ss | schematic |
| vco_span_overlap | ff | >= 1 | % | 1.903 | 1.906 | 0.9031 | 0.9058 | 0.00274 | vco-ff | schematic |
| vco_kvco_linearity | tt | <= 6 | % | 6.716 | 6.39 (missed) | -0.716 | -0.3896 | 0.3264 | vco-tt | schematic |
| vco_kvco_linearity | ss | <= 6 | % | 9.702 | 9.638 (missed) | -3.702 | -3.638 | 0.06407 | vco-ss | schematic |
| vco_kvco_linearity | ff | <= 6 | % | 8.596 | 8.584 (missed) | -2.596 | -2.584 | 0.0118 | vco-ff | schematic |
| range_high_ss_cold | ss temp=-40 | >= 4.5 | GHz | 4.653 | 4.64 | 0.1535 | 0.1396 | -0.01385 | vco-ss-cold | schematic |
| range_low_ff_hot | ff temp=125 vdd=0.665 | <= 3 | GHz | 2.468 | 2.46 | 0.5318 | 0.5405 | 0.0087 | vco-ff-hot | schematic |
| band_overlap_ss_cold | ss temp=-40 | >= 5 | % | 7.422 | 7.435 | 2.422 | 2.435 | 0.01282 | vco-ss-cold | schematic |
| band_overlap_ff_hot | ff temp=125 vdd=0.665 | >= 5 | % | 5.677 | 5.68 | 0.6766 | 0.6799 | 0.00329 | vco-ff-hot | schematic |
| vco_span_overlap_ss_cold | ss temp=-40 | >= 1 | % | 2.594 | 2.598 | 1.594 | 1.598 | 0.0032 | vco-ss-cold | schematic |
| vco_span_overlap_ff_hot | ff temp=125 vdd=0.665 | >= 1 | % | 1.723 | 1.723 | 0.7226 | 0.7234 | 0.0008 | vco-ff-hot | schematic |
| vco_cm_start | tt | <= 0 |  | 0 | 0 | 0 | 0 | 0 | vco-tt | schematic |
| vco_cm_start | ss | <= 0 |  | 0 | 0 | 0 | 0 | 0 | vco-ss | schematic |
| vco_cm_start | ff | <= 0 |  | 0 | 0 | 0 | 0 | 0 | vco-ff | schematic |
| loop_start_error | tt | >= 0.5 | ns | 0.6745 | 0.6745 | 0.1745 | 0.1745 | -2.6e-05 | loop-tt | schematic |
| loop_start_error | ss | >= 0.5 | ns | 0.6724 | 0.6724 | 0.1724 | 0.1724 | 4e-06 | loop-ss | schematic |
| loop_start_error | ff | >= 0.5 | ns | 0.6744 | 0.6744 | 0.1744 | 0.1744 | -5e-06 | loop-ff | schematic |
| loop_no_slip | tt | <= 0 |  | 0 | 0 | 0 | 0 | 0 | loop-tt | schematic |
| loop_no_slip | ss | <= 0 |  | 0 | 0 | 0 | 0 | 0 | loop-ss | schematic |
| loop_no_slip | ff | <= 0 |  | 0 | 0 | 0 | 0 | 0 | loop-ff | schematic |

The transistor loop runs (loop bench, N = 18, schematic):

| | tt, wscale 1 | tt, wscale 2 | ss, wscale 1 | ss, wscale 2 | ff, wscale 1 | ff, wscale 2 |
|---|---|---|---|---|---|---|
| band | 6 | 6 | 7 | 7 | 4 | 4 |
| code | 2 | 2 | 3 | 3 | 3 | 3 |
| Kvco, GHz/V | 5.64 | 5.63 | 5.65 | 5.63 | 4.98 | 4.96 |
| Icp, uA | 35.5 | 35.5 | 32.3 | 32.3 | 48.4 | 48.5 |
| lock, V | 0.385 | 0.388 | 0.418 | 0.421 | 0.398 | 0.401 |
| tap, V | 0.36 | 0.36 | 0.42 | 0.42 | 0.38 | 0.38 |
| run after release, ns | 500 | 508 | 528 | 452 | 280 | 296 |
| slow pole fitted, ns | 72.4 | 72.5 | 104 | 104 | 41.2 | 43.1 |
| slow pole, model, ns | 71.5 | 71.4 | 107 | 106 | 43.5 | 43.6 |
| tail, ps | 2.25 | 2.36 | 3.66 | 4.37 | 2.38 | 2.73 |
| wander, ps | 0.859 | 0.91 | 0.873 | 1.06 | 1.95 | 2.07 |
| static phase error, ps | 2.32 | 2.36 | 1.89 | 2.44 | 2.51 | 2.67 |
| model against transistors, % | 6.4 | 6.51 | 10.5 | 10.6 | 6.02 | 6.09 |
| ring node, fF | 35.08 | 35.23 | 35.91 | 36.13 | 34.84 | 35.01 |
| jitter, ps (model estimate) | 3.83 | 3.91 | 3.63 | 3.49 | 3.66 | 3.63 |
| bench wall time, min | 41.4 | 41.4 | 44.3 | 37.6 | 33.5 | 38.4 |

The oscillator bench at larger wscale (schematic):

| where | wscale | extra a ring node, fF | extra in the ring, fF | fmax, GHz | band 7 at V2, GHz | worst band overlap, % | worst span overlap, % | run |
|---|---|---|---|---|---|---|---|---|
| ff | 1 | 0 | 0 | 8.534 | 8.371 | 6.519 | 1.903 | sign-off |
| ff | 2 | 0.15 | 2.4 | 8.51 | 8.347 | 6.526 | 1.906 | vco-ff |
| ff temp=125 vdd=0.665 | 1 | 0 | 0 | 8.038 | 7.89 | 5.677 | 1.723 | sign-off |
| ff temp=125 vdd=0.665 | 2 | 0.15 | 2.4 | 8.015 | 7.867 | 5.68 | 1.723 | vco-ff-hot |
| ss | 1 | 0 | 0 | 5.029 | 4.928 | 6.566 | 2.28 | sign-off |
| ss | 2 | 0.15 | 2.4 | 5.014 | 4.912 | 6.569 | 2.281 | vco-ss |
| ss | 31 | 4.5 | 72 | 4.605 | 4.512 | 6.646 | 2.306 | vco-ss-w31 |
| ss | 41 | 6 | 96 | 4.483 | 4.392 | 6.678 | 2.318 | vco-ss-w41 |
| ss temp=-40 | 1 | 0 | 0 | 4.653 | 4.537 | 7.422 | 2.594 | sign-off |
| ss temp=-40 | 2 | 0.15 | 2.4 | 4.64 | 4.523 | 7.435 | 2.598 | vco-ss-cold |
| ss temp=-40 | 9 | 1.2 | 19.2 | 4.546 | 4.432 | 7.467 | 2.607 | vco-ss-cold-w9 |
| ss temp=-40 | 13 | 1.8 | 28.8 | 4.496 | 4.382 | 7.484 | 2.598 | vco-ss-cold-w13 |
| tt | 1 | 0 | 0 | 6.398 | 6.265 | 6.945 | 2.418 | sign-off |
| tt | 2 | 0.15 | 2.4 | 6.379 | 6.246 | 6.946 | 2.413 | vco-tt |

<!-- end of the generated part -->
