# Crossings

The sign-off corners pair slow transistors with heat and fast transistors with cold. The
specification's ranges also allow the other pairings, so each block's shortest bench is run once,
outside CI, at five crossings: slow and cold (ss at -40 C), fast and hot at either supply (ff at
125 C with 0.665 V, where the pump's leakage row binds, and with 0.735 V, where band 0 runs
fastest), and the passives against the transistors (ss with the fast spread rscale 0.85, cscale
0.90; ff with the slow spread rscale 1.15, cscale 1.10). `make crossings` runs them. The
oscillator's three temperature crossings are also project rows of the configuration, judged in
every sign-off run.

## Results on the present design

Every figure is from the schematic, one `signoff sim signoff/klockring.toml BENCH` run each, on the
circuits of commit ab01162 (the V-to-I's reference with its two bleeds). The pump and buffer
figures are the worst of their 30 mismatch seeds where the row says so.

| Bench | Row | Limit | ss, -40 C | ff, 125 C, 0.665 V | ff, 125 C, 0.735 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|---|
| vco | range_low | at most 3 GHz | 1.248 | 2.606 | 2.856 | 2.066 | 1.741 |
| vco | range_high | at least 4.5 GHz | 4.756 | 8.161 | 9.096 | 6.098 | 6.969 |
| vco | band_overlap | at least 5 % | 9.41 | 6.42 | 7.92 | 3.25 | 14.54 |
| vco | vco_span_overlap | at least 1 % | 4.61 | 2.49 | 3.60 | 0.20 | 7.92 |
| vco | vco_plan_covered | 0 | 0 | 0 | 0 | 0 | 0 |
| vco | vco_kvco_linearity | at most 6 % | 7.48 | 14.32 | 15.55 | 14.33 | 13.17 |
| vco | vco_cm_start | 0 | 0 | 0 | 0 | 0 | 0 |
| pump | ref_spur | at most -35 dBc | -53.77 | -48.97 | -48.79 | -51.51 | -49.88 |
| pump | pump_window_mismatch | at most 10 % | 0.059 | 1.260 | 0.704 | 1.643 | 0.043 |
| pump | pump_leakage | at most 35.7 ps | 0.013 | 1.769 | 1.072 | 1.068 | 0.031 |
| pump | pump_dummy_node | at most 25 mV | 11.29 | 18.45 | 20.39 | 18.10 | 12.61 |
| pump | pump_mismatch_worst | at most 10 % | 7.59 | 5.89 | 5.04 | 8.53 | 8.72 |
| pump | pump_mismatch_spe | at most 45 ps | 5.01 | 4.97 | 3.56 | 7.62 | 3.72 |
| divider | divider_ratios | 0 | 0 | 0 | 0 | 0 | 0 |
| buffer | duty_cycle | 45 to 55 % | 48.12 to 51.10 | 48.33 to 51.35 | 48.51 to 51.23 | 48.00 to 51.12 | 48.80 to 50.98 |

Two figures miss, both at ss with the fast passives: the oscillator's worst band overlap is 3.25 %
against the locked row's 5 %, and its worst V1..V2 span overlap 0.20 % against the project row's
1 %, so a target in that gap would get `band_fail`. The gain linearity misses at every corner and
crossing, as it does at the sign-off corners. Both stand in the pending list.

Band 0's V1 frequency at ff, 0.735 V rises monotonically over the temperature range: 2.843,
2.869, 2.889, 2.904 and 2.931 GHz at -40, 25, 65, 95 and 125 C (vco bench, the same commit), so
the crossing at 125 C is the binding one and no temperature inside the range is worse. At ff,
125 C, 0.665 V the ring's start-up check in band 0 reads a smallest stage amplitude of 0.3017 V
against its 0.3 V (0.3032 V before the bleeds). With the slow passives at that same hot, low-supply
corner, a pairing of two crossings, band 0 fails the start-up check in 5 of 5 starts, with or
without the bleeds; it stands in the pending list.

The resistors cause most of the overlap miss at ss with the fast passives. These figures were
taken on the design before the bleeds (vco bench at ss, commit e4bc490), where the run gave 3.62 %
and 0.52 %: rscale 0.85 alone gave 3.84 % and 0.55 %, and cscale 0.90 alone 5.64 % and 1.96 %,
against 5.97 % and 2.02 % at ss. The band steps do not widen (band 6 to band 7 is 1.141 at ss and
1.120 with the fast passives), but every band tunes less. Band 6 tunes over 20.9 % of its lowest
frequency at ss and 16.1 % with the fast passives, and band 7 over 19.2 % and 14.3 %. The window
overlap of bands 6 and 7 is the worst one in every run, and so is the span overlap of bands 3 and 4.

| Band 6 at ss, commit e4bc490 | lowest | V1 | Vmid | V2 | highest (GHz) |
|---|---|---|---|---|---|
| sign-off corner | 3.531 | 3.605 | 3.912 | 4.203 | 4.269 |
| fast passives | 4.725 | 4.802 | 5.121 | 5.418 | 5.485 |
| rscale 0.85 alone | 4.060 | 4.130 | 4.421 | 4.693 | 4.754 |

Two effects take the tuning away when every resistor is 26 % lower than at ss. First, the V-to-I's
output tunes less. Its tuning legs are weakly degenerated (their slope is about a third of their
resistors' conductance), so their current swing over the window rises by only 13 % while the fixed
legs, which follow the reference resistor, rise by 25 %. Band 6's output current then spans 30.6 %
of its value at the window's bottom, against 34.1 % at ss (DC sweeps of the V-to-I alone, scratch
runs). Second, the ring takes a smaller part of the larger current at the top of the high bands,
because its heads lose drain voltage (0.134 V at the top of band 6 at ss, 0.115 V with rscale 0.85,
stage 0 in the vco bench's decks). With rscale 0.85 alone the first effect accounts for about 80 %
of band 6's lost tuning and the second for about 40 %, while the ring's frequency per unit current
gives back about 25 %. The lower delay capacitors add the small cscale part. At ff with the slow
passives the same mechanism runs the other way, which is why that crossing has the widest overlap.

The mend changes the V-to-I's tuning legs, so it waits for a review and is not built. Stronger
degeneration cannot make the tuning legs follow their resistors, since a leg's degeneration (gm times
its resistor, in weak inversion) is about the resistor's drop over n·kT/q, and that drop is only about 20 mV at the window's bottom (86 mV at
its top, band 7 at ss), bounded by the window and the tuning devices' 50 mV of overdrive there. The
smallest mend is a larger tuning share in every band: each tuning leg widened by about 12 % (fins
up and resistor down in proportion, so its overdrive stays). On the design before the bleeds,
scaling every band's tuning in log frequency by 1.10 gave an estimated 5.2 % band overlap and 2.0 %
span overlap at this crossing, and by 1.15 gave 6.0 % and 2.7 %. It raises Kvco/f by about as much
at every corner, so the loop's bandwidth rows and the gain linearity must be re-run with it.

The pump's stop at ss, -40 C was a convergence fault of its preset deck and is mended (see Runs
that stopped). With the fast resistors at -40 C, which `signoff sim` also runs for the oscillator's cold
rows, band 7 started into the common-mode oscillation from both 90-degree patterns (2 starts of 10,
in both the fast-passives run and the rscale-only run at commit e4bc490, none with cscale 0.90
alone, and again 2 of 10 on the present design). That pairing lies outside the five crossings
above and stands in the pending list.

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

On the present ring the pump bench stopped at ss, -40 C in its preset deck, where the filter's
preset steps through its taps with the pump off and the V-to-I as the load. Newton, dynamic and true
gmin stepping, source stepping and the transient operating point all failed with every node NaN,
under ngspice's default DC iteration limit of 100. The point exists. A power-up transient of the
same deck (supply and inputs ramped over 20 ns, 3 us in all) settles at vctrl 0.343622 V, with the
pump's nodes within 10 nV of the operating point found later. The stop sits on a knife edge of
convergence. The same deck converges at -39.5 C and -40.5 C and fails at -40.05 C and with cscale
1.09, and first guesses taken from the pump's and the filter's own operating points converged or
failed as the guess moved by 0.1 %. With a limit of 500 the deck converged at all nine points tried
around ss, -40 C, so the preset deck now sets `.option itl1=500` (commit f5d3821). With it the bench
gave every figure at tt, ss and ff as in the sign-off run of commit 59544b8, and the same preset
waveform file byte for byte. At ss, -40 C the preset settles at V1 0.3436 V, V2 0.4947 V and Vmid
0.4198 V, and the bench went through all 30 mismatch seeds (worst 7.59 % at seed 22).
