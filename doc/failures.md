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

Every device now carries junction areas and perimeters from its fins (the device symbols), which
the schematics lacked before. Each ring output carries 248 fins of diffusion, the head's drain `t`
640 (head 384, skewed loads 128 + 128) and the tail's drain `s` 256 (tail 128, inputs 64 + 64).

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
