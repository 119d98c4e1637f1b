# Design failures

Each note: what failed, its cause, its fix. Figures name the run that showed them; all are from
schematic simulations in ngspice on ASAP7 unless a note says otherwise.

## Loop bring-up

The loop was closed first with every block a behavioural stand-in (`benches/standins.spice`), then
with one block at a time in transistors among the stand-ins, then with every block in transistors.
Runs at tt with `benches/loop.py --standins ...` (440 ns after the release, 0.7 ns start error;
figures are hold and static error over the last ten cycles, schematic): refbuf and outbuf 2.0 and
0.7 ps; lpf 1.4 and 1.5 ps; d2s 1.6 and 1.0 ps; cp 1.0 and 0.7 ps; pfd 0.5 and 2.6 ps; V-to-I and
ring (band 6, code 1) 5.5 and 10.8 ps, settled 368 ns after the release; divider 0.2 and 0.5 ps. None slipped a
cycle. The swaps that broke the whole loop are below.

- **Stand-in loop slipped a cycle and settled slowly in band 4.** The first closed loop, every
  block a behavioural stand-in (`benches/loop.py --standins ...`, tt), was started in band 4,
  whose mid-window frequency is 3.99 GHz: the pump had to carry `vctrl` 0.12 V, past V2, the loop
  slipped one cycle at about 105 ns and was still 35 ps off after 400 ns. Cause: the band, not the
  loop; a band that holds the target near Vmid is what band search gives. Fix: band 5 (4.54 GHz at
  Vmid); the same run then held 1.3 ps with no slip.
- **Whole transistor loop found no operating point.** The first transistor run stopped with
  "Transient op failed, timestep too small". Cause: a ring oscillator has no stable operating
  point, and the PFD's and dividers' dynamic nodes none that ngspice finds. Fix: `uic`, with the
  supply up at t = 0, the filter's capacitors at the preset level and one ring stage kicked.

- **Whole transistor loop too slow at 1 ps steps.** With 601 devices the loop ran at about 16 s per
  ns of circuit time (ngspice's time goes into BSIM-CMG evaluations: about 7.4 us per device per
  Newton iteration, 3.6 iterations a step), some 90 minutes a corner. Fix: leaner PFD, pump and
  filter (168 to 96 devices), a leaner divider, and a 2 ps largest step: a 322 ns run at tt went
  through at 2 ps, while 3 ps and 4 ps stopped with "timestep too small" at the divider's p0 input.
