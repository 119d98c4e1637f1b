# The ring's wire loads, doubled

klockring's oscillator is four differential stages in a ring. Each of its eight output nodes
carries a 167 fF delay capacitor (`Cla`, `Clb`, times cscale), the devices of its own stage, the
gates of the two stages that it drives, and a wire load of `{cwire*wscale}` (0.15 fF at wscale 1).
Each stage also has two nets of its own, the head's drain `t` and the tail's drain `s`, and each
carries the same wire load. On ASAP7 nothing analog is drawn, so layout enters the design as a
stated wire load, and the report below doubles the ring's (wscale = 2). That adds 0.15 fF to each
of the eight ring nodes and to each stage's `t` and `s`, 2.4 fF in the whole ring. The blocks
around the ring keep their own wire loads, and so do the D2S's nets on `o3p` and `o3n`. The model
bench puts the ring's node at 250 to 289 fF (ff to ss), so a doubled wire load is under 0.1 % of
it. The last section therefore also asks how much load the ring can take before a row fails.

We count `t` and `s` among the ring's wire loads because they are nets of the ring, drawn with
it, so `Cw1` and `Cw2` of `ring_stage` carry `{cwire*wscale}` like the nodes between the stages.

## What was run

Every figure at wscale 1 comes from the sign-off run (`.ci/run` in a fresh clone at commit
59544b8). The report reads its `values.csv` and the oscillator, model and loop benches' logs, which
were copied into `build/base`. Every figure at wscale 2 comes from a one-off `signoff sim` run of the
bench named in its line, on the schematic, at the corner's own supply and temperature with `--at
wscale=2`, made by `make -j3 wires` at commit e4bc490, whose circuits are those of commit 59544b8
(the two wire-load configurations were then uncommitted and went in as 5748577). The oscillator's
runs use `records/wires-vco.toml`, which holds the oscillator bench and its rows alone and judges
each row only at the place named. The model bench ran at every corner, so the model rows come from
it.

The loop runs use `records/wires-loop.toml`, the loop bench with the whole loop on transistors at
N = 18. The sign-off run's loop bench runs the two-run form (the settling run with the logic and
stand-ins for the V-to-I, ring, D2S and divider, then ten cycles on transistors). The loop rows'
two columns therefore come from two forms of the bench, not only two wire loads, and
`loop_start_error`, a row of the settling run, has no figure at wscale 2.

Not run at wscale 2: the gain and drift benches, which hold the ring but are not in `make wires`,
and the centre, logic and flow benches, which do not. No run failed, so none was repeated. The only
missed row is the pending `vco_kvco_linearity`, missed at wscale 1 as well. `make -j3 wires` took
99 minutes beside `make pushing`, `make dual-delay` and other work on the machine, and its runs
used 212 CPU minutes: loop 60 to 74 minutes of wall time (34 to 48 of CPU), model 6 to 7.5,
oscillator 4.7 to 7.9, pump 3.0 to 3.3, buffer 4.0 to 4.4, divider 4.5 to 5.3 and power 2.7.

## Results

No row that was met at wscale 1 misses at wscale 2. The ring's node grows by 0.15 fF of about
273 fF (272.8 to 273.0 fF at tt, model bench), so band 7's top falls by 0.04 to 0.05 % at every
corner and the worst band overlap by under 0.004 points. The model's bandwidth moves by under
0.01 MHz, its phase margin by under 0.01° and its jitter by under 0.001 ps, and the loop calibrates
the same band and code at each corner. The stretch jitter row is met at both scales (3.05 ps at ff,
model estimate).

The loop rows moved more, but their two columns come from two forms: at tt the wander is 0.09 ps in the sign-off
run's two-run form and 1.22 ps in the transistor loop, the static phase error at ss 3.65 and 7.40
ps, and the model's agreement at ss 1.8 and 9.0 %. A transistor loop at wscale 1 on the present
design was not run, so the wire load's own share of these moves is not measured. Each stays far
inside its limit (10 ps, 100 ps, 20 %). At ff the transistor loop fitted its slow pole at 24.9 ns
against the model's 45.5 ns, near the fit's lower bound of half the model's, which the design review
("Review of the drift hold and the junction areas", G5) already names. The generated tables below
give every row.

## How far the ring can go

The oscillator bench was run at larger wscale at ss (125 °C, 0.665 V) and at the slow, cold
crossing (ss, −40 °C), two points past wscale 2 at each. We chose them from the wscale 1 and 2
runs, taking 1/f as linear in the added load. Because the node is now about 290 fF, those two runs
moved fmax by only 2 MHz, and the fit put the failures near 21 fF a node at ss and 19.5 fF cold
(wscale 143 and 131). The runs landed within 4 MHz of the fit. At ss, `range_high` holds at 18.0
fF of extra load a node (wscale 121, 4.546 GHz) and fails at 24.6 fF (wscale 165, 4.459 GHz). At
ss, −40 °C, the project row `range_high_ss_cold` holds at 16.5 fF (wscale 111, 4.534 GHz) and fails
at 22.5 fF (wscale 151, 4.461 GHz). Between the points, 1/f reaches 4.5 GHz at about 21.5 fF a node
at ss and 19.3 fF cold. The band overlaps do not bind. The worst overlap falls slightly with load
(5.97 to 5.82 % at ss, 9.52 to 9.16 % cold). `doc/plots/ring_reach.png` plots fmax and the worst
overlap against the extra load. The four runs took 14.9 minutes, two at a time (29 CPU minutes).

A tighter limit is band 7 at V2, which band search needs to hold the 4.5 GHz target. At ss it is
4.736 GHz at wscale 1 and reaches 4.5 GHz near 16.8 fF a node. At ss, −40 °C it is 4.658 GHz at
wscale 1 and reaches 4.5 GHz near 12.5 fF a node (wscale about 84). No row binds it yet.

## What it means

The design tolerates a slowdown to about 0.95 of its schematic at the cold crossing and 0.94 at ss,
125 °C, against 0.97 and 0.89 for the earlier ring with 20 fF delay capacitors. In load it takes
about 19 fF a node cold and 21.5 fF at ss, where the earlier ring took 1.2 to 1.8 fF and 4.5 to
6 fF, because its node is about eight times larger. Most of that node is the delay capacitors (167
of about 290 fF), so an extracted wire load should slow the present ring far less than the 0.45 to
0.8 of its schematic at which an extracted bare ring runs. We have not extracted it. Band 7
at V2 at ss, −40 °C, is the first figure to go, near 12.5 fF a node. Because each fF of extracted
load a node can come out of `Cla` and `Clb`, a layout can give the load back. This was not run.

<!-- generated by benches/wire_report.py from the runs' spec/values.csv: edit the script, not this part -->

wscale 1: the sign-off run (.ci/run in a fresh clone at commit 59544b8). wscale 2: the run named in each line.

| row | where | limit | unit | wscale 1 | wscale 2 | margin at 1 | margin at 2 | moved | wscale 2 run | from |
|---|---|---|---|---|---|---|---|---|---|---|
| range_low | tt | <= 3 | GHz | 1.9 | 1.9 | 1.1 | 1.1 | 0.00056 | vco-tt | schematic |
| range_low | ss | <= 3 | GHz | 1.45 | 1.45 | 1.55 | 1.55 | 0.00054 | vco-ss | schematic |
| range_low | ff | <= 3 | GHz | 2.82 | 2.819 | 0.18 | 0.1809 | 0.00088 | vco-ff | schematic |
| range_high | tt | >= 4.5 | GHz | 6.707 | 6.704 | 2.207 | 2.204 | -0.00302 | vco-tt | schematic |
| range_high | ss | >= 4.5 | GHz | 4.802 | 4.8 | 0.302 | 0.2998 | -0.00227 | vco-ss | schematic |
| range_high | ff | >= 4.5 | GHz | 9.81 | 9.806 | 5.31 | 5.306 | -0.00424 | vco-ff | schematic |
| band_overlap | tt | >= 5 | % | 8.59 | 8.588 | 3.59 | 3.588 | -0.00189 | vco-tt | schematic |
| band_overlap | ss | >= 5 | % | 5.971 | 5.969 | 0.9705 | 0.9693 | -0.0012 | vco-ss | schematic |
| band_overlap | ff | >= 5 | % | 9.486 | 9.484 | 4.486 | 4.484 | -0.00161 | vco-ff | schematic |
| bandwidth | tt | >= 7 and <= 13 | MHz | 9.369 | 9.363 | 2.369 | 2.363 | -0.00574 | model-tt | model |
| bandwidth | ss | >= 7 and <= 13 | MHz | 9.177 | 9.171 | 2.177 | 2.171 | -0.00679 | model-ss | model |
| bandwidth | ff | >= 7 and <= 13 | MHz | 10.86 | 10.85 | 2.143 | 2.149 | 0.0058 | model-ff | model |
| phase_margin | tt | >= 55 | deg | 57.97 | 57.97 | 2.972 | 2.975 | 0.0029 | model-tt | model |
| phase_margin | ss | >= 55 | deg | 57.58 | 57.59 | 2.581 | 2.588 | 0.0069 | model-ss | model |
| phase_margin | ff | >= 55 | deg | 57.29 | 57.29 | 2.287 | 2.286 | -0.0009 | model-ff | model |
| jitter | tt | <= 5 | ps | 2.461 | 2.461 | 2.539 | 2.539 | 0.00082 | model-tt | model |
| jitter | ss | <= 5 | ps | 1.898 | 1.897 | 3.102 | 3.103 | 0.00073 | model-ss | model |
| jitter | ff | <= 5 | ps | 3.047 | 3.047 | 1.953 | 1.953 | 0.00037 | model-ff | model |
| jitter_stretch (stretch) | tt | <= 3.5 | ps | 2.461 | 2.461 | 1.039 | 1.039 | 0.00082 | model-tt | model |
| jitter_stretch (stretch) | ss | <= 3.5 | ps | 1.898 | 1.897 | 1.602 | 1.603 | 0.00073 | model-ss | model |
| jitter_stretch (stretch) | ff | <= 3.5 | ps | 3.047 | 3.047 | 0.453 | 0.4534 | 0.00037 | model-ff | model |
| lock_time | tt | <= 3 | us | 1.024 | 1.024 | 1.976 | 1.976 | 0 | model-tt | model |
| lock_time | ss | <= 3 | us | 1.024 | 1.024 | 1.976 | 1.976 | 0 | model-ss | model |
| lock_time | ff | <= 3 | us | 1.024 | 1.024 | 1.976 | 1.976 | 0 | model-ff | model |
| ref_spur | tt | <= -35 | dBc | -49.84 | -49.85 | 14.84 | 14.85 | 0.0069 | pump-tt | schematic |
| ref_spur | ss | <= -35 | dBc | -55.48 | -55.49 | 20.48 | 20.49 | 0.0134 | pump-ss | schematic |
| ref_spur | ff | <= -35 | dBc | -47.52 | -47.53 | 12.52 | 12.53 | 0.0082 | pump-ff | schematic |
| duty_cycle | tt | >= 45 and <= 55 | % | 48.83 | 48.83 | 3.832 | 3.827 | -0.005 | buffer-tt | schematic |
| duty_cycle | ss | >= 45 and <= 55 | % | 48.66 | 48.66 | 3.663 | 3.663 | 0 | buffer-ss | schematic |
| duty_cycle | ff | >= 45 and <= 55 | % | 48.65 | 48.65 | 3.654 | 3.654 | 0 | buffer-ff | schematic |
| duty_samples | tt | >= 30 |  | 30 | 30 | 0 | 0 | 0 | buffer-tt | schematic |
| duty_samples | ss | >= 30 |  | 30 | 30 | 0 | 0 | 0 | buffer-ss | schematic |
| duty_samples | ff | >= 30 |  | 30 | 30 | 0 | 0 | 0 | buffer-ff | schematic |
| power | tt | <= 13 | mW | 5.14 | 5.142 | 7.86 | 7.858 | -0.00224 | power-tt | schematic |
| power_stretch (stretch) | tt | <= 9 | mW | 5.14 | 5.142 | 3.86 | 3.858 | -0.00224 | power-tt | schematic |
| lock_typical | tt | <= 10 | ps | 0.08934 | 1.219 | 9.911 | 8.781 | -1.13 | loop-tt | schematic |
| lock_corners | tt | <= 10 | ps | 0.08934 | 1.219 | 9.911 | 8.781 | -1.13 | loop-tt | schematic |
| lock_corners | ss | <= 10 | ps | 0.1209 | 0.529 | 9.879 | 9.471 | -0.4081 | loop-ss | schematic |
| lock_corners | ff | <= 10 | ps | 0.04349 | 0.6893 | 9.957 | 9.311 | -0.6458 | loop-ff | schematic |
| static_phase_error | tt | <= 100 | ps | 0.669 | 1.206 | 99.33 | 98.79 | -0.5374 | loop-tt | schematic |
| static_phase_error | ss | <= 100 | ps | 3.646 | 7.396 | 96.35 | 92.6 | -3.75 | loop-ss | schematic |
| static_phase_error | ff | <= 100 | ps | 0.3948 | 0.8296 | 99.61 | 99.17 | -0.4349 | loop-ff | schematic |
| model_agreement | tt | <= 20 | % | 2.704 | 5.652 | 17.3 | 14.35 | -2.948 | loop-tt | schematic |
| model_agreement | ss | <= 20 | % | 1.828 | 9.013 | 18.17 | 10.99 | -7.185 | loop-ss | schematic |
| model_agreement | ff | <= 20 | % | 1.88 | 1.329 | 18.12 | 18.67 | 0.5512 | loop-ff | schematic |
| logic_bench | tt | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| logic_out_of_band | tt | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| logic_cal_fail | tt | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| logic_reset | tt | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| logic_setup_slack | tt | >= 0 | ns | 0.3256 |  | 0.3256 |  |  | not run | schematic |
| logic_hold_slack | tt | >= 0 | ns | 0.0198 |  | 0.0198 |  |  | not run | schematic |
| logic_routed | tt | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| drift_supply | tt | >= 10 | mV | 57.73 |  | 47.73 |  |  | not run | schematic |
| drift_supply | ss | >= 10 | mV | 57.29 |  | 47.29 |  |  | not run | schematic |
| drift_supply | ff | >= 10 | mV | 57.6 |  | 47.6 |  |  | not run | schematic |
| drift_temperature | tt | >= 10 | mV | 61.41 |  | 51.41 |  |  | not run | schematic |
| drift_temperature | ss | >= 10 | mV | 57.29 |  | 47.29 |  |  | not run | schematic |
| drift_temperature | ff | >= 10 | mV | 63.57 |  | 53.57 |  |  | not run | schematic |
| range_high_ss_cold | ss temp=-40 | >= 4.5 | GHz | 4.747 | 4.745 | 0.2469 | 0.2449 | -0.002 | vco-ss-cold | schematic |
| range_low_ff_hot | ff temp=125 vdd=0.665 | <= 3 | GHz | 2.658 | 2.657 | 0.3423 | 0.3434 | 0.00116 | vco-ff-hot | schematic |
| band_overlap_ss_cold | ss temp=-40 | >= 5 | % | 9.524 | 9.521 | 4.524 | 4.521 | -0.00305 | vco-ss-cold | schematic |
| band_overlap_ff_hot | ff temp=125 vdd=0.665 | >= 5 | % | 5.883 | 5.882 | 0.8827 | 0.8824 | -0.00031 | vco-ff-hot | schematic |
| vco_span_overlap_ss_cold | ss temp=-40 | >= 1 | % | 4.699 | 4.697 | 3.699 | 3.697 | -0.00128 | vco-ss-cold | schematic |
| vco_span_overlap_ff_hot | ff temp=125 vdd=0.665 | >= 1 | % | 2.068 | 2.068 | 1.068 | 1.068 | -0.00032 | vco-ff-hot | schematic |
| vco_cm_start_ss_cold | ss temp=-40 | <= 0 |  | 0 | 0 | 0 | 0 | 0 | vco-ss-cold | schematic |
| vco_cm_start_ff_hot | ff temp=125 vdd=0.665 | <= 0 |  | 0 | 0 | 0 | 0 | 0 | vco-ff-hot | schematic |
| pump_window_mismatch | tt | <= 10 | % | 0.1672 | 0.1672 | 9.833 | 9.833 | 0 | pump-tt | schematic |
| pump_window_mismatch | ss | <= 10 | % | 0.9199 | 0.9199 | 9.08 | 9.08 | 0 | pump-ss | schematic |
| pump_window_mismatch | ff | <= 10 | % | 0.05214 | 0.05214 | 9.948 | 9.948 | 0 | pump-ff | schematic |
| pump_leakage | tt | <= 45 | ps | 0.02616 | 0.02616 | 44.97 | 44.97 | 0 | pump-tt | schematic |
| pump_leakage | ss | <= 45 | ps | 1.436 | 1.436 | 43.56 | 43.56 | 0 | pump-ss | schematic |
| pump_leakage | ff | <= 45 | ps | 0.02313 | 0.02313 | 44.98 | 44.98 | 0 | pump-ff | schematic |
| pump_dummy_node | tt | <= 25 | mV | 14.99 | 14.99 | 10.01 | 10.01 | 0 | pump-tt | schematic |
| pump_dummy_node | ss | <= 25 | mV | 11.67 | 11.67 | 13.33 | 13.33 | 0 | pump-ss | schematic |
| pump_dummy_node | ff | <= 25 | mV | 19.22 | 19.22 | 5.778 | 5.778 | 0 | pump-ff | schematic |
| pump_mismatch_samples | tt | >= 30 |  | 30 | 30 | 0 | 0 | 0 | pump-tt | schematic |
| pump_mismatch_samples | ss | >= 30 |  | 30 | 30 | 0 | 0 | 0 | pump-ss | schematic |
| pump_mismatch_samples | ff | >= 30 |  | 30 | 30 | 0 | 0 | 0 | pump-ff | schematic |
| pump_mismatch_worst | tt | <= 10 | % | 6.353 | 6.353 | 3.647 | 3.647 | 0 | pump-tt | schematic |
| pump_mismatch_worst | ss | <= 10 | % | 4.825 | 4.825 | 5.175 | 5.175 | 0 | pump-ss | schematic |
| pump_mismatch_worst | ff | <= 10 | % | 7.959 | 7.959 | 2.041 | 2.041 | 0 | pump-ff | schematic |
| pump_mismatch_spe | tt | <= 45 | ps | 3.588 | 3.588 | 41.41 | 41.41 | 1e-05 | pump-tt | schematic |
| pump_mismatch_spe | ss | <= 45 | ps | 5.143 | 5.143 | 39.86 | 39.86 | 0 | pump-ss | schematic |
| pump_mismatch_spe | ff | <= 45 | ps | 3.392 | 3.392 | 41.61 | 41.61 | 1e-05 | pump-ff | schematic |
| divider_ratios | tt | <= 0 |  | 0 | 0 | 0 | 0 | 0 | divider-tt | schematic |
| divider_ratios | ss | <= 0 |  | 0 | 0 | 0 | 0 | 0 | divider-ss | schematic |
| divider_ratios | ff | <= 0 |  | 0 | 0 | 0 | 0 | 0 | divider-ff | schematic |
| centre_upper_threshold | tt | >= -3 and <= 3 | mV | 0.234 |  | 2.766 |  |  | not run | schematic |
| centre_upper_threshold | ss | >= -3 and <= 3 | mV | 0.234 |  | 2.766 |  |  | not run | schematic |
| centre_upper_threshold | ff | >= -3 and <= 3 | mV | 0.078 |  | 2.922 |  |  | not run | schematic |
| centre_lower_threshold | tt | >= -3 and <= 3 | mV | 0.078 |  | 2.922 |  |  | not run | schematic |
| centre_lower_threshold | ss | >= -3 and <= 3 | mV | 0.078 |  | 2.922 |  |  | not run | schematic |
| centre_lower_threshold | ff | >= -3 and <= 3 | mV | 0.078 |  | 2.922 |  |  | not run | schematic |
| centre_threshold_supply_ends | tt | >= -3 and <= 3 | mV | 0.234 |  | 2.766 |  |  | not run | schematic |
| centre_threshold_supply_ends | ss | >= -3 and <= 3 | mV | 0.234 |  | 2.766 |  |  | not run | schematic |
| centre_threshold_supply_ends | ff | >= -3 and <= 3 | mV | 0.078 |  | 2.922 |  |  | not run | schematic |
| centre_polarity | tt | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| centre_polarity | ss | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| centre_polarity | ff | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| centre_offset | tt | <= 7 | mV | 4.03 |  | 2.97 |  |  | not run | schematic |
| centre_offset | ss | <= 7 | mV | 3.92 |  | 3.08 |  |  | not run | schematic |
| centre_offset | ff | <= 7 | mV | 4.073 |  | 2.927 |  |  | not run | schematic |
| centre_dead_band | tt | >= 2 |  | 3.886 |  | 1.886 |  |  | not run | schematic |
| centre_dead_band | ss | >= 2 |  | 3.481 |  | 1.481 |  |  | not run | schematic |
| centre_dead_band | ff | >= 2 |  | 4.337 |  | 2.337 |  |  | not run | schematic |
| trim_monotonic | tt | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| trim_monotonic | ss | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| trim_monotonic | ff | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| trim_step_low | tt | <= 3.5 | % | 1.591 |  | 1.909 |  |  | not run | schematic |
| trim_step_low | ss | <= 3.5 | % | 1.542 |  | 1.958 |  |  | not run | schematic |
| trim_step_low | ff | <= 3.5 | % | 1.552 |  | 1.948 |  |  | not run | schematic |
| trim_step_mid | tt | <= 3.5 | % | 1.134 |  | 2.366 |  |  | not run | schematic |
| trim_step_mid | ss | <= 3.5 | % | 1.025 |  | 2.475 |  |  | not run | schematic |
| trim_step_mid | ff | <= 3.5 | % | 1.175 |  | 2.325 |  |  | not run | schematic |
| trim_step_high | tt | <= 3.5 | % | 0.9281 |  | 2.572 |  |  | not run | schematic |
| trim_step_high | ss | <= 3.5 | % | 0.8035 |  | 2.697 |  |  | not run | schematic |
| trim_step_high | ff | <= 3.5 | % | 0.9951 |  | 2.505 |  |  | not run | schematic |
| trim_range_up | tt | >= 24.3 | % | 58.53 |  | 34.23 |  |  | not run | schematic |
| trim_range_up | ss | >= 24.3 | % | 56.89 |  | 32.59 |  |  | not run | schematic |
| trim_range_up | ff | >= 24.3 | % | 59.88 |  | 35.58 |  |  | not run | schematic |
| trim_range_down | tt | >= 24.3 | % | 78.69 |  | 54.39 |  |  | not run | schematic |
| trim_range_down | ss | >= 24.3 | % | 78.55 |  | 54.25 |  |  | not run | schematic |
| trim_range_down | ff | >= 24.3 | % | 78.84 |  | 54.54 |  |  | not run | schematic |
| trim_cover_up | tt | >= 1 |  | 1.972 |  | 0.9724 |  |  | not run | schematic |
| trim_cover_up | ss | >= 1 |  | 1.782 |  | 0.7817 |  |  | not run | schematic |
| trim_cover_up | ff | >= 1 |  | 2.028 |  | 1.028 |  |  | not run | schematic |
| trim_cover_down | tt | >= 1 |  | 2.61 |  | 1.61 |  |  | not run | schematic |
| trim_cover_down | ss | >= 1 |  | 2.502 |  | 1.502 |  |  | not run | schematic |
| trim_cover_down | ff | >= 1 |  | 2.554 |  | 1.554 |  |  | not run | schematic |
| vco_span_overlap | tt | >= 1 | % | 3.985 | 3.985 | 2.985 | 2.985 | -0.0004 | vco-tt | schematic |
| vco_span_overlap | ss | >= 1 | % | 2.024 | 2.024 | 1.024 | 1.024 | -0.00049 | vco-ss | schematic |
| vco_span_overlap | ff | >= 1 | % | 4.699 | 4.699 | 3.699 | 3.699 | -0.00052 | vco-ff | schematic |
| vco_kvco_linearity | tt | <= 6 | % | 14.52 | 14.5 (missed) | -8.517 | -8.499 | 0.0179 | vco-tt | schematic |
| vco_kvco_linearity | ss | <= 6 | % | 13.02 | 13.05 (missed) | -7.018 | -7.05 | -0.0321 | vco-ss | schematic |
| vco_kvco_linearity | ff | <= 6 | % | 15.36 | 15.35 (missed) | -9.357 | -9.351 | 0.0062 | vco-ff | schematic |
| vco_cm_start | tt | <= 0 |  | 0 | 0 | 0 | 0 | 0 | vco-tt | schematic |
| vco_cm_start | ss | <= 0 |  | 0 | 0 | 0 | 0 | 0 | vco-ss | schematic |
| vco_cm_start | ff | <= 0 |  | 0 | 0 | 0 | 0 | 0 | vco-ff | schematic |
| gain_bandwidth | tt | >= 7 and <= 13 | MHz | 9.369 |  | 2.369 |  |  | not run | model |
| gain_phase_margin | tt | >= 55 | deg | 57.97 |  | 2.972 |  |  | not run | model |
| bandwidth_window_low | tt | >= 7 and <= 13 | MHz | 11.16 | 11.16 | 1.837 | 1.843 | 0.0056 | model-tt | model |
| bandwidth_window_low | ss | >= 7 and <= 13 | MHz | 10.82 | 10.81 | 2.181 | 2.187 | 0.0061 | model-ss | model |
| bandwidth_window_low | ff | >= 7 and <= 13 | MHz | 11.89 | 11.89 | 1.107 | 1.111 | 0.0042 | model-ff | model |
| bandwidth_window_high | tt | >= 7 and <= 13 | MHz | 8.904 | 8.9 | 1.904 | 1.9 | -0.00406 | model-tt | model |
| bandwidth_window_high | ss | >= 7 and <= 13 | MHz | 8.404 | 8.399 | 1.404 | 1.399 | -0.00519 | model-ss | model |
| bandwidth_window_high | ff | >= 7 and <= 13 | MHz | 8.837 | 8.834 | 1.837 | 1.834 | -0.003 | model-ff | model |
| phase_margin_window_low | tt | >= 55 | deg | 57.63 | 57.63 | 2.629 | 2.632 | 0.0028 | model-tt | model |
| phase_margin_window_low | ss | >= 55 | deg | 57.01 | 57.02 | 2.011 | 2.016 | 0.0054 | model-ss | model |
| phase_margin_window_low | ff | >= 55 | deg | 57.22 | 57.22 | 2.219 | 2.22 | 0.0008 | model-ff | model |
| phase_margin_window_high | tt | >= 55 | deg | 58.27 | 58.27 | 3.273 | 3.274 | 0.0012 | model-tt | model |
| phase_margin_window_high | ss | >= 55 | deg | 58.05 | 58.05 | 3.045 | 3.049 | 0.004 | model-ss | model |
| phase_margin_window_high | ff | >= 55 | deg | 56.98 | 56.98 | 1.981 | 1.979 | -0.0013 | model-ff | model |
| ramp_lock_losses | tt | <= 0 |  | 0 | 0 | 0 | 0 | 0 | model-tt | model |
| ramp_lock_losses | ss | <= 0 |  | 0 | 0 | 0 | 0 | 0 | model-ss | model |
| ramp_lock_losses | ff | <= 0 |  | 0 | 0 | 0 | 0 | 0 | model-ff | model |
| ramp_window_distance | tt | >= 10 | mV | 75.98 | 75.98 | 65.98 | 65.98 | -0.0005 | model-tt | model |
| ramp_window_distance | ss | >= 10 | mV | 75.97 | 75.98 | 65.97 | 65.98 | 0.0096 | model-ss | model |
| ramp_window_distance | ff | >= 10 | mV | 75.98 | 75.98 | 65.98 | 65.98 | 0.0048 | model-ff | model |
| centring_rate | tt | >= 300 |  | 355.6 | 355.4 | 55.57 | 55.43 | -0.138 | model-tt | model |
| centring_rate | ss | >= 300 |  | 332.2 | 332 | 32.21 | 32.04 | -0.175 | model-ss | model |
| centring_rate | ff | >= 300 |  | 359.3 | 359.2 | 59.28 | 59.18 | -0.108 | model-ff | model |
| loop_start_error | tt | >= 0.5 | ns | 0.7046 |  | 0.2046 |  |  | not run | schematic |
| loop_start_error | ss | >= 0.5 | ns | 0.7044 |  | 0.2044 |  |  | not run | schematic |
| loop_start_error | ff | >= 0.5 | ns | 0.7049 |  | 0.2049 |  |  | not run | schematic |
| loop_no_slip | tt | <= 0 |  | 0 | 0 | 0 | 0 | 0 | loop-tt | schematic |
| loop_no_slip | ss | <= 0 |  | 0 | 0 | 0 | 0 | 0 | loop-ss | schematic |
| loop_no_slip | ff | <= 0 |  | 0 | 0 | 0 | 0 | 0 | loop-ff | schematic |
| loop_logic_lock | tt | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| loop_logic_lock | ss | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| loop_logic_lock | ff | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| loop_logic_lock_time | tt | <= 3 | us | 1.024 |  | 1.976 |  |  | not run | schematic |
| loop_logic_lock_time | ss | <= 3 | us | 1.024 |  | 1.976 |  |  | not run | schematic |
| loop_logic_lock_time | ff | <= 3 | us | 1.024 |  | 1.976 |  |  | not run | schematic |
| loop_ten_cycle_count | tt | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| loop_ten_cycle_count | ss | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| loop_ten_cycle_count | ff | <= 0 |  | 0 |  | 0 |  |  | not run | schematic |
| loop_ten_cycle_correction | tt | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| loop_ten_cycle_correction | ss | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |
| loop_ten_cycle_correction | ff | >= 1 |  | 1 |  | 0 |  |  | not run | schematic |

The loop runs (loop bench, N = 18, schematic):

| | tt, wscale 1, two-run form | tt, wscale 2, transistors | ss, wscale 1, two-run form | ss, wscale 2, transistors | ff, wscale 1, two-run form | ff, wscale 2, transistors |
|---|---|---|---|---|---|---|
| band | 5 | 5 | 7 | 7 | 2 | 2 |
| code | 3 | 3 | 6 | 6 | 2 | 2 |
| Kvco, GHz/V | 5.33 | 5.33 | 4.13 | 4.12 | 5.27 | 5.27 |
| Icp, uA | 38.5 | 38.5 | 39.6 | 39.6 | 44.2 | 44.2 |
| lock, V | 0.415 | 0.416 | 0.437 | 0.437 | 0.480 | 0.481 |
| tap, V | 0.44 | 0.44 | 0.42 | 0.42 | 0.46 | 0.46 |
| run after release, ns | 1064 | 492 | 1064 | 560 | 1064 | 268 |
| slow pole fitted, ns | 79.2 | 73.9 | 101 | 98.9 | 80.7 | 24.9 |
| slow pole, model, ns | 73.2 | 73.2 | 102 | 102 | 45.5 | 45.5 |
| tail, ps | 0.01 | 3.25 | 0.16 | 2.08 | 0.02 | 0.56 |
| wander, ps | 0.0893 | 1.22 | 0.121 | 0.529 | 0.0435 | 0.689 |
| static phase error, ps | 0.669 | 1.21 | 3.65 | 7.4 | 0.395 | 0.83 |
| model against the run, % | 2.7 | 5.65 | 1.83 | 9.01 | 1.88 | 1.33 |
| bench wall time, min | 9.6 | 69.5 | 9.2 | 73.7 | 11.6 | 59.5 |

The oscillator bench at larger wscale (schematic):

| where | wscale | extra a ring node, fF | extra in the ring, fF | fmax, GHz | band 7 at V2, GHz | worst band overlap, % | worst span overlap, % | run |
|---|---|---|---|---|---|---|---|---|
| ff | 1 | 0 | 0 | 9.81 | 9.651 | 9.486 | 4.699 | sign-off |
| ff | 2 | 0.15 | 2.4 | 9.806 | 9.647 | 9.484 | 4.699 | vco-ff |
| ff temp=125 vdd=0.665 | 1 | 0 | 0 | 8.249 | 8.139 | 5.883 | 2.068 | sign-off |
| ff temp=125 vdd=0.665 | 2 | 0.15 | 2.4 | 8.244 | 8.135 | 5.882 | 2.068 | vco-ff-hot |
| ss | 1 | 0 | 0 | 4.802 | 4.736 | 5.971 | 2.024 | sign-off |
| ss | 2 | 0.15 | 2.4 | 4.8 | 4.733 | 5.969 | 2.024 | vco-ss |
| ss | 121 | 18 | 288 | 4.546 | 4.485 | 5.861 | 2.007 | vco-ss-w121 |
| ss | 165 | 24.6 | 394 | 4.459 | 4.399 | 5.824 | 2.001 | vco-ss-w165 |
| ss temp=-40 | 1 | 0 | 0 | 4.747 | 4.658 | 9.524 | 4.699 | sign-off |
| ss temp=-40 | 2 | 0.15 | 2.4 | 4.745 | 4.656 | 9.521 | 4.697 | vco-ss-cold |
| ss temp=-40 | 111 | 16.5 | 264 | 4.534 | 4.451 | 9.247 | 4.565 | vco-ss-cold-w111 |
| ss temp=-40 | 151 | 22.5 | 360 | 4.461 | 4.38 | 9.157 | 4.52 | vco-ss-cold-w151 |
| tt | 1 | 0 | 0 | 6.707 | 6.6 | 8.59 | 3.985 | sign-off |
| tt | 2 | 0.15 | 2.4 | 6.704 | 6.597 | 8.588 | 3.985 | vco-tt |

<!-- end of the generated part -->
