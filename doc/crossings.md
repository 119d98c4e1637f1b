# Crossings

The sign-off corners pair slow transistors with heat and fast transistors with cold. The
specification's ranges also allow the other pairings, so each block's shortest bench is run once,
outside CI, at four crossings: slow and cold (ss at -40 C), fast and hot at the low supply (ff at
125 C and 0.665 V, where the pump's leakage row binds), and the passives against the transistors
(ss with the fast spread rscale 0.85, cscale 0.90; ff with the slow spread rscale 1.15, cscale
1.10). `make crossings` runs them. The oscillator's two temperature crossings are also project rows
of the configuration, judged in every sign-off run.

## Results on the present ring

Every figure is from the schematic, one `signoff sim signoff/klockring.toml BENCH` run each, made
at commit 744ce5d (the cross-coupled pair at the clamp's size, 167 fF delay capacitors).

| Bench | Row | Limit | ss, -40 C | ff, 125 C, 0.665 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|
| vco | range_low | at most 3 GHz | 1.243 | 2.658 | 2.03 | 1.828 |
| vco | range_high | at least 4.5 GHz | 4.747 | 8.249 | 6.051 | 7.171 |
| vco | band_overlap | at least 5 % | 9.524 | 5.883 | 3.624 | 12.73 |
| vco | vco_span_overlap | at least 1 % | 4.699 | 2.068 | 0.523 | 6.579 |
| vco | vco_kvco_linearity | at most 6 % | 7.502 | 14.31 | 14.28 | 13.18 |
| vco | vco_cm_start | 0 | 0 | 0 | 0 | 0 |
| pump | ref_spur | at most -35 dBc | no figure | -48.96 | -51.42 | -49.69 |
| pump | pump_window_mismatch | at most 10 % | no figure | 1.26 | 1.643 | 0.04273 |
| pump | pump_leakage | at most 45 ps | no figure | 1.769 | 1.068 | 0.03107 |
| pump | pump_dummy_node | at most 25 mV | no figure | 18.45 | 18.1 | 12.61 |
| pump | pump_mismatch_worst | at most 10 % | no figure | 5.89 | 8.525 | 8.717 |
| pump | pump_mismatch_spe | at most 45 ps | no figure | 4.966 | 7.618 | 3.72 |
| divider | divider_ratios | 0 | 0 | 0 | 0 | 0 |
| buffer | duty_cycle | 45 to 55 % | 48.70 to 50.43 | 48.71 to 50.72 | 48.65 to 50.51 | 48.83 to 50.37 |

Two cases miss. At ss with the fast passives the oscillator's worst band overlap is 3.62 % against
the locked row's 5 %, and the worst V1..V2 span overlap 0.52 % against the project row's 1 %, so a
target in that gap would get `band_fail`. The overlap rows are met at every sign-off corner and at
the other three crossings. The ring of the earlier design (the 144-fin pair) was not run at this
crossing with junction areas, so it is not known whether the change of the pair caused the miss.
At ss, -40 C the pump bench stopped in its preset deck ("Transient op failed, timestep too small")
before any figure. Both stand in the pending list. The gain linearity misses at every corner and
crossing, as before.

## Results of commit 00df190 (an earlier design)

The table below is from the design before the junction areas and the six-fold ring, kept for
comparison. It was made at commit 00df190 (the resized pump) unless the table says otherwise; the
oscillator's two temperature crossings came from the sign-off run of commit 0ae5bc5.

| Bench | Row | Limit | ss, -40 C | ff, 125 C, 0.665 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|
| vco | range_low | at most 3 GHz | 1.158 (sign-off) | 2.468 (sign-off) | 1.778 | 1.833 |
| vco | range_high | at least 4.5 GHz | 4.653 (sign-off) | 8.038 (sign-off) | 6.224 | 6.686 |
| vco | band_overlap | at least 5 % | 7.42 (sign-off) | 5.68 (sign-off) | 6.11 | 7.02 |
| vco | vco_span_overlap | at least 1 % | 2.59 (sign-off) | 1.72 (sign-off) | 1.94 | 2.28 |
| vco | vco_kvco_linearity | at most 6 % | 11.64, missed (sign-off) | 6.36, missed (sign-off) | 11.02, missed | 9.78, missed |
| vco | vco_cm_start | 0 | 0 (sign-off) | 0 (sign-off) | 0 | 0 |
| pump | ref_spur | at most -35 dBc | -50.9 (44acaf1) | -48.3 | -47.9 | -52.2 |
| pump | pump_window_mismatch | at most 10 % | 0.06 (44acaf1) | 1.26 | 1.64 | 0.04 |
| pump | pump_leakage | at most 45 ps | 0.01 (44acaf1) | 1.77 | 1.07 | 0.03 |
| pump | pump_dummy_node | at most 25 mV | 11.3 (44acaf1) | 18.4 | 18.1 | 12.6 |
| pump | pump_mismatch_worst | at most 10 % | 7.59 (44acaf1) | 5.89 | 8.53 | 8.72 |
| pump | pump_mismatch_spe | at most 45 ps | 4.84 (44acaf1) | 5.20 | 7.73 | 3.78 |
| divider | divider_ratios | 0 | 0 | 0 | 0 | 0 |
| buffer | duty_cycle (30 seeds) | 45 to 55 % | 49.03 to 50.47 (the bench of commit 01537fd) | 49.16 to 50.79 | 49.08 to 50.58 | 49.11 to 50.51 |

The gain linearity of the oscillator misses its row at every corner and crossing; it stands in the
pending list with its attempts. No other block missed a row where its bench finished.

## Runs that stopped

At ss, -40 C the pump bench and the buffer bench first stopped before any figure, each on a Newton
failure in one mismatch seed's DC point, not on a circuit that failed to work; first guesses and
more DC iterations (commit cdea574 and after) moved the stops to other seeds.

The pump bench's mismatch sweeps met a singular matrix at seeds 2 and 30, then at seed 23 (at the
reference loop's Nm0 and x0). From the hand-set first guesses Newton failed at every seed, the
nominal pump too, and gmin stepping found each point; at a few seeds a Newton step first met the
singular matrix, which the bench refuses. Each seed's sweep now starts from the pump's own operating
point without offsets at that sweep's first point, one deck for the up sweep and one for the down
sweep, with gmin stepping from there (commit 44acaf1). The pump column above is from that commit's
run, which went through all 30 seeds (worst mismatch at seed 22); the run before it (commit 7def1db,
the same guess without gmin stepping) gave the same figures. Each seed's currents agree within 1 nA,
and its mismatch within 5e-6 percentage points, with those of plain gmin stepping (scratch runs). The
pump bench at tt gave the same figures as before the change (sign-off corner, commits 04dc023 and
44acaf1).

The buffer bench's lone V-to-I operating point (`vtoi_filter_op`, the filtered bias that each run
starts from) went to NaN at seed 28: dynamic and true gmin stepping, source stepping and the
transient operating point all failed. A power-up transient of the same V-to-I at seed 28 settles
(vr 0.4601 V), so the point exists. Started from the nominal V-to-I's nodes with gmin stepping from
there, seed 28 converged but seed 17, which the hand hints reach, stopped on "Transient op failed".
The bench now tries the hand hints first and, where they fail, the nominal V-to-I's nodes (its
inner nodes and `vbn`, `vbp`) with gmin stepping; at ss, -40 C seed 28 took the second start and
converged, and the run went through all 30 seeds (duty 49.03 to 50.47 %, nominal 49.69 %, 10.5
minutes, the bench of commit 01537fd, run before that commit was made). Where the hand hints
converge the operating point is found as before, so the sign-off corners' figures do not move.
