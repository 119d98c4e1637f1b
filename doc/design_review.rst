Design review
=============

Every fault found in the reviews of the plan and of the first loop stands here with the case that
showed it, its severity, the fix (or the reason there is none) and the test or run that covers it.
The cases come from "Design review of the klockring plan" (R1 to R9), its second reading (S1 to S4),
the "Review of the first loop" (L1 to L5 and the smaller items), the review of the changed
V-to-I and loop plan (V-rows), the "Review of the built specification" (D-rows) and the "Review of
the modes plan" (F-rows) where this design answers them, and the two readings of the centring
path's plan before it was built (C1 to C6 on its first, analog form, which was dropped; C7 to C13
on the digital form that was built), the reading of the oscillator's change for junction
areas before it was built (J1 to J8), the "Review of the drift hold and the junction areas"
(G-rows) where this design answers them, and the three readings of the V-to-I's reference bleeds
before they were built (H2 to H5; H1 is the fault that they answer). Severity is *binding* where a locked row of the specification fails,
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
     - Row ``divider.wrong_ratios`` = 0: every ratio 8 to 31 at 1.1 times the ring's clamped
       maximum, which the bench measures at the corner (band 7, ``vctrl`` at the supply), never
       under 9.5 GHz, and five ratios at 1.5 GHz. One-off divider bench runs of commit a46ff6b
       (schematic): clamped maximum 7.23, 5.65 and 9.53 GHz at tt, ss and ff, so the top frequency
       was 9.5, 9.5 and 10.48 GHz, with no wrong ratio.
   * - R7
     - At ff in band 7 the pump carries ``vctrl`` to vdd, the divider drops edges and the state holds.
     - binding
     - Tuning leg clamped; divider toggles at the clamped maximum; loss of lock restarts from the
       preset with a sticky ``lol``.
     - Model case started with ``vctrl`` at vdd (``tests/test_pll.py::test_start_at_vdd_pulls_in``);
       logic bench's rail recovery case; the whole transistor loop started with the filter at vdd
       and no preset, a recorded run at tt (``make loop-rail``, figures in the README).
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
     - ``tests/test_logic_units.py`` (every edge of a 1.1 GHz fb counted through the crossing); the
       flow's constraints (fb_clk at 839 ps with its 210 ps high time, the Gray crossing bounded by
       ``set_max_delay`` of one fb period), judged by the ``flow`` bench's rows
       ``flow.setup_slack_ns`` and ``flow.hold_slack_ns`` and its planted fault.
   * - L1
     - The V-to-I's bias chain gives 143 nV/rtHz at ``vctrl`` and about 19 ps of jitter (tt, band 6).
     - binding
     - V-to-I redesigned: the band DAC on the NMOS side feeding a vbp diode at the ring's current,
       the fixed legs' gate filtered at 8 kHz from a zero-TC reference, long-L mirrors. 13 to
       17 nV/rtHz remain (the vbp diode alone about 11), about 2 ps, against the plan's 1 ps, which
       would need the diode at twice the ring's current.
     - Row ``model.jitter_ps`` with the V-to-I as its own source (``jitter_vtoi_ps``);
       ``benches/vtoi_noise.py`` (one-off runs at tt, ss, ff: 14.7, 17.0, 13.0 nV/rtHz white).
   * - L2
     - The pump's matched pair sized without regard to mismatch: 37 to 70 ps of static error at 3 sigma.
     - binding
     - Pump sized for matching: the sources at 8·L (up, 32 fins a unit) and 16·L (down, 8 fins a
       unit), a replica of both full arrays carrying Icp itself, a larger replica amplifier at 2·L.
     - Rows ``pump_mismatch_samples``, ``pump_mismatch_worst`` and ``pump_mismatch_spe`` (pump bench,
       30 fixed seeds a corner, the plan's 45 ps); the whole transistor loop at ss on the worst seed,
       a recorded run (``make loop-pump-seed``, figures in the README).
   * - L3
     - The static phase error read from a loop still settling (ss: 10 ps over the last ten cycles).
     - binding
     - PFD held in reset while ``cp_en`` is low; release from the tap nearest the interpolated lock
       voltage; run length from the model; hold and static error printed only when a one-pole fit
       of the record's end leaves under 5 ps to move. The whole transistor loop took 33 to 44
       minutes a corner, so the loop bench takes the specification's two-run form at every corner:
       the settling run with the oscillator and divider as stand-ins fitted to calibration and
       klockring_ctrl in Icarus releasing the loop, and ten reference cycles on transistors alone.
     - Rows ``lock_typical``, ``lock_corners``, ``static_phase_error``, ``loop_start_error``,
       ``loop_no_slip``, ``loop_logic_lock``, ``loop_logic_lock_time``, ``loop_ten_cycle_count``,
       ``loop_ten_cycle_correction``; ``tests/test_loop_bench.py``; the whole transistor loop in
       recorded runs (``make loop-n12``, ``make loop-rail``, ``make loop-pump-seed``).
   * - L4
     - The benches apply the 0.70 V presets at every corner.
     - binding
     - Window and ladder as fractions of vdd in the design constants, applied at the corner's
       supply in the oscillator, pump and loop benches, calibration, the model and the logic bench.
     - ``tests/test_design.py``; the oscillator rows at each corner's own V1 and V2.
   * - L5
     - Band 7 tops out at 4.45 GHz at ss, -40 C; band 0 starts at 3.07 GHz at ff, 125 C, 0.665 V.
     - binding
     - Fixed legs from a reference at its zero-TC density; upper band legs widened; the oscillator
       bench runs seven cycles of the ring's own frequency.
     - Project rows ``range_high_ss_cold``, ``range_low_ff_hot``, ``band_overlap_*`` and
       ``vco_span_overlap_*`` at both crossings.
   * - L-minor
     - Comments that contradict their devices; the pump's dummy node falling 0.18 V in a long pulse;
       bench loads lighter than the next stage; the spur from in-phase inputs only; the divider
       proven at 9.0 GHz against 9.5 GHz needed; the leakage row's binding case run once outside
       CI; the transistor loop run at N = 18 only.
     - minor
     - Comments corrected (the cross-coupled pair can latch a lone stage; the head's Vsd); the dummy
       node held by 10 pF and a 64 uA follower; the D2S into its real loads, the divider bench's
       clock from D2S-sized stages with the output buffer on it, the V-to-I on ``vctrl`` in the
       preset deck; the spur with fb 45 ps late; the divider at 1.1 times the ring's clamped maximum
       at its corner, never under 9.5 GHz (R6). The leakage crossing
       is recorded with the other crossings (``make crossings``, outside CI); the transistor loop
       at N = 12 is a recorded run (``make loop-n12``). Supply pushing (``make pushing``) and the
       dual-delay comparison (``make dual-delay``) are recorded runs, in the documents "Supply
       pushing of the ring" and "What the dual-delay ring buys".
     - Pump-bench figure ``pump.dummy_step_mv`` (one-off runs: 15.2, 11.9, 19.4 mV at tt, ss, ff);
       rows ``ref_spur`` and ``divider_ratios``.
   * - V1
     - The planned precharge of the V-to-I's filtered bias leaves it high by its switch's drop
       (12 to 17 % of band current with a 256-fin switch) for the 20 us the filter holds it.
     - budget
     - Precharge removed (its off-state leakage at 125 C also pulled the node 0.15 V high); every
       bench that starts with ``uic`` sets the node from the V-to-I's operating point.
     - ``benches/vtoi_start.py``, used by the oscillator, buffer, pump, loop, power and model benches.
   * - V2
     - The tuning device's 50 mV overdrive at the window bottom is checked at ff, -40 C, where it is
       easiest; at ss, -40 C, 0.665 V it falls to 18 to 25 mV.
     - budget
     - Checked at ss, -40 C: 64 mV with the first degeneration, about 10 mV less with the final one
       (not measured again). The window was not moved.
     - Row ``vco_kvco_linearity`` at the slow-and-cold crossing (one-off run: 11.65 %, missed).
   * - V3
     - The band-6 degeneration drops 97 to 115 mV at the window top, not the planned 70 mV.
     - budget
     - Accepted: 95 to 150 mV with the final degeneration, chosen for Kvco linearity and Kvco/f; the
       tuning device compresses at V2 in band 7.
     - Row ``vco_kvco_linearity``.
   * - V4
     - A 100 us reset is 3.75 time constants of the bias filter at the slow passive corner.
     - budget
     - First form: the reset after power-up must last at least 160 us, a requirement on the system.
       Now the sequencer waits 40960 reference cycles (164 us) after every reset (G3).
     - Logic bench cases ``reset_power_up`` and ``reset_trim_moved``.
   * - P1
     - A 64 uA dummy follower cannot hold the dummy node within 20 mV through a 3.3 ns pulse.
     - budget
     - 10 pF on the dummy node beside the 64 uA follower.
     - Figure ``pump.dummy_step_mv``.
   * - P2
     - A tail fit with the model's time constant fixed passes a run 8 ps from settled when the real
       constant is 20 % longer.
     - budget
     - The time constant is fitted, bounded to 0.5 to 2 times the model's, and the tail counts what
       the record moved over its last time constant.
     - ``tests/test_loop_bench.py`` (the settling tail's tests).
   * - D1
     - After calibration the lock voltage drifts to the window's edge: 15.9 mV of slow supply fall at
       tt, N = 13, or about 50 K of temperature (a band's frequency at fixed ``vctrl`` falls 7.5 to
       19.4 % from 125 to -40 C at ss); a loss of lock restarts band search.
     - binding
     - A slow centring path: the window comparator ``centre`` on ``vctrl`` (42/70 and 46/70 of vdd),
       the 7-bit trim DAC ``trim`` beside the V-to-I's reference resistor, stepped once every 16384
       reference cycles in lock by ``logic/centring.sv``; held at its preset through band search and
       calibration, back to it on a loss of lock, its range end a loss of lock.
     - Locked rows ``drift_supply`` and ``drift_temperature`` (drift bench, every corner); the centre
       bench's rows; logic bench cases ``centring_follows_drift``, ``centring_restart_waits``,
       ``centring_range_end``; model rows ``ramp_lock_losses``, ``ramp_window_distance``,
       ``centring_rate``.
   * - D2
     - No device carried junction areas, so every bench ran without junction capacitance.
     - binding
     - ``asej``, ``adej``, ``psej`` and ``pdej`` from ``nfin`` in both symbols (7 nm by 34 nm of
       diffusion a fin and its 82 nm perimeter, the kit's design rule manual, sections 3.3 and 3.4),
       on the divider's hand-written devices and on every device a bench writes. The ring ran faster,
       not slower: the capacitance at the head's drain reaches the rising output through the skewed
       load, and the ring's temperature coefficient turned negative, so ``range_high`` at ss and
       ``range_low`` at ff missed. Fix: skewed loads at half the scaled ring's ratio (384 fins), and a
       band current that rises with temperature (the reference diode at 6 fins, under the density
       where its Vgs holds with temperature, the fixed legs' fins to match); the PFD's reset delay
       shortened to stay within 40 to 80 ps; fb_clk's constraint at the faster clamped maximum
       (design failures, "Junction areas").
     - ``tests/test_netlists.py`` (every netlisted and bench-written device carries the four
       parameters); range, overlap and crossing rows (vco bench, every corner); every bench re-run
       in the sign-off run named in the README.
   * - D3
     - ``model_agreement`` compared the model with the settling run, whose oscillator is the model's
       own parabola, so only the PFD and pump switching were compared (1.8 to 2.7 %, sign-off run of
       commit 59544b8); against the ten cycles with every block in transistors the model differs by
       4.7 to 8.4 %.
     - binding
     - ``step_error_pct`` comes from the ten cycles with every block in transistors, against the model
       started as that run was (``vctrl`` and the first comparison at the release, its PFD released
       as long before the reference edge, the calibration's three measured frequencies, the divider's
       start corrected until the first comparison matches). The settling run's agreement is printed as
       ``settling_step_error_pct``, and the whole-transistor form (``--form transistors``, the recorded
       runs) prints its own over the whole run. The recorded runs were not re-run.
     - Row ``model_agreement`` (loop bench, every corner): 12.0, 4.9 and 11.6 % at tt, ss and ff
       (loop bench at commit 7bdec27, schematic); ``tests/test_loop_bench.py`` (the model's own
       response gives 0 %, a known difference in both orders, a start the release cannot give and a
       garbled record fail).
   * - D4
     - Lock time printed the lock detector's floor counted from the release: 1.024 us at every
       corner and ratio, even with the pump at a tenth of its current, without the sequencer's
       33-cycle preset wait after calibration.
     - binding
     - The model counts lock time from the end of calibration (the edge that sets the pump code
       and the tap), the wait included, so 1.156 us is the floor, and prints the settling time (phase
       error within 10 ps) beside it: 0.63 to 0.92 us over the corners. The model's wait is a design
       constant checked against the sequencer in Icarus.
     - Locked row ``lock_time`` (model, every corner); ``tests/test_pll.py`` (the floor's known
       answer, a tenth of the pump locks later and settles over three times later),
       ``tests/test_logic_units.py`` (33 cycles from PRESET to the release in the RTL),
       ``tests/test_logic.py``; model bench runs at commit ff04303.
   * - D5
     - The settling run always started with fb 0.7 ns ahead, though the logic's release can give a
       lead of nearly a period; the bench refused 2.5 ns (the model's PFD released half a period in),
       and pairing each reference edge with the nearest fb edge would have read a lead past half a
       period as a lag and its pull-in as a slip.
     - binding
     - The settling run starts from the largest lead that the release can give, a reference period
       less the release's lag after its edge (50 to 95 ps, measured in the pre-run) and less 100 ps
       for the PFD, which took fb cleanly 60 ps after its ``en`` alone; the run fails if fb's first
       edge comes under 60 ps after ``cp_en``. Records and the model's response are paired as the
       three-state PFD pairs them, slips counted as edges that it loses, and the model is released as
       the logic releases. The lock detector gets its four windows after the model's settling, since
       the pull-in can restart them (ff). The model runs 64 first comparisons evenly over all that the
       release can give, at every ratio and corner, and ``lock_time`` takes the slowest; no start drops
       an edge.
     - Rows ``loop_start_error`` (now the lead, at least 3.75 ns; it was 0.70 ns at least 0.5),
       ``loop_no_slip``, ``lock_typical`` and ``lock_corners`` from that start: leads of 3.835, 3.808
       and 3.853 ns, no slip, hold 0.059, 0.103 and 0.088 ps at tt, ss and ff (loop bench at commit
       7bdec27, schematic); ``tests/test_measure.py`` (the PFD's pairing from either side, a slip
       either way, a stopped input), ``tests/test_pll.py`` and ``tests/test_loop_bench.py`` (starts
       of both signs, the hardest start, what the release cannot give); project row ``start_slips``
       (model, every corner), locked row ``lock_time``.
   * - D6
     - The ring's noise is about 14 dB from the ring-oscillator bound; the stretch jitter (3.5 ps) is
       missed at tt and ff (3.82 ps at tt).
     - budget
     - The ring at six times its first size (every stage device and the delay capacitors; each head
       mirrors the V-to-I's diode at 3:1), sized with the junction areas in place, for about 5.3 mW
       of ring and V-to-I at 4.5 GHz. The model bench prints the ring's figure of merit beside the
       ring-oscillator bound.
     - Row ``jitter_stretch`` (model, every corner); model bench figures ``ring_fom_dbc_hz`` and
       ``ring_fom_bound_dbc_hz``; ``tests/test_model_bench.py`` (the figure of merit's known answer
       and garbled inputs).
   * - D7
     - After a write of N, ``lock`` stayed high two cycles (STATUS read at once showed lock with the
       new N); a write two cycles before a window's end put that window's count into band 0's.
     - minor
     - A write of N restarts the sequencer on its own edge, where ``lock`` falls; every restart clears
       the edge window; the bench's PFD leaves reset just after the edge that raised ``cp_en``.
     - Logic bench cases ``status_after_n_write``, the six ``n_write_`` cases, ``reset_during_calibration``,
       ``dead_band``, ``release_after_edge``; ``tests/test_logic_units.py`` (the window's clear).
   * - D8
     - Stale device notes (``vtoi.sch``, ``Nca``, ``Np3a``, the port record's 1.02 mW); the D2S's two
       ring outputs without their 4x wire load; the gain-linearity miss costs bandwidth and margin at
       the window's ends, which no row showed.
     - minor
     - Notes in ``vtoi.sch``, ``ring_stage.sch`` and ``Np3a`` brought up to date with the runs of the
       junction-area design; the port record's results table from the vco bench on it (ring and
       V-to-I 5.26 mW at tt); ``o3p`` and ``o3n`` carry 4 ``cwire`` each as nets between blocks.
       Bandwidth and margin with the lock at V1 and at V2 are project rows of the model bench.
     - Model rows ``bandwidth_window_low``, ``bandwidth_window_high``, ``phase_margin_window_low``,
       ``phase_margin_window_high``; the vco and buffer benches on ``analog/ring.spice``.
   * - D8, vdd
     - The model's start with ``vctrl`` at vdd (design review R7) printed NaN where it did not lock,
       and no row read it; its tuning stopped at V2, so the ring at vdd ran at its V2 frequency.
     - minor
     - The model bench measures each calibrated band at vdd (14 to 18 % above V2) and carries the
       tuning on to it; the start from vdd, no preset, runs over the same 64 first comparisons and
       fails the bench where it does not lock or settle. It must lock within 3 us of the end of
       calibration, the one time-out a user puts on the lock flag, and drop no more edges than the
       whole-transistor run from vdd slipped (15). At ff, N = 12 it drops 19 (band 0 at vdd runs
       43 % above 3.0 GHz); that row is open.
     - Project rows ``vdd_start_lock_time`` (1.47 us at worst) and ``vdd_start_slips`` (model, every
       corner); ``tests/test_model_bench.py`` (the tuning at vdd, the worst start in either order, a
       run that never locks or settles fails the bench).
   * - D8 (loop)
     - ``settle_time`` and ``settle_ns`` reported the record's end for a loop that had not settled; the
       pre-run and the run wrote the same ``loop.dat``, which was not deleted first.
     - minor
     - The run's length comes only from a model that has settled within the first half of its 700
       cycles, else the bench fails; ``settle_ns`` is printed, with hold and static error, only from a
       settled record (``settled`` = 1). Each run deletes its waveform file before it starts, so one
       that writes none fails.
     - ``tests/test_loop_bench.py`` (the settling cycles' known answer and a model still moving, a
       settling time only from a settled record, a run that writes no waveform file).
   * - F1
     - A replica-referenced bias has a stable zero-current state and needs 0.8 to 0.95 V.
     - binding
     - No replica reference is used: the centring path trims the existing (vdd - Vgs)/R reference,
       which has no zero-current state.
     - None needed; the V-to-I start-up stays covered by ``vco_cm_start`` and ``benches/vtoi_start.py``.
   * - F2
     - At ss the tuning NMOS's threshold moves the 3.0 GHz lock voltage 68 mV from 125 to -40 C, 33 mV
       past the window's top; a reference on the fixed legs alone cannot follow it.
     - binding
     - The centring path trims the fixed legs until ``vctrl`` is back inside the comparator's window,
       whatever moved it; its range is sized for the whole drift plus 25 %.
     - Locked row ``drift_temperature`` at every corner.
   * - C1
     - Centring plan, first form (an analog integrator of vctrl - Vmid trimming the fixed legs through a
       transconductor): at 0.665 V there is no headroom for the trim pair and the integrator around
       vdd/2.
     - binding
     - First form dropped; the second form is digital: a window comparator, the logic's counter and a
       resistor DAC, which need no linear headroom.
     - Row ``centre_threshold_supply_ends`` (comparator at 0.665 and 0.735 V); row ``centre_polarity``.
   * - C2
     - First form: the trim's range is about half of what the drift needs, since its current splits
       between the reference resistor and the diode (57 %).
     - binding
     - Second form: the DAC beside the reference resistor moves the reference itself; range sized on
       measured current with a 25 % margin over the worst band's drift.
     - Rows ``trim_range_up``, ``trim_range_down``, ``trim_cover_up``, ``trim_cover_down``.
   * - C3
     - First form: a restart begins band search before the reference filter (20 us) has settled from
       the trim's last value.
     - binding
     - The sequencer waits ``TRIM_SETTLE_CYCLES`` (40960 reference cycles) after a restart that finds
       the trim moved, before band search.
     - Logic bench case ``centring_restart_waits``.
   * - C4
     - First form: the path's polarity was never specified nor checked; a wrong sign is positive
       feedback.
     - binding
     - Up on ``hi`` (vctrl above the window) raises the reference current and the frequency at a fixed
       vctrl, so the loop answers with a lower vctrl.
     - Rows ``centre_polarity`` and ``trim_monotonic``; logic bench case ``centring_follows_drift``;
       ``tests/test_centring_model.py::test_a_wrong_sign_loses_lock``.
   * - C5
     - First form: a drift bench that starts with ``uic`` or ``.ic`` at the held point cannot see the
       settled state.
     - binding
     - The drift bench settles the code by the logic's rule on operating points and the ring's
       measured tuning at each moved condition.
     - Locked rows ``drift_supply`` and ``drift_temperature``.
   * - C6
     - First form: no flag when the trim reaches a range end.
     - minor
     - A step past code 0 or 127 is a loss of lock (``trim_end`` into the sequencer's loss of lock).
     - Logic bench case ``centring_range_end``; the drift bench counts a range end as a miss.
   * - C7
     - Second form: the DAC's step compresses with (vde - Vgs); the plan's 1 % step is 1.0 to 1.3 %, and
       f moves only 0.5 to 0.6 times the reference's fraction.
     - binding
     - Seven bits, sized on measured current; the model carries the step as a named parameter.
     - Rows ``trim_step_low``, ``trim_step_mid``, ``trim_step_high``; model rows ``ramp_lock_losses``,
       ``ramp_window_distance``.
   * - C8
     - Second form: the range-end rule must be the same in the bench and in the logic.
     - binding
     - Both count a step past either end as a loss of lock.
     - Logic bench case ``centring_range_end``; drift bench (a range end fails the row).
   * - C9
     - Second form: no top-level check of the path's polarity through the cells.
     - binding
     - Polarity checked in the centre bench and in the logic bench's plant; a planted swap of ``hi``
       and ``lo`` is not among CI's faults (CI's time).
     - Row ``centre_polarity``; logic bench cases ``centring_*``.
   * - C10
     - Second form: the settled code is ambiguous inside the dead band.
     - minor
     - The drift figure is the distance from the window's edge, not a code; any code whose lock
       voltage lies inside the comparator's window is settled.
     - Locked rows ``drift_supply`` and ``drift_temperature``.
   * - C11
     - Second form: the comparator's offset (sigma about 7 mV) against a dead band of two steps;
       both outputs high.
     - minor
     - Long input pairs, a second stage; both high holds the code.
     - Rows ``centre_offset`` and ``centre_dead_band``; ``tests/test_logic_units.py::test_centring_steps_up_on_hi_and_down_on_lo_and_holds_otherwise``.
   * - C12
     - Second form: the DAC's switches must scale with their branches for the steps to stay binary.
     - minor
     - Switch fins scaled with each branch's conductance.
     - Row ``trim_monotonic``.
   * - C13
     - Second form: the model needs the measured frequency drift and bandwidth and margin at the
       drifted lock points.
     - minor
     - The model bench measures each band at Vmid at -40 and 125 C, reads the supply's from the
       pushing record, and prints bandwidth and margin at V1 and V2.
     - Model rows ``bandwidth_window_low``, ``bandwidth_window_high``, ``phase_margin_window_low``,
       ``phase_margin_window_high``, ``ramp_lock_losses``.
   * - J1
     - Oscillator change for junction areas: the reference (vdd - Vgs)/Rref rises 16 to 18 % from
       0.665 to 0.735 V, which at a fixed control voltage moves band 0 about 17 %, against about 6 %
       that the window leaves above its lower edge.
     - binding
     - The plan that was read left out the centring path, which trims the same reference until
       ``vctrl`` is back in its window; the drift rows are judged with it settled. Its range at ff with
       the supply moved to 0.665 V is the open item ``trim-range``.
     - Locked rows ``drift_supply`` and ``drift_temperature`` (drift bench, every corner).
   * - J2
     - The shared band current (reference, legs, vbp diode) is unfiltered; its noise, with a
       frequency gain near 1 per fraction of current, would give 11 to 16 ps (estimate from one leg's
       ``.noise``).
     - binding
     - The fixed legs' gate is filtered at 8 kHz (``Rf``, ``Cf``); the V-to-I's whole noise at the
       ring's heads, from ``.noise`` of the V-to-I and its bias chain, enters the model: 1.86 ps at tt
       and 1.57 ps at ss of 2.93 and 2.11 ps in all (model bench, commit 3f30b08, schematic).
     - Rows ``jitter`` and ``jitter_stretch`` (model, every corner), which carry the V-to-I's term.
   * - J3
     - With a band current that rises with temperature, band 0's bottom may exceed 3.0 GHz at ff,
       0.735 V, 125 C (about 3.14 GHz, an estimate), a case outside the table.
     - minor
     - Not a row: the range rows are judged at the three corners and the two crossings the
       specification names (ff at 125 C is taken at 0.665 V, where band 0 starts at 2.545 GHz). Not run.
     - None; written here as a case not simulated.
   * - J4
     - The plan's current chain (about 108 uA in band 7's fixed leg, 13 times that in the ring) did
       not add up to the 8.7 mA quoted, so the band and tuning split was not stated.
     - budget
     - The figures are the vco bench's measured currents, not a hand chain; the band steps and
       overlaps are measured at every corner.
     - Rows ``band_overlap``, ``vco_span_overlap`` and their crossings (vco bench).
   * - J5
     - The old reference diode was not at its zero-temperature-coefficient density (that is near
       6 uA a fin at L 80 nm), so the change adds about 4.5 points of temperature slope, not all of it.
     - minor
     - Accepted; the notes in ``vtoi.sch`` state the density as under the zero-coefficient point, and
       the range rows judge the result, not the argument.
     - Range rows at ss and ff (vco bench).
   * - J6
     - The plan's ss and ff figures came from a reference resistor of 192 kOhm, not the 197 kOhm
       built.
     - minor
     - The vco bench re-ran on the built values at tt, ss and ff with their crossings (commit
       3f30b08).
     - Range and overlap rows (vco bench, every corner).
   * - J7
     - Band search steps through bands up to 9.6 GHz at ff; a divider that cannot toggle there reads a
       low count.
     - budget
     - The divider bench clocks every ratio at 1.1 times the ring's clamped maximum that it measures
       at the corner, never under 9.5 GHz; fb_clk's constraint takes that maximum.
     - Row ``divider_ratios`` (divider bench, every corner); the flow's setup slack on fb_clk.
   * - J8
     - The power claim rests on no tt run; the other blocks have no budget beside the ring.
     - minor
     - The power bench measures the whole IP in lock at 4.5 GHz at tt, block by block; the README
       gives it.
     - Locked power rows (power bench, tt).
   * - G1
     - The model bench's ramp rows read a supply-pushing record of an earlier design; records, plots
       and the logic bench's band curves are of earlier designs too.
     - budget
     - The model bench measures the calibrated bands' frequency at both supply ends and the trim's
       step around its preset in its own run, and the ramps take those; no sign-off bench reads
       ``records/``. The logic bench's band curves come from vco runs of the present design at tt, ss
       and ff (commit e4bc490), and every logic case passes on them. Supply pushing, the dual-delay
       comparison and the wire-load report with the ring's reach were re-run at commit e4bc490, and
       the crossings of the changed blocks at commits 744ce5d and e4bc490; the plots come from those
       runs and the final sign-off run.
     - Rows ``ramp_lock_losses`` and ``ramp_window_distance`` (model bench, every corner);
       ``tests/test_centring_model.py``; ``make pushing``, ``make dual-delay``, ``make wires``,
       ``make wires-reach``, ``make crossings`` (their documents name the commit).
   * - G2
     - The trim's range is judged against a fixed drift from an earlier design, in current, without
       the supply's move; the drift rows print about 60 mV whatever the trim has left.
     - binding
     - The centre bench measures the band's frequency at Vmid over the code (bands 0 and 7) and its
       drift from the corner to every supply, temperature and combined end, plus 25 %; the drift
       bench counts the codes left to the nearer range end after every move.
     - Rows ``trim_range_up``, ``trim_range_down``, ``trim_cover_up``, ``trim_cover_down`` (centre
       bench) and ``drift_codes_left`` (drift bench), every corner.
   * - G3
     - A reset in lock with the trim moved returns the code to its preset and starts band search at
       once, while the reference filter (20 to 25 us) still carries the old code: the loop locks in a
       band calibrated on a frequency that is still moving, then loses lock.
     - binding
     - Every reset passes through the trim's wait (HOLD to TRIM_WAIT), 40960 reference cycles, which
       also enforces the power-up reset; the logic bench's plant lags the trim by the filter's time
       constant.
     - Logic bench case ``reset_trim_moved`` (ss, trim 30 codes under its preset; it failed on the
       sequencer before the fix), ``reset_power_up``.
   * - G4
     - The ring's noise rises as the band holding 4.5 GHz falls: the 144-fin cross-coupled pair
       regenerates a node's charge, and the stretch jitter is missed at ff (4.04 ps).
     - budget
     - The pair at the clamp's 96 fins, with 167 fF delay capacitors to keep band 0 where it was; the
       pump bench's lock deck, which timed out on that ring, now holds the ring as a latch (the V-to-I's
       real load without a 4.5 GHz edge). The stretch row is met at every corner (3.05 ps at ff, sign-off
       run of commit 59544b8); the V-to-I at 1.25 times its current, for more margin, is not tried.
       The ring's figure of merit is taken on the ring's own supply, its stages on a rail of their
       own in the kick runs: -153.9, -157.5 and -152.5 dBc/Hz on 4.38, 4.66 and 3.66 mW at tt
       (band 5), ss (band 7) and ff (band 2), against -153.5, -157.0 and -152.0 on the vco deck's
       supply, which also feeds the V-to-I and the trim (model bench, schematic, commit bb55a35).
       Kicks of 0.5 fC at ff gave the ring's jitter term within 0.2 % of the 0.05 fC kicks (1.684
       against 1.682 ps, a one-off run on that run's folder), so the kick size stays.
     - Stretch row ``jitter_stretch`` (model, every corner); rows ``vco_cm_start_ss_cold`` and
       ``vco_cm_start_ff_hot`` (vco bench at both crossings); model bench figures ``ring_power_mw``,
       ``ring_fom_band`` and ``ring_fom_dbc_hz``; ``tests/test_model_bench.py`` (the ring's rail:
       a known power over whole cycles, a missing rail, a reversed current, a supply in mV, a power
       in mW read as W).
   * - G5
     - A loop bench run at another ratio fitted the settling tail's time constant at the fit's upper
       bound (91.2 against the model's 45.6 ns) and another at its lower bound (22.8 against
       45.5 ns), and both printed hold and static error: a fit held between half and twice the
       model's pole cannot tell agreement from a factor of two.
     - binding
     - A fit that ends within 1 % of either bound prints ``tau_fit_at_bound`` = 1 and no hold or
       static error, so ``lock_corners`` and ``static_phase_error`` fail with it; the fitted and the
       model's time constants are printed side by side. The fit ends where the model settles, since
       the settling run goes on for the lock detector's windows (D5).
     - Project row ``loop_tail_fit_inside`` (loop bench, every corner); ``tests/test_loop_bench.py``
       (a tail at 1.3 times the model's fits it, tails at 0.4 and 2.5 times withhold hold and static
       error, in both signs).
   * - G6
     - The test that every netlisted device carries its junction areas skips the hand-written SPICE
       above the leaves.
     - minor
     - The test reads every ``analog/*.spice`` too, and checks that the divider's twelve hand-written
       devices are among those it reads.
     - ``tests/test_netlists.py``.
   * - G7
     - The model's trim step was still the plan's estimate, "not yet measured", though the model bench
       measures it.
     - minor
     - The ramps and the trim step's disturbance take the steps that the model bench's own trim deck
       measures (0.40 to 0.82 % of f a code over the codes that the ramps reach, commit bb55a35). The
       plan's 0.5 % is left only where the trim stays at its preset, whose frequency no step moves:
       the loop figures and lock runs, which take from the path only the comparator's load and the
       trim period. ``pump_leakage`` is held to the plan's leakage share, 35.7 ps; the README gives
       the specification's aim of 30 minutes beside CI's budget; the stretch jitter's pending line is
       gone, since the row is met.
     - ``tests/test_model_bench.py`` (the loop figures, a lock run and the centring figures alike at
       three times the step); row ``pump_leakage`` (pump bench, every corner).
   * - G8
     - The README had grown to 356 lines with about 75 result rows that repeat the datasheet, and the
       design failures to 833 lines strung along colons and semicolons.
     - minor
     - The README gives the design, its diagram, a short table of the locked rows at their worst
       corner, the two commands and where the rest lives; how the IP works, its blocks and benches
       moved to the design document. Each design failure is a few plain sentences.
     - README about 120 lines; design failures under 400 lines.
   * - G9
     - A clean clone's ``.ci/run`` took 119.5 minutes and ended SIGNOFF FAIL: about ten core-hours of
       simulation, and twelve bench runs of two or three ngspice runs each on eight cores, so benches
       met time-outs set near their unloaded time.
     - binding
     - Each bench runs one ngspice at a time and signoff one bench a core (``-j`` from ``nproc``);
       each deck at the step its fastest edge needs, chosen against finer runs (design failures,
       under each bench); no run repeated within a bench; the pump fault aimed at the short gain
       bench. Every bench prints ``cpu_s`` and ``wall_s``.
     - ``.ci/run`` in a fresh clone, wall time and CPU in the README with the CPU of every bench run
       (``make cost``); ``tests/test_cost.py``, ``tests/test_cost_table.py``.
   * - G10
     - The drift bench finds no operating point where supply and temperature move together.
     - binding
     - The four combined ends are drift cases; where Newton fails from zero, the comparator and the
       V-to-I start from their state after a transient start from zero, which settles there.
     - Row ``drift_combined`` (drift bench, every corner).
   * - H1
     - Band 0 starts at 3.048 GHz at ff, 125 C, 0.735 V, so N = 12 ends in ``band_fail``.
     - binding
     - Two bleeds on the V-to-I's reference, one subthreshold and one on a tap.
     - Rows ``range_low_ff_hot_high``, ``vco_plan_covered_ff_hot_high``.
   * - H2
     - The reference mirror's offset (Nref, about 5.5 mV at one sigma) moves every band by 3 to 5 % of
       frequency, more than the margins at the range's ends (band 0's V1 2.3 % under 3.0 GHz at ff,
       125 C, 0.735 V; band 7's V2 3.7 % over 4.5 GHz at ss, -40 C), so some parts would find no band
       for N = 12 or 18 there.
     - budget
     - Not mended: a reference device four times larger leaves about 1.6 % at one sigma, and band
       search stepping the trim is a change of the logic. No row judges the range over mismatch.
     - Listed in ``signoff/pending`` (``range-mismatch``).
   * - H3
     - The trim's reach was thought compared with the fall of the frequency rather than the lift that
       the fallen frequency needs.
     - minor
     - No change: the centre bench's need is already that lift (the corner's frequency over the end's,
       less 1), and its end cover takes the reach at the end itself.
     - Rows ``trim_range_up``, ``trim_cover_up`` (centre bench, every corner).
   * - H4
     - An exponential bleed could put band 0's highest V1 at ff, 0.735 V inside the temperature range,
       above its value at 125 C.
     - minor
     - None needed: band 0's V1 at ff, 0.735 V rises monotonically to 125 C with the bleeds.
     - Oscillator runs at ff, 0.735 V, 25, 65 and 95 C (Crossings).
   * - H5
     - Band 0 fails its start-up check at ff, 125 C, 0.665 V with the slow passives (5 of 5 starts),
       with or without the bleeds.
     - minor
     - Not mended: a crossing of two crossings, outside the four that the sign-off and the crossing
       runs hold.
     - Listed in ``signoff/pending`` (``crossing-ff-hot-low-slow-passives``).
