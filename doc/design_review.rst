Design review
=============

Every fault found in the reviews of the plan and of the first loop stands here with the case that
showed it, its severity, the fix (or the reason there is none) and the test or run that covers it.
The cases come from "Design review of the klockring plan" (R1 to R9), its second reading (S1 to S4),
the "Review of the first loop" (L1 to L5 and the smaller items), and the review of the changed
V-to-I and loop plan (V-rows). Severity is *binding* where a locked row of the specification fails,
*budget* where a budget of the plan fails with the row still met, and *minor* otherwise. A row
means a row of ``signoff/klockring.toml`` or of the locked limits, judged by ``signoff run`` at
every corner unless it says otherwise. States are those of the last whole sign-off run named in the
README; a figure from a one-off run names that run.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A loop sized for a 10 MHz crossover is 15.8 MHz wide at its closed-loop -3 dB point.
     - binding
     - Crossover 6.0 MHz, closed loop 10 MHz, C1/C2 = 16.
     - ``tests/test_loop.py::test_bandwidth_is_the_closed_loop_minus_3db_point_not_the_crossover``;
       row ``model.bw_mhz`` at every ratio 12 to 18.
   * - R2
     - The PFD's sampling lag takes a 59 degree margin to 52 degrees.
     - binding
     - The model carries exp(-s Tref/2); C1/C2 = 16 and a 6 MHz crossover give 58 degrees with it.
     - ``tests/test_loop.py::test_sampling_lag_costs_pi_fc_over_fref``; row ``model.pm_deg``.
   * - R3
     - Gain calibration that applies N twice makes the bandwidth 1.5 times apart from N = 12 to 18.
     - binding
     - code = round(K/dcount) - 8, with N only in the count.
     - Logic bench, every N 12 to 18 at each corner's curves (code within one step of the
       arithmetic); model rows at every ratio.
   * - R4
     - A saturated NMOS carrying the whole band current tunes over 100 % with a slope varying 7 times.
     - binding
     - Fixed leg plus a degenerated tuning leg, window set by measurement.
     - Row ``vco.kvco_linearity_pct`` <= 6 at the corner's own V1, Vmid and V2.
   * - R5
     - Additive band steps leave a gap between bands 0 and 1 and ``band_fail`` for an in-range target.
     - binding
     - Thermometer-decoded geometric legs, about 25 % tuning a band.
     - Row ``vco.span_overlap_pct`` >= 1; locked row ``band_overlap``.
   * - R6
     - The fourth divider cell holds a phase 4.2 ns at the slowest ring; the top band at ff is above
       the first cell's toggle budget.
     - binding
     - Cells 3 and 4 and the extension hold state statically; the first cell toggles at the clamped
       maximum at ff plus 10 %.
     - Row ``divider.wrong_ratios`` = 0 at the ring's lowest and highest frequency.
   * - R7
     - At ff in band 7 the pump carries ``vctrl`` to vdd, the divider drops edges and the state holds.
     - binding
     - Tuning leg clamped; divider toggles at the clamped maximum; loss of lock restarts from the
       preset with a sticky ``lol``.
     - Model case started with ``vctrl`` at vdd; the transistor case is later work.
   * - R8
     - Off-state leakage at ff, 125 C, 0.665 V costs 100 ps of static phase error at code 0.
     - binding
     - Leakage budget 0.25 uA at that crossing; stacked or long switches.
     - Row ``pump.leak_spe_ps``; the divider row at that crossing (one-off run).
   * - R9
     - A 4-fin D2S pair alone gives 7.4 % duty error at 3 sigma.
     - binding
     - Offset-free AC-coupled self-biased D2S; 1 % systematic plus 3 % mismatch at 3 sigma.
     - Locked row ``duty_cycle`` over 30 fixed seeds.
   * - S1
     - The ring starts in a 90-degree common-mode mode and gives no clock.
     - binding
     - Cross-coupled NMOS pair to vss in each stage.
     - Row ``vco.cm_start_failures`` = 0.
   * - S2
     - A lock detector judging each window alone calls a loop slipping 1 to 3 % off frequency locked.
     - binding
     - A running difference of fb and reference edges, never cleared while the pump runs.
     - Logic bench: the slipping case; the logic fault.
   * - S3
     - Loss of lock restarting in the old band loops for ever once the band no longer holds the target.
     - binding
     - Loss of lock restarts at band search, then calibration.
     - Logic bench: the drift case that relocks in another band.
   * - S4
     - An fb counter timed at 250 MHz miscounts at 690 MHz during band search.
     - binding
     - fb counted in its own domain and passed by Gray code; constrained at the ring's clamped
       maximum over the smallest N.
     - Logic in its own domain now; the flow's timing constraint is later work.