- **ngspice stopped the ff loop at 2 ps steps.** In the first whole sign-off run the ff loop's
  pre-run stopped 1.5 ns in with "timestep too small", naming the node n0 (the divider's p0 pin),
  and the pump bench's lock deck at ff stopped at 4 ns naming `ref`. A larger capacitor or a lower
  source impedance on n0, and gear integration, still stopped at the same place, so the named node
  is not the cause; the same pre-run at 1.5 ps went through (20 ns scratch run). Fix: the loop
  bench's largest step is 1.5 ps and the pump's lock deck's 1 ps.
- **Pump silent for 75 ns after the release; the loop slipped a cycle.** The first transistor loop
  at tt (2 ps steps, 322 ns) held `vctrl` flat for 75 ns after `cp_en` rose, drifted 1.7 ns, slipped
  once, and was still 165 ps off at the end. Cause: `en` low switched the pump's reference and
  replica loops off, and on `en` their 2 uA tails slewed the 0.5 pF and 1 pF compensation
  capacitors for 75 to 170 ns. Fix: the bias loops always run; `en` gates the PFD's pulses at the
  switches (two NAND and two NOR gates), so with `en` low both sources run into the dummy node. The
  pump then gives its 32 uA within one step of `en` (scratch run, tt, code 1).
- **A cold start in the bench still leaves the pump's bias 170 ns from settled**, and with `uic`
  every capacitor to vdd starts with vdd at 0 V, so `.ic` values to vdd were kicked 0.7 V high.
  Fix: the loop bench takes the pump's bias nodes from its operating point and sets them, and vdd,
  by `.ic`.
- **Settling from the band's Vmid is long.** Band search picks band 6 at tt, whose lock voltage
  (0.395 V) is 45 mV below the Vmid preset: a 6 % frequency step at the release. A stand-in loop
  with that offset held 30 ps after 310 ns and 3.8 ps after 450 ns. Fix: the loop bench settles for
  440 ns after the release.

- **ss: the loop slipped a cycle or had not settled in 440 ns.** At ss the preset held vctrl at
  the ladder's Vmid (0.42 V at 0.665 V) while band 6 locks at 0.46 V, so the divided clock drifted
  later during the preset and the release found the PFD in its up state: the first up pulse was
  about 3.3 ns and vctrl overshot to 0.52 V. Cause: the PFD ran while the preset held, and the
  release came from Vmid whatever the lock voltage. Fix: the PFD is held in reset while cp_en is
  low (rst = NAND(r2, en)), and the loop is released from the tap nearest the lock voltage that
  calibration interpolates, with the first comparison set to the start error and checked against
  the PFD's own up and dn pulses.
- **A settled figure read from a run still settling.** hold_ps and spe_ps were read from the last
  ten cycles of a fixed-length run, which at ss still moved 10 ps over those cycles. Cause: the
  slow closed-loop pole (66 ns tt, 108 ns ss, 52 ns ff from the model at the calibrated code) and
  a start 30 to 45 mV from lock, since the taps are 80 mV apart. Fix: the run length comes from the
  model on the same start, the end of the record is fitted with one pole (time constant free
  within half to twice the model's), and hold_ps and spe_ps are printed only when the larger of the
  fitted amplitude and the record's own movement over the last time constant is under 5 ps.
- **2 ps steps stop ngspice in the cold loop: the models' gate-tunneling current.** The ff loop's
  pre-run stopped 0.8 ns in with "timestep too small ... trouble with node n0" (the first divider
  cell's p input) at 2 ps, and at 3 ps earlier still; `.option abstol=1e-9` and `chgtol`, gear
  integration, `rshunt`, and driving n0 through 1 mOhm stopped at the same node. A copy of the FF
  model cards with igcmod = 0 (diagnostic only, never used by a bench) ran the same deck 20 ns at
  2 ps; gidlmod = 0 alone did not. Cause: the gate-tunneling current of the devices gated by p0,
  which are on with their drain and source moving together at the clock rate. Fix: the loop runs
  at 1.5 ps at or below 0 C and at 2 ps above; KLU (`.option klu`), which gives the same fb edges
  within 0.1 fs, saves a further 30 %.
- **Stand-in oscillator and divider stopped ngspice at a reference edge at 2 ps (ss).** "timestep
  too small" at the D2S stand-in's B source, and without KLU at the divider stand-in's DAC bridge,
  both at reference-edge breakpoints. Fix: the two-run form's settling run takes 1.5 ps.
- **The whole loop at ss needed about 700 ns.** With its slow pole at about 105 ns and a start
  34 mV from lock, the run to a 5 ps tail was over 30 minutes on transistors (one-off run with the
  first ring, 704 ns). Fix: the bench switches to the specification's two-run form where the model
  asks for more than 560 ns. With the ring at twice its size the model asks for 528 ns at ss, so in
  the sign-off run every corner ran every block in transistors.

## Phase detector, pump and filter

- **Pump mismatch from short-channel output resistance.** Plain mirrors moved about 10 % over
  0.3 V of drain voltage even at L = 80 nm, about +-7 % up/down mismatch over the window. Fix: a
  replica pair held at `vctrl` by an amplifier that sets the PMOS bias, and PMOS units of 8 fins at
  2·L in weak inversion, which keeps their bias inside the amplifier's output range.
- **PFD reset pulse too long at ss.** Four reset-delay inverters at 2·L gave 74 ps at tt, so more
  than 80 ps at ss; all four at 20 nm gave 42 ps at ff, near the 40 ps floor. Fix: only the first
  inverter at 2·L: 45 / 55 / 69 ps at ff / tt / ss (scratch runs, 2 fF loads).
- **Preset too slow and offset.** A five-transistor follower through a transmission gate settled
  in about 180 ns and sat 4 to 6 mV off: its tail was in triode at V1 and its gain low. Fix: drive
  C1's node rather than `vctrl` (R·C1 alone is 108 ns) from a current-mirror amplifier whose output
  is eight times its tail: about 60 ns; later also `vctrl` through its own switch pair, so it does
  not lag C1's node by R·C2.
- **Transient stopped with "Timestep too small" at `up` in the preset deck** on the falling edge of
  s1 (V2 to Vmid), only with the pump present and without ngspice's hsa mode. Likely cause, in the
  first filter: its tap select decoded s1 s0 into three enables through two gate levels, so on s1's
  fall there was a moment with no tap switch on and the multiplexer's output, a gate node with one
  wire load, floated. That run was not repeated here, so the cause is not proven. Fix: the select
  is now a two-level tree of single pass devices driven by s1 and s0 themselves, in which every node
  always has one path to a tap. The preset deck now steps 10 to 00 (s1 falling) and ran to its end
  at tt, ss, ff and ff 125 C 0.665 V (scratch runs), and at tt and that crossing under signoff.
- **Compact PFD: reset pulse too short.** Two true single-phase D = 1 flip-flops with a NAND and
  three inverters at 20 nm gave a 42 ps reset at tt and 34 ps at ff (scratch runs, 1.5 fF loads).
  Fix: the first two delay inverters at 80 nm and 60 nm: 43 / 56 / 77 ps at ff / tt / ss.
- **Lean pump: up current 12 % over down at ss, code 7, top of the window.** With the code moved
  into the reference (both arrays always 8 units), the 1-fin replica switches carried twice the
  current per fin of the 16-fin main switches; the replica's larger drop pushed its up unit deeper
  into triode near vdd, and the replica loop set vbp for a source weaker than the array's. Fix:
  2-fin replica switches (one unit on two fins, as the arrays): 2.8 % worst at ss (scratch run).
- **Lean preset: V2 7.6 mV low at tt.** The output source (64 fins) and its 32-fin switch carried
  the follower's standing 8 x half-tail current; their drops left the source near triode at V2.
  Fix: source 256 fins, its mirror loads 32, switch 128 fins: within 4.2 mV of the tap at every
  corner (scratch runs). Still open: settling at ss takes about 60 ns against the 50 ns aim.
- **Lean preset: 449 nA of leakage into `vctrl` at ff, 125 C, 0.665 V** (pump bench under signoff:
  54 ps of static phase error against 45). Cause: the wide output source (256 fins) and its 128-fin
  switch, both off with zero gate bias, and the floating node between them. Fix: with pre_en low, po
  is pulled to vss and no to vdd (one fin each), so every preset switch is off with its gate 0.3 V
  past its source: 42 nA at that crossing (scratch run).
- **Leakage deck: "singular matrix" at the pump's x0 at ff, 125 C, 0.665 V** on the first Newton
  step (gmin stepping then converged, but the bench refuses any such warning). Fix: a `.nodeset` of
  x0 and the ladder's half tap to vdd/2 in the deck.
- **Mismatch sweeps: "singular matrix" at single seeds at ss, -40 C** (pump bench's crossing run:
  seeds 2 and 30, and after the first guesses of x0, half, dum, pp and nn, seed 23, at the Nm0 device
  and x0). Cause: from those hand guesses Newton failed at every seed, and at the nominal pump too;
  gmin stepping then found the point, and at a few seeds a Newton step first met a singular matrix.
  Fix: each seed's sweep starts from the pump's own operating point without offsets at that sweep's
  first point, one deck for the up sweep and one for the down sweep (they leave the switches in
  different states), with gmin stepping from there (`noopiter`): the guess alone still met one
  singular matrix in 60 sweeps at tt. Every seed's currents then agree with those that plain gmin
  stepping gave within 1 nA, and its mismatch within 5e-6 percentage points (scratch runs at tt and at
  ss, -40 C, commit 44acaf1).
- **The V-to-I's lone operating point went to NaN at one seed at ss, -40 C** (buffer bench's
  crossing run, seed 28, `vtoi_filter_op`: dynamic and true gmin stepping, source stepping and the
  transient operating point all failed, every node NaN). From ngspice's default guess Newton fails at
  every seed and at the nominal V-to-I there; gmin stepping finds the point at the other 29. A
  power-up transient of the same V-to-I at seed 28 settles (vr 0.4601 V), and the operating point
  started from its nodes converges at once, to 0.46008 V. Tried: the nominal V-to-I's
  operating point as the first guess converges at once at 29 seeds and still gives NaN at seed 28,
  and the power-up's nodes as the first guess failed at 8 other seeds; gmin stepping started from the
  nominal V-to-I's operating point (as in the pump's sweeps) converged at all 30, seed 28 at 0.46008 V
  and the others within 1 uV of their earlier points (scratch runs). Put in the bench (every seed
  started from the nominal V-to-I's nodes, gmin stepping from there), it gave the tt buffer bench's
  figures unchanged, but at ss, -40 C seed 17 then stopped on "Transient op failed, timestep too
  small" (one-off crossing run). Fix: the hand hints first and, only where they fail, the
  nominal V-to-I's nodes (inner nodes and `vbn`, `vbp`) with gmin stepping; without `vbn` and
  `vbp` in that start seed 28 still failed. The ss, -40 C crossing then ran through all 30 seeds.
- **Lock deck with the V-to-I and ring: "Transient op failed, timestep too small" at tt.** Cause: a
  biased ring has no operating point that ngspice finds reliably (as in the loop bring-up). Fix: the
  V-to-I's enable rises 0.1 ns after the operating point; the ring starts from its kick.
- **Two filter devices had one name**; ngspice refused the netlist. Fix: renamed.
- **Pump bench's lock deck: "Transient op failed" again after the pump's enable gating** (tt; every
  node nan). Cause: with the PFD's outputs now into NAND and NOR gates as well as the ring's bias,
  ngspice found no operating point for the deck. Fix: no operating point (`uic`), with the supply,
  the filter, the ring's kick and the pump's bias nodes from the pump's own operating point set by
  `.ic`, as in the loop bench.
- **Lock deck at long steps.** With the ring held as a latch, a 20 ps largest step stopped at tt
  ("timestep too small" at `ref` 1.1 ns in), and 10 ps ran but read the reset pulse 12 % long (62.9
  against 55.9 ps at 1 ps), since the step control never shrank a step at the PFD's edges. Fix: the
  deck runs at 2 ps, which reads the reset pulse 0.19 ps long at tt and 0.22 ps at ff.

- **Pump's dummy node fell from 0.40 to 0.22 V after a 3.3 ns pulse.** Cause: a one-sided pulse
  pulls the whole array current (28 to 65 uA) from the dummy node, and its follower (a 4 uA
  five-transistor amplifier) gives at most its tail current; even a tail above the pump current
  delivers it only with 50 to 100 mV across its inputs (64-fin tail: 77, 84, 68 mV at tt, ss, ff;
  128-fin: 41 mV at tt; pump_dummy deck at code 7, one-off runs). Fix: a 64-fin tail (about 64 uA),
  32-fin pair, 16-fin mirror, and 10 pF on the dummy node: 15.2, 11.9, 19.4 mV (one-off runs of the
  pump bench's pump_dummy deck).

## Ring and V-to-I

- **Diode loads to vss as the clamp: no oscillation.** The ring sat in its balanced DC state at 30
  to 70 uA a stage. Cause: diode loads kept each stage's gain under the sqrt(2) that four stages at
  45 degrees need. Fix: the clamp across the pair.
- **Clamp across the pair alone: common-mode oscillation.** Both outputs of every stage moved
  together from -0.1 to 0.69 V and the D2S saw no differential clock. Cause: nothing set or damped
  the common mode, and the skewed PMOS loads cut the head current when both their gates were high.
  Fix: a cross-coupled NMOS pair to vss, a diode for common mode and a negative resistance for the
  difference.
- **Diode plus cross-coupled loads: frequency as I^0.45.** Cause: the delay was an RC set by gm,
  not a slew set by current. Fix: no diode loads.
- **PMOS clamp with an 8-fin cross-coupled pair: latched at 20 uA, common-mode oscillation from
  the 90-degree start patterns at 190 uA.** Cause: the pair's strength did not follow the band
  current. Fix: an NMOS clamp with the cross-coupled pair at 1.5 times it, which tracks the clamp's
  Vgs.
- **23 GHz at 30 uA on device capacitance alone.** Fix: a 10 fF delay capacitor on each output.
- **Window 0.32 to 0.52 V: Kvco linearity 8.5 % at tt, 46 mV of overdrive at ff.** Cause: the
  tuning NMOS sat near threshold at V1. Fix: window 0.34 to 0.54 V, cascode bias at 0.973 vdd, and a
  degenerated PMOS complement that adds slope at the bottom.
- **ss, band 7, with a 64-fin head: linearity 11.9 %.** Cause: the head's drain reached 0.584 V at a
  0.665 V supply and left saturation. Fix: a 192-fin head and 64-fin skewed loads (about 7 % of
  fmax at tt: 6.61 to 6.15 GHz). ss still misses by 0.14 points (6.14 % against 6 %, band 7); a
  256-fin head gave 5.6 % at ss but 6.2 % at tt in scratch runs.
- **vco bench at ff: "timestep too small" in the transient operating point** with the ring nodes
  forced by `.ic`. Fix: `uic`, with `.ic` on vctrl and the ring nodes, one deck a point.
- **Start-up check judged only 2 ns in band 0 and gave three false failures.** Fix: judge seven
  cycles after 2 ns.

- **The ring's own devices gave about 4 ps of jitter, four times their budget.** The model bench
  (tt, ss, ff, schematic) gave the ring's devices 4.1, 3.9 and 4.6 ps of rms jitter from 10 kHz to
  100 MHz at 4.5 GHz against the plan's 1.2 ps, an estimate from the ring's impulse sensitivity and
  device noise; with the redesigned V-to-I the whole loop came to 4.56 to 4.97 ps, within 0.03 ps of
  the row at ff. Cause: the clamp devices and the skewed loads put about 6 pA/rtHz of white noise
  into each node, with a charge swing of only 4.3 fC. Fix: every device of the stage at twice its
  fins and the delay capacitors at 20 fF, so the ring runs at the same frequency with twice the
  current: 2.97 ps at tt and 3.20 ps at ff for the ring's devices (model bench, one-off runs with
  the earlier V-to-I), 0.95 mW for ring and V-to-I at that time. A ring three times the size gave
  2.38 ps but would have taken the ring and the redesigned V-to-I to about 1.9 mW, over the plan's
  1.5 mW.
- **A ring three times the size read low at the bottom of the slow bands at ss.** Its bias lines
  carry three times the gate capacitance from the same diodes, so they had not settled within the
  oscillator bench's 1.5 ns from `uic` (band 2's bottom 2.332 GHz against 2.350 GHz from 3 ns on).
  Fix: none needed at twice the size, whose points agree with the first ring's within 0.2 %.
- **The vco bench took 11 to 18 CPU-minutes a run, and a sign-off runs it five times.** Every
  run stepped at 1 ps (430 to 720 steps a cycle in band 0), every point settled for 1.5 ns (ten
  cycles in band 7), a band's points all ran as long as its slowest, and band 0's lowest point ran
  twice at tt because the plan's guess was 6 % fast (825 CPU-s at tt and 1088 at ss, commit
  2945d81, one ngspice run at a time on a loaded machine). Fix: the largest step is 3 ps, or a
  fiftieth of the ring's cycle above 6.7 GHz. A point is measured after 1.5 ns or four of its
  cycles, whichever is sooner. The points run band by band up the window, each for eight cycles of
  a guess from the points already run, and run again only where the ring fell outside the guess.
  The step comes from one-off tuning decks run at each step (frequency against the same deck at
  1 ps, in %):

  | deck | 2 ps | 3 ps | 4 ps |
  |---|---|---|---|
  | tt, band 0, window bottom (1.79 GHz) | +0.07 | +0.19 | +0.24 |
  | tt, band 0, window top (2.32 GHz) | +0.18 | +0.24 | +0.32 |
  | ss, band 0, window bottom (1.39 GHz) | -0.02 | +0.05 | +0.06 |
  | ff, 125 C, 0.665 V, band 0, window bottom (2.55 GHz) | +0.12 | +0.15 | +0.19 |
  | ss, -40 C, band 7, window top (4.81 GHz) | +0.03 | +0.08 | +0.16 |
  | tt, band 7, window top (6.63 GHz) | +0.06 | +0.16 | |
  | ff, band 7, window top (9.52 GHz) | +0.23 | +0.56 | |

  Measured from four cycles on in place of 1.5 ns, no point of the 1 ps runs moved by more than
  0.04 % at any corner or crossing. With both changes the points read 0.14 to 0.28 % above the 1 ps
  runs at tt, under 0.2 % at ss and at both crossings, and up to 0.63 % at ff (bands 3 to 6 at
  3 ps). The range rows moved by at most 0.22 %, the band and span overlaps by at most 0.10 points
  (ff), and the gain linearity, a missed row, by up to 0.42 points. The bench then took 355 CPU-s
  at tt, 327 at ss, 198 at ff, 348 at ss, -40 C and 224 at ff, 125 C, 0.665 V, against 825, 1088,
  700, 966 and 641 before (`signoff sim` and one-off runs of both versions, one ngspice run at a
  time, loaded machine), with every row met as before.

## Divider

- **TSPC cell lost its state at low clock rates.** At tt, ratio 16, the first divider (TSPC cells
  at positions 1 and 2) miscounted at 3 GHz and at 9 GHz input. Cause: while the clock was high,
  clock feedthrough through the clock PMOS lifted the floating stage-1 node to about 0.2 V, near the
  LVT threshold, and the evaluate NMOS drained the precharged node over a 300 ps phase. First fix:
  a static clocked-CMOS cell with keepers at all four positions (74 devices a cell).
