# Review table

Each fault found in the plan's design review (findings R1 to R9 of "Design review of the klockring
plan") and each case of the second review of the plan (S1 to S4) has a test or a run here that
would show it, or names the part that will bring it; a part not built yet stands in
`signoff/pending`. "Row" means a row of `signoff/klockring.toml` or of the locked limits, judged by
`signoff run` at every corner unless it says otherwise. Figures are from the schematic, from the
last whole sign-off run (`signoff run signoff/klockring.toml`, by `.ci/run` in a fresh clone) unless
a cell names a one-off run.

| finding | what it guards | test or run now | state |
|---|---|---|---|
| R1 bandwidth judged at the closed loop's -3 dB point | a loop sized for a 10 MHz crossover that is really 15.8 MHz wide | `tests/test_loop.py::test_bandwidth_is_the_closed_loop_minus_3db_point_not_the_crossover` (the review's failing case gives 15.9 MHz); the model bench's `model.bw_mhz` row | unit test in place; the model bench is pending |
| R2 PFD sampling lag in the phase margin | a 59 degree margin that is 52 with the lag | `tests/test_loop.py::test_sampling_lag_costs_pi_fc_over_fref` (lag = pi*fc/fref within 5 %) | unit test in place; the model bench's `model.pm_deg` row is pending |
| R3 gain calibration applies N once | bandwidth 1.5 times apart from N = 12 to 18 | the logic bench, closed around the model at N = 12 and 18 and both ends of the code range | pending: logic and model not built |
| R4 fixed leg plus degenerated tuning leg | Kvco/f over 3 per volt, slope varying 7 times over the window | row `vco.kvco_linearity_pct` <= 6 (local Kvco at V1, Vmid, V2 against the V1..V2 secant), every corner | met at tt and ff (5.85 %, 4.03 %), missed at ss (6.13 %, band 7): pending |
| R5 geometric bands, overlapping V1..V2 spans | a gap between bands 0 and 1; `band_fail` for an in-range target | row `vco.span_overlap_pct` >= 1, every corner; locked row `band_overlap` | met: spans overlap 4.97 % at worst (ss), windows 9.49 % (ss) |
| R6 divider holds state statically, first cell fast enough | wrong ratios at 31 at the slowest ring frequency, or at the top band at ff | row `divider.wrong_ratios` = 0 for every ratio 8 to 31 at the lowest and highest frequency, every corner; one-off run at ff, 125 C, 0.665 V | met: 0 wrong ratios at tt, ss, ff (all 24 ratios at 9 GHz, ratios 8, 9, 15, 17, 31 at 1.5 GHz; every ratio at 1.5 GHz runs with the bench's `DIVIDER_LOW_RATIOS=all`, about 20 minutes a corner, not run in CI or here); 0 at ff, 125 C, 0.665 V (one-off run) |
| R7 no latch with `vctrl` at a rail | a loop that holds itself at vdd with the divider dropping edges | a loop-bench case and a model case that start with `vctrl` at vdd and must lock | pending: not built yet |
| R8 leakage and TSPC hold at fast, hot, low supply | 100 ps of static phase error from 0.7 uA of leakage | row `pump.leak_spe_ps`, also run at ff, 125 C, 0.665 V; the divider row at that crossing | met: 4.10 ps at ss, 0.03 ps at tt; 5.1 ps at ff, 125 C, 0.665 V (one-off run); divider 0 wrong ratios at that crossing |
| R9 duty budget with the D2S offset | a 4-fin D2S pair alone giving 7.4 % duty error at 3 sigma | locked row `duty_cycle` over 30 fixed seeds (`duty_samples`), every corner | met: 30 samples a corner, duty 48.75 to 51.14 % over all three corners (sigma 0.54 to 0.63 %) |
| S1 common-mode start-up of the ring | a ring that starts in a 90-degree common-mode mode and gives no clock | row `vco.cm_start_failures` = 0: lowest and highest band, started from equal outputs, alternating equal levels and the common-mode pattern, every corner | met: 0 failures at tt, ss and ff. The first cut did start in the common mode (clamp across the pair alone); the cross-coupled NMOS pair fixed it |
| S2 lock detector judges a running difference | lock reported while the loop slips cycles 1 to 3 % off frequency | logic rule: a running difference of fb and reference edges across windows, never cleared; lock while it stays within +-1, loss of lock when it moves by more than 2; a logic-bench case with a slipping loop | pending: logic not built |
| S3 loss of lock restarts at band search | endless restarts in a band that no longer holds the target | logic rule: loss of lock restarts at band search, then gain calibration; a logic-bench case whose model ring drifts until another band holds the target | pending: logic not built |
| S4 the fb counter timed at its fastest | a counter with slack at 4 ns that miscounts at 690 MHz in band search | flow rule: constrain `fb_clk` to the ring's clamped maximum over the smallest N, with the divider's real pulse width; bound the Gray-code skew under one such period | pending: flow not built |