- **The static divider was too large for the loop run.** Four 74-device static cells made 308 of
  the loop's 601 devices. Fix: TSPC cells (`div23`, 32 devices) at positions 1 and 2 and a lean
  static cell (`div23s`, 38 devices) at 3 and 4: 152 devices.
- **A keeper on the TSPC stage-1 node stopped the cell.** An NMOS from the stage-1 node to the
  stage-2 clock foot, gated by the precharged node, discharged the stage-1 node at each rising edge
  as fast as that node discharged the precharged one: cell 1's output reached only 0.6 V and cell 2
  never toggled (tt, 4.5 GHz, scratch run). Fix: no keeper; a 1-fin clock PMOS next to the stage-1
  node keeps the feedthrough small, and the node rose at most 56 mV over a 1.33 ns phase at 0.75 GHz
  at ff, 125 C, 0.665 V (scratch run).
- **Static latch keepers beat their writers.** With 1-fin keepers at 20 nm, q1b stuck at 0.39 V and
  cell 3 never toggled; at 60 nm with 1-fin writers, modout reached only 0.3 V at 9 GHz input. Cause:
  FinFET current falls less than 1/L, so writer and keeper were about equally strong. Fix: keepers
  at 100 nm, 2-fin master inverters and slave transmission gates.
- **The divider bench's low-frequency sweep gave false wrong counts** (order 8, 9, 15, 31). Cause:
  with p4 low the fourth cell toggles unheard, so the planning model lost its state and a ratio
  change fell inside a counted cycle. Fix: start at a ratio with p4 high, and never follow a p4-low
  ratio with a p4-high one.
- **Time steps over 1 ps stop ngspice in the divider** ("timestep too small" a few ps after an
  input edge) in the first, static divider; gear, damping, reltol and gmin did not help. Not
  reproduced later: the 152-device divider, and the old one in the same bench, ran cleanly at 2,
  2.5 and 3 ps (40 ns scratch runs). The divider bench runs its 9 GHz sweep at 1 ps and its 1.5 GHz
  sweep at 2 ps.
- **Divider bench start-up windows too short:** at ff the first fb edge came 13 input cycles after
  the start, so the 1.5 GHz run counted too few edges and reported ratio 9 wrong. Fix: five output
  cycles, the last two counted.
- **The divider bench's low sweep at 4 ps steps stopped at ff** ("timestep too small" at the clock
  source's node, 0.89 ns into the pre-run), in a one-off run made to shorten CI. Cause not found;
  the same deck at 2 ps runs. Fix: the low sweep stays at 2 ps; the high sweep went from 1 ps to
  2 ps, with the same counts at tt, ss and ff and fb's high time within 0.05 ps.
- **The low sweep at 10 ps steps stopped at ff** ("timestep too small" at s1, the clock source's
  node behind its 200 ohm, 79 ns in), in a one-off run made to cut the bench's CPU. With `chgtol` at
  1e-16 it stopped at 122 ns, with gear integration at 16 ns. The same deck ran at 10 ps at tt and at
  5 ps and 3 ps at ff. Cause not found; the cold loop's like stops came from the models'
  gate-tunneling current. Fix: the low sweep at 3 ps at or below 0 C and at 10 ps above.

## Output D2S, buffer and duty bench

- **First D2S cut missed the duty budget.** With 2+2-fin first inverters, 3 fF coupling and a
  1+1-fin cross-coupled pair, sigma was 1.18 % over 30 seeds at tt (3 sigma 3.5 % against 3 %).
  Cause: the first inverter saturates, so its feedback resistor biases its input at the mean of a
  rail-to-rail output, and its trip-point offset reaches the duty as about dVt/(vdd + pi*A) instead
  of cancelling; 2 fins give 19 mV sigma. Fix: 8+8 fins and 10 fF coupling, a 4+4 cross pair,
  8-fin later stages, an 8/32-fin output buffer: sigma 0.56 % at tt.
- **A linear, diode-loaded first stage was worse** (sigma 1.32 %): the next, DC-coupled stage's
  trip offset is referred back through a gain of only about 2. Dropped.
- **Self-biased chain: no DC point without gmin stepping**, with "singular matrix" on some seeds.
  Fix: `.ic` on the coupling nodes, the two paths at opposite rails.
- **Self-bias settling:** with 500 kOhm the bias settled in about 2 ns and the duty drifted by up to
  1 % inside the window. Fix: 200 kOhm, and each run starts from the node means of the one before.
- **Mismatch samples far from 4.5 GHz:** the V-to-I's offsets move the ring by about 12 % sigma
  (seed 18: 4.43 to 2.79 GHz), and fixed-band samples missed the frequency. Fix: a probe run and a
  retune for each sample.
- **ff: no operating point for some samples' ring and V-to-I with offsets** (seeds 20 and 23, bands
  6 and 7). Fix: the buffer bench computes no operating point (`uic`, vctrl and the ring's kick set
  by `.ic`), as the other ring benches do: all 30 samples at ff then ran (49.2 to 51.1 %).

## V-to-I redesign

- **A precharge branch pulled the filtered bias 0.15 V high at 125 C.** A 64-times copy of the
  reference, switched onto the fixed legs' filter node for 1.5 ns after en, was to start that node
  in benches that begin at zero. One-off DC runs at ss and ff, 125 C: the node sat at 0.60 to
  0.63 V against 0.45 to 0.47 V. Cause: the off-state leakage of its 256-fin supply switch and
  48-fin pass gate, through the 20 Mohm filter resistor. Fix: no switch touches the node; the
  filter is 2 Mohm and 10 pF, and benches set the node by `.ic` from the V-to-I's operating point
  (`benches/vtoi_start.py`).
- **Kvco linearity 20 % with small degeneration.** The first V-to-I at the ring's current (tuning
  NMOS with about 0.4 kohm a band) gave `vco_kvco_linearity` 20.4 % at tt: the local gain at V1
  was 18 to 20 % under the secant. Cause: at the window bottom the tuning NMOS carries little
  current, so its gm, not the resistor, sets the gain, and the gain rises with vctrl. Fix: a
  degenerated PMOS on vctrl in each leg feeding vbp, whose falling current adds slope at the
  bottom, a 192-fin cascode for headroom at the top, and less tuning gain (Kvco/f 1.12 to
  1.24 /V): 6.3 to 6.7 % at tt, the rest being the slope at V2, where the tuning NMOS nears triode.
  Still missed: at ss and ss, -40 C the slope at V1 is 8 to 12 % low, since the tuning device and
  its compensator are both near threshold there, and one compensator size cannot serve both ends.
- **ngspice found no operating point of the V-to-I at ss, -40 C** in DC sweeps with ring heads as
  loads ("trouble with node xvtoi.enb"), and a transient of the same deck stopped at 28 ps unless
  trtol was raised. Cause not found. The benches are not affected: the oscillator bench's
  transients at ss, -40 C run with 1 ps steps, and the V-to-I alone (`benches/vtoi_start.py`)
  solves at every corner.
- **The oscillator bench ran too few cycles for the slowest ring.** At ss, -40 C the first bench
  stopped on band 7's top with fewer cycles than it needed. Fix: each band's lowest point runs
  first and sets the run length of the band's other points from its own frequency, and a run that
  shows fewer than 7 cycles after 1.5 ns is run again for 7 cycles of the frequency it showed.
- **Band 7 topped out at 4.447 GHz at ss, -40 C with the first cut of the new V-to-I.** Fix: the
  upper band legs widened; 4.632 GHz in the next run.

## The loop bench in CI

- **Whole transistor loop over its time a corner.** The sign-off run of commit 0ae5bc5 ran the loop
  bench with every block in transistors for 41.4, 44.3 and 33.5 minutes at tt, ss and ff, and the
  whole `.ci/run` for 57.7 minutes. Cause: about 500 ns after the release at tt and ss (the slow
  closed-loop pole, 70 to 105 ns, must leave under 5 ps of tail), on a V-to-I with twice its first
  device count. Fix: the specification's two-run form at every corner: a settling run with the
  oscillator and divider as stand-ins fitted to the corner's calibration and klockring_ctrl in
  Icarus releasing the loop, and ten reference cycles on transistors alone, run side by side
  (one-off loop bench runs of commits f31f0e3 and 7859c9b: 19.4 minutes at tt, 21.9 at ss).
- **Settling run slow with the stand-in ring's wave.** In the loop bench at ff (commit 04dc023,
  one-off run, 888 s) the settling run took 809 s, 0.8 s per ns of circuit time at its 3 ps step
  limit (427 000 points); an 8 ps limit had stopped it at tt. Cause: the ring stand-in put out
  sines at the ring's 4.5 GHz, which the D2S stand-in and the output buffer, in transistors,
  followed. Fix: the ring, D2S and divider stand-ins in the phase domain (the ring's phase in cycles
  as a voltage, fb rising at each multiple of N) and the output buffer, outside the loop, left out
  of the settling run: 0.49 s per ns at 3 ps (first 170 ns of the tt deck, 200 ns of the ff deck).
  Longer steps ran faster before the release (a 10 ps limit: 60 ns of the ff deck in 9.5 s against
  43 s), but stopped after it on "timestep too small" at an fb edge, at 10 ps at tt and at 5 ps at
  ff, with KLU or sparse, gear or trap, more gmin or rshunt alike; the limit stays at 3 ps.
- **Loop bench 29 minutes at tt and ss, most of it the settling run.** One-off loop bench at tt
  (commit 36baa1e, `signoff sim`, this 8-core machine shared with other runs): 13.6 minutes, of
  which calibration 26 s, the pre-run 18 s and the settling run 12.9 minutes (1214 ns), the ten
  cycles beside it 5.7. ngspice's `rusage` over the settling deck's first 250 ns: 84 150 points,
  one every 3 ps with one rejected, 2.2 Newton iterations each, 158 s, 108 s of it device loads.
  Cause: the step control never shrank a step, so only the largest step kept the steps into an
  edge short. Its charge tolerance (`chgtol`, 1e-14 C) is more than the whole swing of the deck's
  femtofarad nodes, and fb is an ideal source's node. A longer step landed inside an edge, and
  Newton failed there and never recovered ("singular matrix" at pump nodes, then "timestep too
  small", cause unrecorded): at 10 ps at the first fb fall after the release; at the release
  without the pump; never without the PFD. With `chgtol` at 1e-16 alone, 20 ps ran (56 s for the
  250 ns) but 30 ps stopped at that fb fall, whose first 46 mV passed in one 50 ps step; `trtol`
  at 7 (`set xtrtol`) stopped at the first reference edge. Fix: `chgtol` 1e-16 in the settling
  run and its pre-run, an observer in the divider stand-in (1 - tanh^2 of fb's argument, 1 at each
  fb edge and 0 between, on a 1 pF node that nothing reads) that shows the step control each fb
  edge coming, and a 50 ps largest step: 15 670 points and 3 714 rejected, 63 000 iterations, 49 s
  for the same 250 ns, fb within 0.26 ps of the 3 ps run. The whole settling decks of the runs
  below also ran at 70 ps (tt, ss) and 100 ps (ff); at 100 ps ss stopped at an fb fall 57 ns after
  the release, and an observer four times wider stopped sooner (its smoother bump let 25 ps steps
  into the edge), so the largest step has about 1.4 times in hand. Loop bench runs of commit df09176
  (same machine): 4.8, 5.1 and 6.9 minutes at tt, ss and ff; settling runs 3.7, 3.5 and 4.3
  minutes (76 800 points at tt). Each loop figure moved by under a tenth of its margin (tt against
  the run of 36baa1e, ss and ff against the sign-off run of 096c04e): static phase error 1.32,
  0.36, 1.27 to 1.53, 0.44, 1.59 ps; model agreement 1.42, 2.27, 1.32 to 1.46, 2.26, 1.40 %; hold
  under 0.06 ps; start error 0.704 to 0.706 ns; no slip; lock 1.024 us after the release; ten cycles
  unchanged.
- **The ten cycles on transistors then the longer path.** In those runs the ten cycles (2 ps, 1.5
  ps at ff) took 4.4, 4.3 and 6.0 minutes beside the settling run. Cause: their pre-run (20 ns)
  and run (57 ns) both started 12 ns before the release, a reference cycle after fb's first
  regular edge (7.7 ns at tt, ss and ff), and the pre-run carried the PFD and pump, held in reset
  and off. The same `chgtol` did not lift their step: 4 ps at tt and 2 ps at ff stopped at the
  divider's p0 pin within 10 ns of the start, as before, and `vntol` at 1e-5 did not either (3 ps
  at tt, 2 ps at ff). Fix: the release from 8 ns, and the pre-run (16 ns) without the PFD and pump
  (fb within 1.4 ps, 16 % less per ns; scratch run at tt).
  Loop bench runs of commit f172ca6 on a busier machine (load 8 to 10 of 8 cores against 5 to 7):
  4.7, 5.9 and 6.7 minutes at tt, ss and ff; ten cycles 4.0, 4.8 and 5.9 minutes, settling runs
  4.2, 4.3 and 5.6; ten cycles' start error 178, 175, 180 ps, none miscounted, each first
  correction against the error (1.94, 1.76, 2.57 mV).

- **The whole `.ci/run` over 45 minutes.** The CI run of commit 9392163 (fresh clone, 8 cores)
  took 45.7 minutes: 32.8 for the benches, then 12.7 for the three planted faults. Cause: signoff
  gives each fault's run a third of its cores, two at 8, so the model and divider benches ran two
  corners and then the third (about 6 minutes each); the divider bench ran its two sweeps and its
  power run one after another. Fix: the divider's three runs side by side (5.6 minutes at tt
  against about 10 in that run), and `signoff run -j 9`, three cores to each fault's run, so that
  its three corners run at once. The CI run of commit 01537fd then took 42.0 minutes (benches 32.5,
  faults 9.4).
- **Pump operating point stopped on a singular matrix at ff.** The pump bench's operating point of
  the pump (pump at `vctrl` 0.399 V, ff) gave a singular-matrix warning at the node between the
  bias divider's resistors; gmin stepping then found the point, but a warning fails the run. Fix: a
  `.nodeset` of that node at vdd/2, where the divider puts it.
- **A missing keeper in a static divider cell passed the divider bench.** A planted fault with
  the keeper of a `div23s` cell left out still divided right (one-off divider bench runs), so it
  was not kept as a fault. Cause not established: the bench's slowest clock is 1.5 GHz, and the
  cell without its keeper was not simulated at slower clocks or over longer holds. Fix: the
  divider fault that stands is the swallow term taken from the wrong net, which the bench counts.

- **The settling run stopped at 1.77 ns with the window comparator in the analog top.** The CI
  run of commit 755518c stopped the loop bench at every corner in the settling run's pre-run
  ("timestep too small" at 1.77 ns, tt). The same deck with the trim DAC left out stopped in the
  same place, and with the comparator left out it ran through (one-off runs of that deck, tt).
  Cause: the comparator's high-gain stages, started from `uic` at the settling run's 50 ps largest
  step. Fix: in the settling run, whose logic holds the trim at its preset (the bench's top ties
  `centre_hi` and `centre_lo` low), the comparator stands in as its two input devices' gates on
  `vctrl`; the ten cycles keep it in transistors. The loop bench at tt then met every row in 6.5
  minutes (commit aab8b2a).
- **CI over 45 minutes, and three benches past their time-outs.** The CI run of commit 755518c
  (fresh clone, 8 cores) took 54.5 minutes and stopped the model bench at ff after its 30 minutes
  and the drift bench at tt and ss after their 15. Alone each ran in 8 to 10 and 4 to 7 minutes.
  Cause: the centre and drift benches and the model's temperature points added about a fifth to
  the work, so with `-j 15` every bench ran 2.5 to 3 times slower than alone (the buffer bench 28.5
  minutes a corner, the model 29). Fix: time-outs for that load (model 45 minutes, drift 30). The
  whole run stays over the 45 minutes that CI aims at; cutting it is open.
  The CI run of commit aab8b2a then met every row that ran, and stopped the vco bench at ss
  after its 30 minutes (26.8 minutes in the run before, about 10 alone). Fix: the vco bench's
  time-out 45 minutes too; that change has not had a CI run.
- **The buffer bench simulated each sample's first 2 ns twice.** A 2 ns probe run read each
  mismatch sample's frequency, and the 4 ns run that was judged then started again from the same
  state: a third of the bench's ngspice time (buffer bench alone at tt, commit 95835f7: 9.4 minutes
  of CPU on one core). Fix: the 4 ns run comes first and its first 2 ns are read as the probe was;
  two samples run at once. The same 30 duty cycles as printed, in 6.7 minutes of CPU and
  3.7 of wall (buffer bench alone at tt, commit 907d7c4, schematic).
- **The Gray-crossing fault's patch stopped applying.** The constraints gained the window
  comparator's false path above the Gray count's bound, and the planted fault's hunk no longer
  matched (CI run of commit 755518c). Fix: the patch's context taken from the new constraints.
- **Loop bench 11 to 17 core-minutes a corner, power bench 5.8.** Loop bench runs at tt, ss and ff
  (commit 2945d81, `signoff sim`, this shared machine) took 668, 692 and 1017 s of CPU. Cause: the
  ten cycles' pre-run and the power bench's pre-run each simulated the first 16 to 20 ns of their
  run a second time, calibration ran the second band of the walk whether the walk needed it or not
  (band 6 at ff, whose walk went down to band 2), and at ss each band's first run was too short for
  seven cycles and ran again whole, since the plan's guess of its frequency was 16 % high. Fix: a
  run started in lock sets its own start. It stops just after fb's first edge past 4 ns, puts the
  next fb edge 18 clock periods on (within 1.6 ps at tt), alters the reference's delay and the
  release to suit, and resumes, so no pre-run is needed, and the bench checks that fb came within
  10 ps of where the plan put it. Calibration walks one band at a time with guesses that err low,
  and the settling run leaves out the trim DAC, which the V-to-I's stand-in does not read. The power
  bench takes 4 ps (5.499 mW against 5.509 at 2 ps and 5.511 at 1.5 ps). After: 414, 468 and 563 s
  of CPU for the loop bench, 191 s for the power bench, every row met with figures as before
  within 0.1 ps of static phase error and of hold, 0.07 % of model agreement and 2.4 ps of
  ten-cycle start error, one ngspice run at a time.
- **Looser step control stopped the settling run.** ngspice takes trtol 1 in a deck with XSPICE
  devices unless `xtrtol` is set. The tt settling run stopped with "timestep too small" between 1
  and 65 ns after the release at trtol 4 and 7, at trtol 3 with `chgtol` 1e-15, at trtol 2 with
  ngspice's own `chgtol`, and at trtol 3 with a 100 ps largest step (there at an fb fall, whose
  first 0.1 V passed in one 41 ps step); its pre-run, without PFD and pump, stopped at a 500 ps
  largest step. In a copy of that last run with fb kept from the logic, run with `set ngdebug`,
  the matrix was singular at every retry down to a 1e-22 s step (KLU's numerical rank 388 of 1020 equations), so the run never
  recovered from its first failed step. Fix: trtol 2 with `chgtol` 1e-16 and the 50 ps largest
  step, in the settling run and its pre-run: a fifth fewer steps, with fb edges within 0.3 ps of
  the run at trtol 1 over the whole run at ss and ff. Trtol 3 also ran through at ss and ff (0.6
  ps), and trtol 2 with `chgtol` 1e-15 ran at tt, ss and ff with two fifths fewer steps but fb
  edges up to 1.1 ps off, so neither was taken.

## Model and its bench

- **A noise table that is no white plus flicker noise stopped the model bench at ss.** The pump's
  output noise (both switches on) rolls off above about 20 MHz at ss, where its bias nodes' poles
  filter it, and the fit refused it (88 % off at 100 MHz). Cause: the table ran to 100 MHz for
  every source. Fix: the pump's white level is fitted below 10 MHz, where the loop passes pump
  noise; above it the fit overstates the pump's noise.
- **The device model's noise fails at Vds = 0.** At a bias point where both outputs of a stage
  sat at one voltage (a crossing), `.noise` returned 76 A/rtHz into o0p from the clamp devices.
  Fix: the bias points fall between the stages' crossings, and a point above 10 nA/rtHz is refused.
- **The plan's lock-time budget was below the lock detector's own least time.** The plan budgets
  1 us from the end of calibration, but the detector declares lock only after 4 windows of 64
  reference cycles held, 1.024 us, however fast the loop settles (the model settles in 0.18 to
  0.55 us). Cause: the budget was set before the detector's rule. Fix: none in the design; the
  row's 3 us holds, and 1.024 us is the figure at every ratio.
- **The model held the loop filter at its design values.** The model bench measured the
  oscillator, pump and PFD on transistors at the corner, but took R, C1 and C2 as the design's
  3.6 kohm, 30 pF and 1.9 pF scaled by the corner's resistor and capacitor factors, so a wrong
  part in the filter's schematic (a capacitor off by a decade) moved no model row. Cause: the
  filter entered the model as constants, not from a block simulation. Fix: the bench runs the
  filter as netlisted in `.ac` (preset off, idle pump, vctrl held at the lock voltage through a
  choke), fits R, C1 and C2 to vctrl's impedance, and the model's bandwidth, margin, jitter and
  lock time take the fitted filter. At tt (model bench, schematic, the fix's commit) the fit gives
  3.600 kohm, 30.00 pF and 1.903 pF; bandwidth 9.469 to 10.25 MHz, margin 58.14 to 58.40 deg and
  jitter 3.819 ps against 9.467 to 10.25 MHz, 58.16 to 58.42 deg and 3.819 ps on the design values.
  With C1 set to 3 pF in an uncommitted copy of the schematic, the same bench fitted 3.002 pF and
  gave bandwidth 12.73 to 13.30 MHz, margin 10.66 to 10.93 deg and jitter 6.53 ps: the bandwidth,
  margin and jitter rows all fail.

- **The model's centring path was a form that the design does not have.** The model carried an
  integrating path (a transconductor into a capacitor, then the reference filter's pole) in the
  loop's transfer, the noise transfers and the plant, while the design holds a window comparator on
  vctrl (42/70 and 46/70 of vdd) and a 7-bit trim that the logic steps by one code every 16384
  reference cycles in lock. Cause: the model followed the plan's first form, which the design
  review ("Review of the built specification", D1) replaced. Fix: the model's path is the
  comparator and the stepped trim. The fast loop's transfer keeps no integrator and takes only the
  comparator's input capacitance on C2, and each step is a frequency step at a fixed vctrl whose
  disturbance the model bench prints. At tt (model bench, commit 661bb81, schematic tuning and
  temperature points, the pushing record's supply drift) the supply and temperature ramps lose lock
  in 7 of 14 cases without the path (N = 13, 15 and 17 after 11 to 29 mV of supply fall, N = 18 at
  0.726 V, N = 12, 16 and 18 between 85 and 122 C), counted with the window's edge at the present
  supply (commit 571e4a1, recomputed from that run's records). With the path none is lost, the lock
  voltage keeps 76 mV from the window's edge and the trim stays within codes 37 to 95.

- **The model bench stopped at ss and ff on its temperature points.** `signoff sim ... model` at
  ss and ff (commit 15b0b23, schematic) exited on a TypeError in the temperature points: a division
  of the tuning run's result by a frequency. Cause: the tuning run had come to return its figures
  (frequency and supply current, for the ring's figure of merit) while the temperature points,
  written beside it, still took it for the frequency alone, and the tests' stand-in for the tuning
  run returned a bare frequency. Fix: the temperature points read the frequency from the figures,
  and the tests' stand-in returns figures; the model bench then met every row at ss and ff
  (commit 755518c).

- **The model bench printed its ramp rows twice.** `ramp_losses` and `ramp_distance_mv` were
  printed once for each end of the trim step's estimate, two values under one name (CI run of
  commit aab8b2a: "6 values" for three corners), which the datasheet's filler refuses. Cause: the
  rows were written inside the loop over the two ends. Fix: each row printed once, the losses
  summed and the nearest approach taken over both ends; a test that no figure is printed twice.

- **The bias lines' gains moved by a sixth between two runs of one deck.** The model bench's
  injection runs read each bias line's mean over whole ring cycles, but summed the samples between
  the first and last edge and divided by the time between those edges, so the mean read low by up
  to two time steps over the span, of the line's voltage (up to 0.3 mV of 0.32 V at 1 ps). The gains
  come from 0.7 mV and 30 uV moves of those means, so two tt runs whose only difference was vbf's
  start in the seventh digit gave 15.5 and 13.3 GHz/V from vbn and -47.9 and -56.1 GHz/V from vbp
  (model bench at tt, schematic, commit 2945d81 and a rerun of its decks). Fix: the mean is taken
  over the window exactly, its ends read between samples; the same two runs then give 13.94 and
  13.94 GHz/V and -56.20 and -56.21 GHz/V.
- **The impulse sensitivity at ff left its peak unsampled.** The kicks were spaced 4 + 1/32 cycles
  of 4.5 GHz, so that each fell 1/32 of a cycle later in the ring's phase, but at the lock voltage
  that the tuning runs (1 ps steps) gave, the kick runs' ring (0.5 ps) ran at 4.4956 GHz at ff. Over
  129 cycles the phases drifted by 0.13 of a cycle, and 0.25 to 0.41 of the cycle, where Gamma
  reaches -2.3, had no kick: Gamma's rms read 1.066 and its mean -0.358 (model bench at ff,
  schematic, commit 2945d81), against 1.111 and -0.378 from 48 kicks spaced by the ring's own
  period. The ring's jitter term moved less, 3.386 against 3.400 ps, since the noise weights the
  sensitivity at the bias points. Fix: the kicks are spaced by the ring's period as the run without
  injection shows it at the kick runs' step, and the train is 41 cycles long.
- **The ramp rows fed on an earlier design's pushing and on the plan's trim step.** The model
  bench's supply ramp took each band's pushing from the pushing record (commit f6f9c32, before the
  six-fold ring, the junction areas and the present V-to-I and trim), and both ramps took the trim's
  step at the plan's 0.50 and 0.65 % of f, never measured (design review G1). At tt the record gave
  1.73 to 1.80 /V for bands 3 to 5 where the present ring measures 1.21 to 1.27 /V (vctrl held,
  the V-to-I's filtered bias settled at each supply), and the trim's step over the codes the ramps
  reach (40 to 92) measures 0.55 to 0.76 % of f, 0.64 % at the preset. Fix: the bench runs the
  calibrated bands at Vmid at both supply ends and the V-to-I with its DAC at sampled codes in
  operating points, and the ramps take the pushing and the measured least and greatest steps from
  them. The rows held on the new inputs: no loss of lock, and 76.0 mV from the window's edge (model
  bench at tt, schematic, commit 4ff517c) against 76.0 mV on the record and the estimate.
- **The model bench read 311 ps of jitter at ff.** With the kick runs started at 1 ns, the bias
  points came from an earlier cycle, and at one of the sixteen (ff, phase 14.5/16) `.noise` gave
  3.6 nA/rtHz into o0p, 180 times the others' median, all of it the drain resistance's noise of one
  cross-coupled device of stage 0, whose Vds passed zero there (model bench at ff, schematic, commit
  4ff517c). The 10 nA/rtHz ceiling let it through. Moving every held node by 0.5 mV cleared it, so
  the failure sits on a knife's edge, and the earlier design's runs had missed it by chance. Fix: a
  point ten times the median or more is refused, and the sixteen points are taken again a quarter
  of their spacing aside; at ff the bench then reads 4.18 ps, the ring's term 3.40 ps.

- **The model bench stopped at ss on the ring with the pair at the clamp's size.** The flicker
  weighting refused a bias point ("the difference's noise is not consistent with the nodes' own",
  whole run of commit f296ec2): one cross-coupled device put 7.2e-11 A/rtHz into o0p and 2.4e-24 into
  o0n, and with the densities printed to ten digits the excess of the squares, over so small a
  product, read as a correlation of -414. Fix: the check allows the densities' printed digits
  (1e-6 of their squares), so a node that takes almost none of a device's noise passes and adds no
  weight, while a difference larger than the two nodes' sum still fails (`tests/test_model_bench.py`).

## Logic

- **Register write lost just after reset.** The logic bench's first out-of-band run released the
  loop at N = 18 instead of flagging N = 26. Cause: the bench wrote NDIV while the reference
  domain's reset synchronizer still held the register block. Fix: none in the logic, since the
  synchronizer is what makes the release safe; software waits two reference cycles after reset
  (register table), and the bench waits three.
- **Gray-to-binary loop refused by Yosys's own reader.** A function with a down-counting loop went
  through `read_slang` but not `read_verilog -sv`. Fix: each binary bit is the parity of the Gray
  bits from its own position up, so either front end takes the logic.

## Supply pushing and the dual-delay comparison

- **A slow supply drift within the specification's range takes the lock voltage out of the
  control window.** The pushing bench (`make pushing`, commit f6f9c32, schematic) gives a settled
  pushing of 1.2 to 1.65 times the tuning gain, so after calibration the loop moves vctrl by that
  much per volt of supply drift. At the 4.5 GHz lock point vctrl reaches the window's bottom after
  33 mV of slow supply rise at tt (band 6, 0.385 V) and 27 mV at ff (band 4, 0.396 V), and at the
  3.0 GHz lock point at ss it reaches the top after 22 mV of fall (band 4, 0.477 V), against the
  supply's ±5 % (33 to 37 mV). Cause: the V-to-I's fixed legs, about 80 % of the band current,
  mirror (vdd − Vgs)/Rref, which moves by about 4 /V, chosen so that the band current keeps the
  resistor's temperature coefficient, and calibration places the lock voltage anywhere in the V1..V2
  span. Fix: none made yet. Either a fixed current that does not follow the supply (a Vgs/R or
  beta-multiplier reference, its temperature coefficient then set anew), or a recalibration that
  the logic starts when vctrl nears the window's edge. Ripple above the bias filter's 8 kHz is
  not affected: held, the pushing is −0.21 to 0.32 of the frequency per volt.
- **The dual-delay bench's polarity check met a singular matrix.** The operating point of one
  ring_stage with its loads crossed stopped on "singular matrix" at the V-to-I's enable node, from
  the V-to-I's usual hint, while the same deck with the loads at the inputs' polarity went through.
  Cause: Newton's start, not the circuit (the V-to-I is identical in both decks). Fix: the second
  deck starts from the first deck's V-to-I nodes by `.nodeset`, with gmin stepping from there.

## Junction areas

Junction areas and perimeters from each device's fins (7 nm fin by 34 nm of diffusion, the ASAP7
PDK Design Rule Manual, sections 3.3 and 3.4) were put on both device symbols and on the divider's
hand-written devices (commits 6899ad8 and 9ae817f), and every bench below was run on them. With them
the ring first missed the locked range rows at ss and at ff and the jitter row at tt, so they were
held back for a time. Each ring output of the first ring carried 248 fins of diffusion, the head's
drain `t` 640 (head 384, skewed loads 128 + 128) and the tail's drain `s` 256 (tail 128, inputs
64 + 64). The figures in the failures below are from those trees, named by commit; the fix is the
last item.

- **The ring ran faster, not slower, with junction capacitance.** The vco bench at tt (schematic,
  20 fF delay capacitors) moved band 0's bottom from 1.736 to 2.305 GHz and band 7's top from 6.398
  to 7.478 GHz, the worst overlap from 6.95 to 5.91 %, the gain linearity from 6.7 to 12.4 %, and the
  nodes' high level fell from 0.39 to 0.35 V at the same supply current. At tt, 125 C, 0.665 V the
  band 0 start-up checks all failed, on the bench's 0.3 V amplitude test rather than on any
  common-mode state. Cause: the capacitance at `t`. The head is a current source into `t`, and
  between edges it charges `t`'s capacitance. When stage k-2 turns a skewed load on, that charge
  reaches the rising output through the load's channel, faster than the head current alone would
  bring it. The edge then follows the load's on-resistance into the node rather than the head
  current, so the ring speeds up, its frequency follows the band current more weakly (the bands'
  spread narrows) and the swing is cut before the clamp reaches its level. One-off runs of the vco
  bench's tuning deck, tt, junction areas or a plain capacitor on some nets only:

  | junction areas on | band 0, window bottom (GHz) | band 7, window top (GHz) | high level, band 0 (V) |
  |---|---|---|---|
  | none (the design before) | 1.736 | 6.398 | 0.390 |
  | every device | 2.305 | 7.478 | 0.348 |
  | the output nodes only | 1.361 | 5.071 | 0.393 |
  | `t` and `s` only | 3.509 | 10.818 | 0.344 |
  | `t` only | 3.501 | 10.787 | 0.345 |
  | `s` only | 1.789 | 6.563 | 0.391 |
  | none, 20 fF on `t` | 3.273 | 9.909 | 0.346 |
  | none, 20 fF on `s` | 1.818 | 6.653 | 0.391 |

  On the outputs alone the junctions slow the ring by about 22 %, as expected. On `t` alone they
  double its speed in band 0, and a plain 20 fF capacitor on `t` does nearly the same, so the
  diodes' own behaviour plays no part. `s` moves the ring by 3 %. In band 0 the skewed load's current
  peaks at 111 uA against the head's 93 uA without areas (the devices' own capacitance at `t`), and
  at 188 uA with the junctions on `t`. In band 7 the figures are 545 and 817 uA against 450 uA.
  Fix: the delay capacitors `Cla` and `Clb` from 20 to 24 fF, so the output nodes hold more charge
  against `t`'s. The junction capacitance at `t` stays, since the head's width is set by its
  headroom at ss.

- **The jitter row missed with the junction areas.** The model bench at tt on the ring of 24 fF
  delay capacitors (run on the tree of commit 10da10f, model estimate) gave 5.56 ps against the
  locked 5 ps row: ring devices 5.16 ps against 3.23 ps before the areas, V-to-I 1.94 ps. Cause: the
  ring's impulse sensitivity doubled (rms 0.38 to 0.77, mean -0.07 to -0.26, so more flicker is
  also upconverted), while the node's charge swing grew only from 8.3 to 9.7 fC (node 35 to 48 fF,
  amplitude 0.235 to 0.201 V), so the phase that a unit of injected charge moves rose by 71 %
  where the larger node should have cut it. Likely the same cause as above, not run down: the
  rising edge follows `t`'s charge through the skewed load rather than the node's own current. Fix: the ring scaled, every fin and the delay capacitors together, with the V-to-I
  unchanged. Model bench at tt, schematic:

  | ring | jitter (ps) | ring devices (ps) | V-to-I (ps) | ring and V-to-I (mW) | run |
  |---|---|---|---|---|---|
  | head 384 fins, 24 fF | 5.56 | 5.16 | 1.94 | 1.33 | tree of 10da10f |
  | head 768 fins, 48 fF | 4.29 | 3.67 | 2.09 | 2.13 | commit e3df9d3 |
  | head 768 fins, 48 fF, tail 512 fins | 4.09 | 3.55 | 1.89 | 1.77 | scratch tree |
  | head 2304 fins, 144 fF | 2.81 | 2.12 | 1.69 | 5.32 | commit 156485b |

  The ring's term falls as the square root of its size. The row with the tail at twice the head's
  ratio is the cheaper direction per milliwatt (the falling edge speeds up and the V-to-I's vbn path
  moves the frequency half as much), but it also moves every band up by about one band, so it would
  need the range rows re-run at the crossings. It was not pursued.

- **The range missed at ss and at ff with the junction areas.** The vco bench (schematic) on the
  ring at six times its first size (commit 156485b): at ss (125 C, 0.665 V) band 7 reaches
  4.430 GHz at the window's top against `range_high`'s 4.5 GHz, and 4.350 GHz at V2, so no band
  holds 4.5 GHz; at ff (-40 C, 0.735 V) band 0 starts at 3.147 GHz against `range_low`'s 3.0 GHz,
  and 3.231 GHz at V1, so no band holds 3.0 GHz. The crossings hold (4.818 GHz at ss, -40 C and
  2.303 GHz at ff, 125 C, 0.665 V), and so do the overlaps. The ring with 24 fF delay capacitors,
  before the scaling, misses at ss the same way (4.417 GHz, band 7 at V2 4.337 GHz; tree of commit
  10da10f), so the scaling is not the cause. Cause: the oscillator's frequency now falls with
  temperature. At ss band 7's top is 4.818 GHz cold and 4.430 GHz hot, where before the areas it was
  4.653 and 5.029 GHz (sign-off run of commit 096c04e). The nominal corners pair slow devices with
  125 C and fast devices with -40 C, so they have become the range's extremes, which the crossings
  were before. From band 7 at V2 at ss to band 0 at V1 at ff the bands span 1.35 times, and 1.5
  times is needed. The delay capacitors cannot close that gap, since they move both ends the same
  way and the bottom more (20 to 24 fF lowered band 0's bottom by 18 % and band 7's top by 13 % at
  tt). Not fixed: the bands must span about 11 % more between those two corners, from the
  V-to-I's legs or from a stage whose frequency follows its current more closely. It stays open,
  and the model bench cannot run at ss (no band for N = 18) or at ff (none for N = 12).
  One-off runs of the vco bench on scratch trees, the skewed loads changed alone (the rest as
  commit 156485b): at 1536 fins band 7's top at ss fell to 3.997 GHz (4.667 GHz at -40 C); at 384
  fins it rose to 4.535 GHz (4.764 GHz at -40 C) and band 0's bottom at ff fell to 3.052 GHz, so
  `range_high` at ss is met and `range_low` at ff misses by 1.7 %. Band 7 at V2 at ss is 4.460 GHz
  and band 0 at V1 at ff 3.128 GHz there, a span of 1.43. Wider loads make the temperature coefficient
  more negative and narrower ones less, so narrower loads are the next step to try,
  with the head's headroom at ss, the jitter and tt to be run again on them.
  The gain linearity row, pending, moved from 6.7 to 9.7 % to 11.2 % at tt, 10.2 % at ss, 13.4 %
  at ff, 8.8 % at ss, -40 C and 10.3 % at ff, 125 C, 0.665 V (same runs).
- **Band 0 start-up runs read as failures at ff, 125 C, 0.665 V.** The vco bench's crossing run
  on commit 156485b counted all five band-0 patterns as failed. Every one oscillates differentially
  at the band's frequency (2.57 GHz) in every stage, with a differential amplitude of 0.298 V against
  the bench's 0.3 V threshold. Cause: the junction capacitance cut the clamped swing (the smallest
  amplitude is 0.288 V there). Not fixed: the row `vco_cm_start` is judged at the nominal corners,
  where it is met, and the start itself is sound.

- **Fix: narrower skewed loads and a reference current that rises with temperature** (commit
  3f30b08, junction areas on every device, the ring at six times its first size). The skewed loads
  at 384 fins, half the six-fold 768, cut `t`'s diffusion; the V-to-I's reference diode at 6 fins
  with Rref 197 kOhm sits under its zero-temperature-coefficient density, with the fixed legs' fins
  tripled and the trim's resistors scaled by the same 197/125, so the band current rises with
  temperature against the ring. The vco bench (schematic) then met every range, overlap and
  start-up row at the three corners and both crossings: band 7 at the window's top 4.849 GHz at ss
  (4.774 at V2) and 4.813 GHz at ss, -40 C; band 0 at the bottom 2.835 GHz at ff (2.923 at V1) and
  2.545 GHz at ff, 125 C, 0.665 V; 1.789 and 6.632 GHz at tt; worst overlap 6.17 % (ff, 125 C,
  0.665 V), worst V1..V2 overlap 2.10 %; smallest swing 0.297 V (ff, 125 C, 0.665 V) with no
  start-up failure. The model bench (model estimate) gave jitter 2.93 ps at tt and 2.11 ps at ss
  against the 5 ps row and the 3.5 ps stretch row, bandwidth 10.73 and 9.27 MHz, phase margin 57.8
  and 57.7 degrees, every window-end, ramp and centring row met. Ring and V-to-I take 5.26 mW at
  4.5 GHz at tt (5.39 at ss, 4.25 at ff; vco bench). Not run on this commit: the model bench at ff,
  the drift, centre and power benches; the linearity row stays missed (13.1 % at tt, 12.1 % at ss,
  12.9 % at ff, worst in band 7 at V2).
- **Narrower skewed loads starved the head at ss.** On the six-fold ring, loads of 256 or 192 fins
  lost band 7's current at ss: the head's drain `t` rose to 0.556 V against the 0.665 V supply
  (one-off tuning decks on the vco bench's deck builders, schematic). Cause: the head's
  source-drain headroom at band 7. Fix: 384 fins, the narrowest that keeps it.
- **A lower-density reference collapsed the tuning range at ss.** With the reference diode and the
  fixed legs at three and four times their fins but the leg switches unchanged, the worst overlap
  at ss fell to 2.3 % (same decks). Cause: the switches' drop, shared with the tuning legs,
  degenerated the legs and cut each band's tuning. Fix: every leg switch at twice its leg's fins.
- **A rising reference cut the overlap at the hot corners.** With the diode at four times its fins
  the worst overlap at ss was 4.92 % (same decks). Cause: at 125 C the fixed legs carry more of the
  band current, so the tuning legs' share, and each band's span, shrink. Fix: three times (6 fins),
  with the two lowest steps made larger to lower band 0 at ff.
- **The divider's own devices carried no junction areas.** The range extension and the fb buffer
  (12 devices) are written by hand in the divider's SPICE level, which the symbols' areas do not
  reach, and the netlist test reads only the cells that xschem netlists. Fix: the same areas and
  perimeters a fin written on each of them (commit 9ae817f).
- **The buffer bench stopped at ss: the ring no longer reaches 4.5 GHz there.** At ss (buffer
  bench, schematic, commit fab01cf, 24 fF delay capacitors) the nominal chain gave 4.417 GHz in band
  7 at the window's top (0.513 V), inside the bench's 2 % tuning tolerance, and seed 19's offsets
  left it at 4.195 GHz in band 7 at the top, past the 5 % that a sample may lie off, so the bench
  stopped after 18 of its 30 seeds (duty 48.80 to 50.57 %, nominal 49.48 %) and printed no duty row.
  Cause: the ring's range at ss, not the D2S or the buffer; band 7's top at ss was 5.03 GHz before
  the junction areas (vco bench, sign-off run of commit 096c04e). Fix: none in the output path; the
  duty row at ss waits on the ring's range there, which the oscillator's range row judges. The
  power bench at ss (no row there; commit 8d1a9bc) stopped on the same cause: band search found band 7
  spanning 3.627 to 4.337 GHz over V1..V2.
- **The pump bench stopped at ss on a singular matrix.** Its DC sweeps of the up and down currents
  (pump bench, ss, commit 9ae817f) warned "singular matrix" at `xcp.dum` and an internal node of
  `Nsdd`, which the bench refuses, so it printed no pump row at ss. Cause: Newton's start, not the
  circuit. The warning comes only with `Nsdd`'s junction areas and from the bench's first guesses
  (`dum` 0.38 V, `nn` 0.3 V). In scratch copies of the deck the 16 sweeps' currents with and without
  those areas agree within 1e-7, and a first guess of `nn` at 0.25 V, or of `dum` at the sweep's
  first point, gives no warning. Fix: none in the pump; the bench's first guesses, open.

### The blocks around the ring, with the junction areas

Runs of `signoff sim` on the tree of commit 95835f7 and its successors (schematic, each note names
its commit); the ring and the V-to-I are as that commit left them.

- **Devices that the benches write themselves carried no junction areas.** The divider bench's
  clock and load gates, the vco and drift benches' D2S loads, the logic's input gates in the centre,
  drift and centring decks, the model bench's V-to-I gate and divider stage, the window comparator's
  stand-in and the kit's inverters that the settling run copies (about 30 devices) had `l` and `nfin`
  only. Cause: the symbols' areas reach the netlisted cells alone, and the netlist test read only
  those. Fix: the symbols' areas and perimeters a fin on every such line, and on the kit's cells as
  the loop bench copies them (a kit device without `nfin` is refused); a test reads every device
  line of the benches' scripts and SPICE files and the copied kit cell (commit c39a189).
- **The pump bench's DC sweeps met a singular matrix at ss.** Every one of the 16 sweeps, and the
  down direction's first point in the seeds' start deck, warned at `xcp.dum` and `Nsdd`'s thermal
  node (pump bench, ss, commit 9ae817f; scratch decks on commit c39a189). Cause: Newton's start, not
  the circuit (the earlier note above): the bench's first guess of `dum` at 0.38 V, where each sweep
  starts at 0.303 V. Fix: `dum`'s first guess at the sweep's first
  point, which the follower holds it near. Scratch decks at tt, ss, ff, ss -40 C, ff 125 C 0.665 V,
  tt 125 C and tt -40 C gave no warning in the whole sweep or the start decks at codes 0, 4 and 7
  (a guess of `nn` 30 mV under the sweep's start warned at tt 125 C). Under signoff at ss (commit
  44d5916) the sweeps and the 30 seeds ran clean: mismatch 0.92 %, worst seed 4.83 %, leakage
  1.44 ps, dummy node 11.7 mV.
- **The pump bench still stops at ss, on the ring's range.** After its pump rows it found band 7
  reaching 4.5 GHz at 0.512 V, over V2 (0.494 V), and stopped before the lock deck, so the spur and
  the worst seed's static error are not measured at ss (commit 44d5916). Cause: the ring's range at
  ss (above, "The range missed at ss and at ff"); the PFD and pump play no part. Fix: none here.
  The buffer bench, whose tuning allows 2 %, ran at ss on the same ring: band 7 at the window's top
  (0.513 V), 4.507 GHz, duty 48.73 to 50.62 % over its 30 seeds (commit 9dc21de).
- **The PFD's reset pulse was 102 ps at ss.** With the junction areas the pulse was 54, 73 and
  102 ps at ff, tt and ss (pump bench at ff, commit 261b338; a scratch deck of reference buffers,
  PFD and pump gave the same and 84 ps at ss -40 C), against the plan's 40 to 80 ps. Cause: the
  junction capacitance on every node of the reset loop slowed it by 26 to 32 % (43, 56 and 77 ps
  before the areas, "Compact PFD" above), and the pulse spreads 1.8 to 1.9 times from ff to ss
  whatever its delay, so 40 to 80 ps leaves only a few picoseconds at each end. Fix: the delay inverters at 20 and 40 nm (from 80 and 60 nm):
  42.1 ps at ff and 55.9 ps at tt (pump bench, commit a5e9ba6), 77 ps at ss, 66 ps at ss -40 C and
  54 ps at ff 125 C 0.665 V (scratch deck); both inverters at 20 nm gave 40 ps at ff. The worst seed's
  static error moved from 4.31 to 3.37 ps at ff and the spur from -47.94 to -47.91 dBc.
- **fb_clk was timed at a clamped maximum that the ring no longer holds.** The logic's constraints
  took fb_clk at 9.53 GHz over 8 (839 ps); the divider bench at ff measured 10.803 GHz with the
  junction areas (commit c39a189). Cause: the ring's speed-up with the areas (above). Fix: fb_clk at
  740 ps with a 185 ps high time, from the same run's fb high time at N = 8 (171.9 ps at 11.884 GHz).
  The routed block meets it: worst setup slack 0.326 ns, on fb_clk's counter (0.427 ns at 839 ps),
  hold 0.020 ns, no routing violation (flow bench, commit 9dc21de).

- **The stretch jitter missed at ff: the cross-coupled pair held the charge on a node.** The model
  bench at ff (CI run of commit 9524b73, an estimate) gave 4.04 ps against the 3.5 ps stretch row:
  ring devices 3.39 ps at a figure of merit of -145.8 dBc/Hz, against -154.9 at ss. Cause: the
  ring's impulse sensitivity at ff was three times that at ss (rms 1.07 against 0.35), with peaks
  of 2.2 while the output sits at its top. The 144-fin pair, 1.5 times the clamp, regenerates the
  difference between a stage's outputs, so charge that lands on a node there is held, and grows,
  until the stage's next edge, where the clamp would have taken it. Tried: the pair at 96 fins,
  the clamp's size, with the delay capacitors from 144 to 167 fF so that band 0 starts at ff where
  it did. In the CI run of commit 30b6984 the model bench gave 3.24 ps at ff, 2.60 at tt and 1.90
  at ss (ring 1.69, V-to-I 2.69 ps at ff), but the pump bench did not finish within its 30 minutes
  at ss and ff: its lock deck (the ring in transistors) ran on past 20 minutes (cause not run
  down). The V-to-I at twice its size (every current path's fins doubled and its resistors halved,
  the trim DAC with it) cut its term to 1.9 ps at ff and 1.3 ps at tt, but in the CI run of commit
  5fc7195 the drift bench's operating point failed at ff, -40 C, 0.665 V in band 6 after its
  retries (a .nodeset from band 5 did not help) and the loop bench at ff stopped on a
  co-simulation time reversal at 0.5 ns (cause not run down). Both changes were taken back out:
  the ring and the V-to-I are as in the CI run of commit 9524b73, and the stretch row stays open.
  Runs of the model bench's own steps on the netlists of the CI run of 9524b73 with the cells
  edited (schematic, estimates; jitter in ps); the first row is that CI run, which the same steps
  gave again:

  | cross-coupled pair, delay capacitor | V-to-I | ff | ff ring | ff V-to-I | tt | ss |
  |---|---|---|---|---|---|---|
  | 144 fins, 144 fF | as built | 4.04 | 3.39 | 2.13 | 3.07 | 2.14 |
  | 96 fins, 144 fF | as built | no lock at 3.0 GHz: every band 18 % faster | | | | |
  | 96 fins, 192 fF | as built | 2.69 | 1.67 | 2.00 | | |
  | 96 fins, 168 fF | as built | 3.24 | 1.70 | 2.68 | | |
  | 72 fins, 210 fF | as built | 2.64 | 1.29 | 2.21 | | |
  | 72 fins, 178 fF | as built | 2.76 | 1.34 | 2.32 | 2.48 | 1.88 |
  | 96 fins, 167 fF | twice | 2.63 | 1.67 | 1.93 | 2.11 | 1.61 |

  The pair at 72 fins failed the start-up check: at ss, -40 C, 0.665 V band 7 started into the
  common-mode oscillation from both 90-degree patterns (vco bench at that crossing, on an
  uncommitted tree, cm_start 2). Start-up runs of
  those two patterns alone found the edge between 78 fins (fails) and 84 (starts), so 96 keeps 14 %.
  Fix: the pair at 96 fins with 167 fF again, once the pump bench's lock deck held the ring as a
  latch (Phase detector, pump and filter). In the sign-off run of commit 59544b8 the model bench gave
  3.05 ps at ff (ring 1.68, V-to-I 2.46), 2.46 at tt and 1.90 at ss, and every row held, the
  start-up rows at both crossings among them.

## Rows missed after three attempts

- **`vco_kvco_linearity` (project row, at most 6 %): missed at every corner.** Best figures, sign-off
  run of commit 01537fd (schematic, vco bench): 6.72 % at tt, 9.70 % at ss, 8.60 % at ff, and 11.64 %
  at ss, -40 C. Attempts, each with its runs above: (1) the first ring's V-to-I with a 192-fin and
  then a 256-fin head ("ss, band 7, with a 64-fin head", Ring and V-to-I): 6.14 % at ss, and 5.6 % at
  ss against 6.2 % at tt with 256 fins, so one head size could not serve both corners; (2) the
  redesigned V-to-I with small degeneration ("Kvco linearity 20 % with small degeneration", V-to-I
  redesign): 20.4 % at tt; (3) the degenerated PMOS compensator on `vctrl`, a 192-fin cascode and
  less tuning gain (same note): 6.3 to 6.7 % at tt, 8 to 12 % at ss and ss, -40 C. Analysis: at ss
  the local gain at V1 is 8 to 12 % under the secant because the tuning NMOS and its compensator are
  both near threshold there; elsewhere the gain at V2 is about 6 % under it as the tuning NMOS nears
  triode. One compensator size moves the two ends in opposite directions. The next step would be a
  change of plan, not of sizes: V1 raised about 30 mV on the ladder, with the filter and the logic's
  taps changed to match. What the miss costs: calibration measures the V1..V2 secant, so the gain
  at the lock point differs from the calibrated one by up to the row's figure; the bandwidth and
  margin rows, which the model judges with the local gain of the parabola through V1, Vmid and V2
  at the lock voltage, are met at every corner.

## Logic flow

- **The reset's crossing bound failed by 753 ps before placement.** The first constraints bounded
  rst_n to fb_clk's reset synchronizer by one fb period (839 ps) with `-ignore_clock_latency`, and
  the synthesised netlist's check at the slow corner gave -752.5 ps. Cause: a bound from an input
  port counts from the SoC's register, so it carries the port's 1600 ps input delay. Fix: the bound
  is the SoC's budget plus one fb period (2439 ps); the routed block
  meets it with 599 ps to spare at slow (flow bench, commit 1d5d4d6).
- **Input delays fell on the read-data outputs.** A `reg_*` pattern for the SoC's inputs also named
  `reg_rdata`, and OpenSTA refused an input delay on each of its 16 bits (STA-0440). Fix: the
  inputs are named `reg_addr*`, `reg_wdata*` and `reg_we`.

## Centring cells

Figures from one-off operating points of the V-to-I and the trim (schematic, ngspice) and from the
centre bench (`signoff sim signoff/klockring.toml centre`), as each note says.

- **The preset code gave 6 % more reference current than the single resistor.** With Rref at 35k
  and 1.5 MΩ DAC units, code 64 gave 15.47 µA at tt against the 14.57 µA of the former 14k Rref
  (the note beside Rref said 16 µA; it was stale). Cause: the former Rref hung from vde, 26 mV under
  vdd behind the 4-fin enable switch, while the DAC's branches hang from vdd through switches that
  drop about 1 %. Fix: both resistors sized on the measured current: Rref 125k and a 1.15 MΩ unit
  give 14.56 µA at tt. The enable switch's drop moves with the corner and the DAC's does not, so
  code 64 gives +3.5 % at ss and −1.4 % at ff against the former reference.
- **The trim's steps compressed and its range fell short.** With Rref at 35k (40 % of the preset
  conductance) the steps fell from 0.96 % of the preset current at code 0 to 0.40 % at code 127,
  and the range was +30 % and −48 % at tt (+25 % at ss). Cause: each branch carries
  (vdd − vr)/R, and vr, the reference diode's Vgs (about 8.5 kΩ small-signal against 14 kΩ of
  source), rises with the code. Fix: Rref holds 1/8 of the preset conductance and the DAC 7/8, so
  code 127 switches in 1.86 times the preset conductance: +42 % and −80 % at tt, steps 1.89 % to
  0.52 % (centre bench). A binary code whose preset is code 64 can never reach twice the preset
  conductance, so the range up stays under about +45 % at tt with this structure.
- **The comparator's DC sweep and slow ramp stopped at its switching point.** A `.dc` sweep of
  vctrl (0.2 mV steps) and a 20 µs ramp at tt, 0.665 V stopped on "timestep too small" where lo
  switched, and operating points within about 0.3 mV of either threshold failed at random (4 to 15 %
  of them; 15 of 34 at ff, 0.735 V), every node NaN. The same points converge from another start. Cause: Newton's steps,
  not the circuit: the BSIM-CMG model compiled with OpenVAF limits no step, and the two stages'
  gain sends Newton from the last solution to 1e41 V. Fix: the bench finds each threshold by
  bisection of operating points, tries a failed point again 0.3 and 0.6 mV aside after an
  operating point at the bracket's end, and accepts only as many failed points as the searches
  marked; gmin stepping from the start (`noopiter`) halves the comparator runs. In the DAC's deck
  a failed point is run again by gmin stepping from the start; at ss, −40 C codes 64 and 127 still
  failed twice while the band code was left at 7 (every leg on), and pass with band 0, which the
  reference current does not depend on.
- **The DAC's deck failed whole where its last point failed.** With the combined ends added, the
  deck's last point (ss, 0.735 V, -40 C, code 127) failed twice, and ngspice in batch mode then
  exits 1 and prints "incomplete or empty netlist". Fix: a point that fails twice runs again alone
  from a transient start, and the deck ends on the corner's own preset.

## Drift bench

- **The V-to-I's DC sweeps stopped part-way.** A `dc` sweep of vctrl at code 64 (tt models,
  0.70 V, -40 C, band 0) stopped at 0.535 V going up ("timestep too small", trouble at `b0`), and
  at 0.665 V, -40 C codes 104 to 127 stopped at 0.485 to 0.525 V; swept downward the first case
  passed and other bands stopped instead. KLU, smaller pivots, tolerances and more iterations did
  not cure it. Cause: Newton loses the circuit from one point to the next (singular-matrix warnings
  at off compensator nodes such as `xvtoi.w3` and at the devices' thermal nodes); where both
  directions ran they agree, so the circuit has one solution there. Fix: the V-to-I from its
  operating point with vctrl ramped at 0.32 V/us in a transient, whose time steps never lose it
  (half the rate moves the current under 0.01 %).
- **The ramp started with `uic` stopped at its first time point.** With vbf set by `.ic` and every
  other node at zero (2 ns largest step), ngspice stopped 21 ps in at tt, 25 C. Fix: each ramp starts
  from ngspice's operating point at its first vctrl, vbf included; a deck whose operating point fails
  runs again with the hints of the V-to-I's start (enb low, 500 iterations), which the code-64 deck
  at tt, -40 C needs.
- **The walk one code a deck broke the bench's budget.** One deck for every code the centring path
  visits (up to 45 codes from 64 at tt, 0.665 V) took 1030 CPU-s and 650 s wall at tt, against 15
  CPU-minutes and 8 minutes at two workers. Fix: the walk's end from a probe 8 codes on, the
  slope's prediction and interpolation inside the bracket (3 to 6 codes a point), held equal to the
  one-code walk by the tests on lines, a curve, both range ends and a start past the sweep; tt then
  took 714 CPU-s and 406 s (`signoff sim ... drift --corner tt`, commit b9d4efc).
- **The comparator's DC sweep stopped at its lower switch at ss, 0.665 V, -40 C.** The sweep
  stopped at vctrl 0.3996 V ("timestep too small"); from zero, Newton found no operating point at
  0.3970 V or at 0.3989 to 0.4000 V, and a transient from zero stopped 0.17 ns in at that bias.
  From a solved neighbour on the same side each point converged at once (0.3989 V with lo high,
  0.3996 V with lo low). Cause: the cell's gain at its switch (a weak-inversion first stage, about
  70 from vctrl to `ol`, then two more stages), where Newton from zero lands on neither side. Fix:
  where the sweep stops, the thresholds come from operating points bisected to 0.1 mV, each
  started from the solution at the nearer end of its bracket (0.3991 and 0.4371 V there, in 4 s).
- **The trim's range is nearly used up at ff, 0.665 V.** With the supply moved from ff's 0.735 V
  to 0.665 V (-40 C), the centring path settles N = 15 at code 126 and N = 13 at 124 of 127 (drift
  bench, ff, commit 8208b75, schematic); the rows hold (57.0 mV), but the plan asks for the drift at
  a fixed vctrl plus 25 %, and this leaves one code. Cause: the fixed legs mirror (vdd - Vgs)/Rref,
  so the 70 mV fall from ff's own supply, the largest move of any corner, needs 20 to 62 codes up
  from 64 (ss, -40 C reaches 112, tt, 0.665 V reaches 103). Fix (open): more range in the trim DAC
  (an eighth bit, or a larger unit with the preset moved to keep the step), or fixed legs that
  follow the supply less.
- **Near-repeated points bent the ring map.** At tt the three spread points (bands 1, 4 and 7 at
  Vmid) fell 0.4 % and 0.02 % from two of the eight points placed over 2.4 to 5.3 GHz, and the
  monotone cubic took its slope at the closer pair from their noise. Leaving the repeats out moved
  the calibrated lock voltage of N = 16 by 0.9 mV. An extra point aimed exactly at the edge that a
  target needs did the same at tt, -40 C, where it landed 0.02 % inside and a second one followed
  0.03 % from it. Fix: the map's points fill the gaps between those already run, no more than 20 %
  apart in frequency, and an extra point is aimed at the end of the map's span, 5 % past the targets.
- **The ring map's first points ran short and ran again.** The spread points' run length came from
  a guess in proportion to the band current, while the frequency rises about as its 0.75th power,
  so the fastest ones showed too few cycles and ran a second time (tt band 7, ss bands 4 and 7,
  about 10 s each). Fix: each point is guessed from the nearest point already run, as the square root
  of the current above it, which stays under the ring's frequency.
- **A ramp deck with one failed operating point ran again whole.** At tt, -40 C the code-64 deck
  failed at band 6 and ran three times (44 s for eight ramps), and at ss, -40 C a deck of four ramps
  at code 72 ran five times. Fix: the ramps of a step run in one deck, and from a failed deck the
  ramps that reached their end are kept when its log shows only failed operating points, each of
  which leaves its ramp without data. The others run again with the next start.
- **Band 7 at code 67 found no operating point at ss, 0.665 V, -40 C.** The walk reached it once the
  map's points moved, and every start failed (without and with the hints, vctrl lifted by up to
  80 mV), with NaN at the band inputs. Lifted by 120 to 180 mV with the hints, the operating point
  converged and the three ramps agree within 0.0002 %. Fix: a start lifted by 150 mV, tried last.
- **The combined supply and temperature ends found no operating point.** At tt, 0.735 V, -40 C the
  comparator's sweep and its operating point from zero failed at the sweep's first point; at ss,
  0.735 V, -40 C the V-to-I failed at band 7, code 48 from every hint and lift, and the centre
  bench's trim DAC at code 127 twice. Transient starts from every node at zero settle there (the
  comparator in 10 ns at 3 ps steps, the V-to-I and trim in 2 ns), so the circuit has its operating
  point and Newton misses it. Fix: where Newton fails from zero, it starts from the state after a
  transient start. At 10 ps steps ngspice's step control lost those starts, hence 3 ps.
- **The V-to-I's start gave a guess that Newton left, or a current 0.3 % high.** With the 20 us
  filter's node at zero, the filter's charging current lowers vr by about 1 mV, and Newton from that
  state failed at band 7; the ramp run with `uic` from a settled state read the band current 0.3 %
  high, since the filter's node lacks the gate leakage's 0.23 mV drop. Fix: a second start with the
  filter at the first's vr, then Newton from its state (within 0.0001 % of a ramp that converged
  from the hints). Band 7 at code 127 converged from some starts and not from others 0.3 mV of vctrl
  apart, so four are tried (lifted by 0, 50 and 150 mV, Newton or gmin stepping first).

## Sign-off cost

- **A clean clone's `.ci/run` ran into CI's limit.** Run as CI runs it (commit 224f1ad, empty HOME,
  8 cores, `signoff run -j 12`), its spec checks took 74 minutes and ended in ERROR with eight bench
  runs past their time-outs, and the whole run printed SIGNOFF FAIL after 119.5 minutes. Cause: about
  ten core-hours of simulation, since every deck stepped at 1 ps and several benches ran points
  twice, and a planted pump fault reran the whole model bench at every corner. Twelve bench runs of
  two or three ngspice runs each shared eight cores, so every bench ran at about a third of a core
  against a time-out set near its own unloaded time. Fix: each bench runs one ngspice at a time and
  signoff one bench a core (`-j` from `nproc`). Each deck runs at the step its fastest edge needs,
  chosen against finer runs (the notes under each bench), no point runs twice, and the pump fault
  reruns the short gain bench. The first whole run on the result (commit 37081c5, fresh clone, empty
  HOME) took 30.4 minutes and 164 core-minutes, with every row met as before and the four faults
  caught.

## Crossings

- **The bands' overlap fell short at ss with the fast passives.** One-off crossing runs of the vco
  bench at commit 744ce5d gave a worst band overlap of 3.62 % (the locked row asks 5 %) and a worst
  V1..V2 span overlap of 0.52 % (project row 1 %) at ss with rscale 0.85 and cscale 0.90, while the
  sign-off corners and the other crossings hold 5.88 % or more. Cause not run down; the ring with the
  144-fin pair was not run there with junction areas. Not mended yet: it stands in the pending list.
  In the same runs the pump bench stopped at ss, -40 C in its preset deck (a transient operating
  point at 0.1 ns steps), before any figure.
