# Design failures

These notes keep every design or bench failure met so far, with its cause and its fix. Figures are
from schematic simulations in ngspice on ASAP7 unless a note says otherwise.

## Loop bring-up

The loop was closed first on behavioural stand-ins (`benches/standins.spice`), then with one block
at a time in transistors, then with every block in transistors. With one block in transistors (tt)
no run slipped a cycle, and the V-to-I and ring, the worst, held 5.5 ps.

- **Stand-in loop slipped a cycle and settled slowly in band 4** (tt), still 35 ps off after 400 ns,
  as the pump had to carry `vctrl` past V2. Band 5, which band search picks, held 1.3 ps.
- **Whole transistor loop found no operating point**, since ngspice finds none for a ring oscillator
  or for the PFD's and dividers' dynamic nodes. It starts with `uic` and one ring stage kicked, as
  do the pump bench's lock deck and the vco and buffer benches.
- **Whole transistor loop too slow at 1 ps steps**, some 90 minutes a corner. A leaner PFD, pump,
  filter and divider and a 2 ps largest step fixed it (3 and 4 ps stopped at the divider).
- **2 ps steps stopped ngspice in the cold loop, from the models' gate-tunneling current.** The ff
  loop of the first whole sign-off run stopped at the divider's p0 input, while FF cards with igcmod
  = 0 ran. The loop runs at 1.5 ps at or below 0 C and 2 ps above, and the pump's lock deck at 1 ps.
- **Pump silent for 75 ns after the release, and the loop slipped a cycle.** With `en` low its bias
  loops were off, and on `en` their 2 uA tails slewed the compensation capacitors. The bias loops
  always run, `en` gates the PFD's pulses at the switches, and the bench sets the bias by `.ic`.
- **Settling from the band's Vmid is long**, as band 6's lock voltage at tt is 45 mV below the Vmid
  preset. The loop bench settles for 440 ns after the release.
- **At ss the loop slipped a cycle or had not settled in 440 ns.** The PFD ran while the preset held
  `vctrl` at Vmid, and `vctrl` overshot to 0.52 V on the release. The PFD is held in reset while
  `cp_en` is low, and the release is from the tap nearest the calibrated lock voltage.
- **A settled figure was read from a run still settling**, the last ten cycles of a fixed-length run
  that at ss still moved 10 ps. The run length comes from the model, and the figures are printed
  only when a one-pole fit leaves under 5 ps.
- **Stand-in oscillator and divider stopped ngspice at 2 ps (ss).** The settling run takes 1.5 ps.

## Phase detector, pump and filter

- **Pump mismatch from short-channel output resistance**, plain mirrors moving about 10 % over 0.3 V
  even at L = 80 nm. A replica pair held at `vctrl` by an amplifier sets the PMOS bias.
- **PFD reset pulse outside 40 to 80 ps.** Four inverters at 2·L gave 74 ps at tt, so over 80 at ss,
  and the compact PFD at 20 nm 34 at ff. Its first two at 80 and 60 nm gave 43 to 77 ps, ff to ss.
- **Preset too slow and offset** (about 180 ns, 4 to 6 mV), its follower's tail in triode at V1. A
  current-mirror amplifier now drives C1's node and `vctrl` in about 60 ns.
- **"Timestep too small" at `up` in the preset deck** on s1's fall, likely (not proven) from a tap
  decode letting the output float. The select is a pass-device tree whose every node reaches a tap.
- **Lean pump's up current 12 % over down at ss, code 7**, as the 1-fin replica switches carried
  twice the current per fin of the main ones. 2-fin replica switches leave 2.8 % (scratch run).
- **Lean preset's V2 7.6 mV low at tt**, its output source and switch near triode. At 256 and 128
  fins it is within 4.2 mV of the tap, and settling at ss (about 60 ns against 50) stays open.
- **Lean preset leaked 449 nA into `vctrl` at ff, 125 C, 0.665 V**, its wide devices off at zero
  gate bias. An off switch now has its gate 0.3 V past its source, for 42 nA (scratch run).
- **"Singular matrix" in the pump's operating points**, at x0 in the leakage deck (ff, 125 C, 0.665
  V) and at the bias divider's midpoint in the pump bench (ff). A `.nodeset` at vdd/2 clears both.
- **Mismatch sweeps hit "singular matrix" at ss, -40 C**, Newton failing from hand guesses. Each
  seed's sweeps start from the pump's own operating point with gmin stepping (commit 44acaf1).
- **The V-to-I's lone operating point went to NaN at seed 28 at ss, -40 C** (buffer bench), and
  starting every seed from the nominal V-to-I broke seed 17. The hand hints come first and the
  nominal nodes only where they fail, and all 30 ran.
- **Two filter devices had one name.** ngspice refused the netlist, and they were renamed.
- **Lock deck at 10 ps steps read the reset pulse 12 % long**, as the step control never shrank a
  step at the PFD's edges. At 2 ps it reads 0.19 ps long at tt.
- **Pump's dummy node fell from 0.40 to 0.22 V after a 3.3 ns pulse**, which drew the array current
  past its 4 uA follower's tail. A 64-fin tail and 10 pF hold it to 19.4 mV (pump bench).

## Ring and V-to-I

- **The first ring stages did not oscillate differentially.** Diode loads kept the gain under
  sqrt(2), a lone clamp let the ring run in common mode, and a PMOS clamp latched at 20 uA. The
  clamp is NMOS with the cross-coupled pair at 1.5 times it, and 10 fF capacitors slowed it from 23
  GHz. Diode loads beside the pair made the frequency go as I^0.45 and were removed.
- **Kvco linearity 8.5 % at tt with the window at 0.32 to 0.52 V**, the tuning NMOS near threshold
  at V1. The window moved to 0.34 to 0.54 V, with a degenerated PMOS complement.
- **ss, band 7, with a 64-fin head: linearity 11.9 %**, the head's drain out of saturation at 0.665
  V. A 192-fin head gave 6.14 % at ss, and 256 fins gave 5.6 % at ss but 6.2 % at tt (scratch runs).
- **Start-up check judged only 2 ns in band 0** (three false failures). It judges seven cycles after
  2 ns.
- **The ring's own devices gave about 4 ps of jitter, four times their budget** (model bench, tt),
  from about 6 pA/rtHz a node. Twice the fins and 20 fF delay capacitors gave 2.97 ps.
- **A ring three times the size read low at the bottom of the slow bands at ss**, its bias lines
  unsettled in 1.5 ns. Twice the size needed no fix and agrees with the first ring within 0.2 %.
- **The vco bench took 11 to 18 CPU-minutes a run** (commit 2945d81), five runs a sign-off. The
  largest step is now 3 ps and a point is read after four cycles or 1.5 ns, for 355 CPU-s at tt.

## Divider

- **TSPC cell lost its state at low clock rates** (tt, ratio 16), clock feedthrough lifting the
  stage-1 node near threshold. A keeper on that node stopped the cell (scratch run), draining it as
  fast as it drained the precharged one. Without one, a 1-fin clock PMOS keeps the node's rise under
  56 mV at ff, 125 C, 0.665 V.
- **The static divider was too large for the loop run**, 308 of its 601 devices. TSPC cells
  (`div23`) at positions 1 and 2 and a lean static cell (`div23s`) at 3 and 4 bring it to 152.
- **Static latch keepers beat their writers**, modout reaching only 0.3 V with 60 nm keepers and
  1-fin writers, as FinFET current falls less than 1/L. Keepers at 100 nm and 2-fin writers fix it.
- **The divider bench's low-frequency sweep gave false wrong counts**, as with p4 low the fourth
  cell toggles unheard. The sweep never follows a p4-low ratio with a p4-high one.
- **Longer time steps stopped ngspice in the divider**, above 1 ps in the first divider and at 4 and
  10 ps at ff in the low sweep (one-off runs, cause not found). The high sweep runs at 2 ps, the low
  sweep at 3 ps at or below 0 C and 10 ps above.
- **Divider bench start-up windows too short**, the first fb edge at ff coming 13 input cycles in,
  so ratio 9 read wrong. The bench waits five output cycles.

## Output D2S, buffer and duty bench

- **First D2S cut missed the duty budget** (3 sigma 3.5 % against 3 % at tt), as the saturating
  first inverter passed its offset to the duty. 8+8-fin inverters and 10 fF coupling give 0.56 %.
- **A linear, diode-loaded first stage was worse** (sigma 1.32 %) and was dropped, since the next
  stage's offset is referred back through a gain of about 2.
- **Self-biased chain found no DC point without gmin stepping, and its duty drifted by up to 1 %
  with 500 kOhm.** The coupling nodes are set by `.ic`, the resistor is 200 kOhm, and each run
  starts from the node means of the one before.
- **Mismatch samples far from 4.5 GHz.** The V-to-I's offsets move the ring by about 12 % sigma, so
  each sample has a probe run and a retune.

## V-to-I redesign

- **A precharge branch pulled the filtered bias 0.15 V high at 125 C** by its switches' leakage into
  the 20 Mohm filter (one-off DC runs). No switch touches the node, and benches set it by `.ic`.
- **Kvco linearity 20 % with small degeneration.** The tuning NMOS's gm set the gain at the window's
  bottom, and it rose with `vctrl`. A degenerated PMOS on `vctrl` in each leg, a 192-fin cascode and
  less tuning gain brought tt to 6.3 to 6.7 %, while at ss the slope at V1 stays 8 to 12 % low.
- **ngspice found no operating point of the V-to-I at ss, -40 C** in DC sweeps with ring heads as
  loads (cause not found). The benches are unaffected, as the V-to-I alone solves at every corner.
- **The oscillator bench ran too few cycles for the slowest ring** at ss, -40 C. A run with fewer
  than 7 cycles runs again for 7 cycles of the frequency it showed.
- **Band 7 topped out at 4.447 GHz at ss, -40 C with the first cut of the new V-to-I.** Wider upper
  band legs gave 4.632 GHz.

## The loop bench in CI

- **Whole transistor loop over its time a corner.** The first ring's loop at ss needed about 700 ns
  to settle (one-off run), and a later one took 44.3 minutes at ss (sign-off run of commit 0ae5bc5),
  its slow pole needing about 500 ns. Every corner takes the specification's two-run form, a
  settling run on stand-ins beside ten cycles on transistors.
- **Settling run slow with the stand-in ring's wave** (809 s at ff, commit 04dc023), its sines
  followed by the D2S stand-in and buffer. Phase-domain stand-ins without it take 0.49 s per ns.
- **Loop bench 29 minutes at tt and ss, most of it the settling run** (13.6 minutes at tt, commit
  36baa1e), as `chgtol` exceeded the swing of the femtofarad nodes and no step shrank into an fb
  edge. `chgtol` 1e-16, an fb edge observer and a 50 ps step cut tt to 4.8 minutes (commit df09176).
- **Looser step control stopped the settling run** (tt, trtol 4 and 7, or 3 with a looser charge or
  step limit), its matrix singular down to a 1e-22 s step. Trtol 2 with `chgtol` 1e-16 gives a fifth
  fewer steps and fb edges within 0.3 ps of trtol 1.
- **The ten cycles on transistors then became the longer path** (4.4 to 6.0 minutes), their pre-run
  starting 12 ns before the release with the PFD and pump in it. The release is at 8 ns and the
  pre-run leaves them out (commit f172ca6).
- **A missing keeper in a static divider cell passed the divider bench**, for a reason not
  established. The divider fault that stands takes the swallow term from the wrong net.
- **The settling run stopped at 1.77 ns with the window comparator in the analog top** (CI run of
  commit 755518c), its high-gain stages started from `uic`. The settling run takes only the
  comparator's input gates (commit aab8b2a).
- **The buffer bench simulated each sample's first 2 ns twice** (9.4 CPU-minutes at tt, commit
  95835f7). The judged 4 ns run comes first and its start is read as the probe was, for 6.7
  CPU-minutes (commit 907d7c4).
- **The Gray-crossing fault's patch stopped applying** once the constraints gained the comparator's
  false path (CI run of commit 755518c). Its context now follows them.
- **Loop bench 11 to 17 core-minutes a corner, power bench 5.8** (1017 CPU-s at ff, commit 2945d81),
  as pre-runs repeated their run's start and calibration ran bands it did not need. A run started in
  lock sets its own start, for 563 CPU-s at ff.
- **The settling run could start only from a mild phase error** (fb 0.7 ns ahead), as the model's
  PFD was released half a period after a reference edge. Records are paired as the PFD pairs them,
  the model released like the logic, and runs start with fb 3.8 ns ahead (commit 8ef0bf7).
- **From the hardest start the ff lock flag rose after the run's end** (loop bench at ff, commit
  8ef0bf7). As the pull-in moved fb across a reference edge, a cycle without an fb edge reached the
  lock detector's first count and restarted its windows. The detector now gets its four windows
  after the model's settling, and the flag rose 269 cycles after the release (commit ba80978).
- **The tail fit on a long, settled record ended at a bound** (22.7 ns against the model's 45.5,
  loop bench at ff, commit ba80978), its second half only sub-picosecond wobble. It now ends where
  the model settles.
- **The first PFD pairing dropped the ten cycles' last comparison** (loop bench at tt, development
  run), discarding edges past the earlier record's end though the last reference edge closed a
  pulse. Only slips are ignored there now.

## Model and its bench

- **A noise table that is no white plus flicker noise stopped the model bench at ss**, as pump noise
  rolls off above about 20 MHz there. Its white level is fitted below 10 MHz, which the loop passes.
- **The device model's noise fails at Vds = 0**, and a device crossing it gave 311 ps of jitter at
  ff (commit 4ff517c). Points avoid crossings, and one at ten times the median is refused (4.18 ps).
- **Lock time printed the detector's floor, counted from the release** (design review D4), 1.024 us
  at every corner and ratio, over the plan's 1 us budget (the row's 3 us holds). It counts from the
  end of calibration now (1.156 us at least), over 64 starts, with the settling time beside it.
- **The model's start from vdd held the ring at its V2 frequency**, since the tuning stopped at V2.
  Measured at vdd, the bands run 14 to 18 % faster and the PFD drops up to 19 edges against the 15
  that the transistor run slipped (model bench, commit ff04303).
- **The model held the loop filter at its design values**, so a wrong filter part moved no row. The
  bench fits R, C1 and C2 to the netlisted filter, and with C1 at 3 pF in a copy the bandwidth,
  margin and jitter rows failed.
- **The model's centring path was the plan's integrating path**, which the design review ("Review of
  the built specification", D1) replaced. The model has the comparator and stepped trim, without
  which the tt ramps lose lock in 7 of 14 cases (commit 661bb81).
- **The model bench stopped at ss and ff on its temperature points** on a TypeError (commit
  15b0b23), as they took the tuning run's figures for a frequency. They read the figures now.
- **The model bench printed its ramp rows twice** (CI run of commit aab8b2a). Each is printed once,
  and a test checks that no figure is printed twice.
- **The bias lines' gains moved by a sixth between two runs of one deck** (commit 2945d81), each
  mean reading low by up to two time steps. Taken over the window exactly, both give 13.94 GHz/V.
- **The impulse sensitivity at ff left its peak unsampled** (commit 2945d81), its kicks spaced for
  4.5 GHz while the ring ran at 4.4956 GHz. They are spaced by the ring's own period.
- **The ramp rows used an old design's pushing and the plan's trim step** (design review G1), 1.73
  to 1.80 /V at tt against the ring's 1.21 to 1.27 /V. Both are measured (commit 4ff517c).
- **The model bench stopped at ss with the pair at the clamp's size** (commit f296ec2), as printed
  digits of a node with almost none of a device's noise read as a correlation of -414. The check
  allows for them.

## Logic

- **Register write lost just after reset**, written while the reset synchronizer still held the
  register block. Software waits two reference cycles after reset, and the logic is unchanged.
- **Gray-to-binary loop refused by Yosys's own reader.** Each binary bit is the parity of the Gray
  bits from its own position up, which either front end takes.
- **A reset in lock with the trim moved lost lock after calibration** (logic bench, ss, commit
  6d6690e), as the fixed legs followed the old code through the 25 µs reference filter. Every reset
  passes through TRIM_WAIT, 164 µs (commit c200c62).
- **Lock read high with a new N, and a write on the preset's last cycle released the loop for one
  cycle** (logic bench, commit c38161d), both from the registered restart. The write now restarts
  the sequencer on its own edge, where lock falls and cp_en stays low (commit 3658d55).
- **A window cut short became band 0's count** (same run), a write two edges before a band search or
  span window ended letting its done flag into the new search (band 0 read 396 against 125 at N =
  18). Every restart now clears the edge window.
- **The bench's plant took the edge that raised cp_en** (same run), as its PFD left reset at the
  period start, unlike the model and co-simulation. It now leaves reset after that edge (commit
  afc576c).
- **Drift case crashed on a name** (logic bench, commit 0922531). A bench edit reached the drift
  case's expected bands, and was reverted there (commit c38161d).

## Supply pushing and the dual-delay comparison

- **A slow supply drift within the specification's range takes the lock voltage out of the control
  window**, at ss after 22 mV of fall (pushing bench, commit f6f9c32), since the fixed legs mirror
  (vdd − Vgs)/Rref. The centring path (window comparator and trim) now holds every lock point inside
  the window at both supply ends (drift bench, sign-off run of commit 59544b8).
- **The dual-delay bench's polarity check met a singular matrix**, from Newton's start. The second
  deck starts from the first's V-to-I nodes by `.nodeset`.

## Junction areas

Junction areas and perimeters from the fins (the ASAP7 PDK Design Rule Manual, sections 3.3 and 3.4)
went on both device symbols and the divider's hand-written ones (commits 6899ad8 and 9ae817f). With
them the ring first missed the locked range rows at ss and ff and the jitter row at tt.

- **The ring ran faster, not slower, with junction capacitance** (vco bench, tt, band 0's bottom
  from 1.736 to 2.305 GHz), as the skewed load passes the charge of the head's drain to the rising
  output. The delay capacitors went from 20 to 24 fF.
- **The jitter row missed with the junction areas** (model bench, tt, 5.56 ps against 5 ps, tree of
  commit 10da10f), the impulse sensitivity having doubled. The ring scaled six-fold, every fin and
  capacitor, gave 2.81 ps (commit 156485b).
- **The range missed at ss and ff with junction areas** (vco bench, commit 156485b, band 7's top
  4.430 GHz at ss), as frequency fell with temperature, making the nominal corners its extremes.
- **Narrower skewed loads and a reference current that rises with temperature fixed the range** (vco
  bench, commit 3f30b08, band 7's top 4.849 GHz at ss), with the loads at 384 fins and the diode at
  6 fins. The model bench at ff and the drift, centre and power benches were not run on it.
- **Three steps towards that fix failed** (one-off tuning decks). Loads of 192 or 256 fins starved
  band 7's head at ss. The old leg switches with a wider reference cut the overlap at ss to 2.3 %,
  so each is twice its leg, and a diode at four times its fins left 4.92 %, so it is at three.
- **Band 0 start-up runs failed at ff, 125 C, 0.665 V** (vco bench, commit 156485b), at 0.298 V of
  amplitude against 0.3 V. It was not fixed, as `vco_cm_start` is judged at the nominal corners.
- **The divider's own devices carried no junction areas.** The 12 devices written by hand in its
  SPICE level now carry them (commit 9ae817f).
- **Benches that lock at 4.5 GHz stopped at ss on the ring's range** (buffer bench, commit fab01cf,
  power bench, commit 8d1a9bc, pump bench, commit 44d5916). Those blocks were not changed, as the
  oscillator's range row judges the range.

### The blocks around the ring, with the junction areas

These are runs of `signoff sim` from commit 95835f7 on, with that commit's ring and V-to-I.

- **Devices that the benches write themselves carried no junction areas**, about 30 of them. Every
  such line carries the areas a fin, and a test reads every device line (commit c39a189).
- **The pump bench's DC sweeps hit a singular matrix at ss** (commit 9ae817f) from its `dum` guess.
  That guess is now the first point, and sweeps and 30 seeds ran clean (commit 44d5916).
- **The PFD's reset pulse was 102 ps at ss** (pump bench at ff, commit 261b338, and a scratch deck),
  the junctions slowing the reset loop. Delay inverters at 20 and 40 nm give 42.1 ps at ff and 55.9
  ps at tt (commit a5e9ba6).
- **fb_clk was timed at a clamped maximum that the ring no longer holds**, 9.53 GHz over 8 against
  10.803 GHz at ff (divider bench, commit c39a189). At 740 ps the routed block meets it with 0.326
  ns of setup slack (flow bench, commit 9dc21de).
- **The stretch jitter missed at ff** (model bench, CI run of commit 9524b73, 4.04 ps against 3.5
  ps), as the 144-fin cross-coupled pair, 1.5 times the clamp, held charge on a node until the next
  edge. The pair at the clamp's size, 96 fins, with 167 fF overran the pump bench's lock deck (CI
  run of commit 30b6984), a V-to-I at twice its size broke the drift and loop benches at ff (CI run
  of commit 5fc7195), and band 7 starts in common mode at ss, -40 C, 0.665 V at 78 fins but not at
  84. Once the lock deck held the ring as a latch the pair went to 96 fins, for 3.05 ps at ff
  (sign-off run of commit 59544b8).

## Rows missed after three attempts

**`vco_kvco_linearity` (project row, at most 6 %) is missed at every corner.** Its best figures came
from the sign-off run of commit 01537fd (vco bench, schematic), with 6.72 % at tt, 9.70 % at ss,
8.60 % at ff and 11.64 % at ss, -40 C. With junction areas on every device and the cross-coupled
pair at the clamp's size it reads 14.52 % at tt, 13.02 % at ss and 15.36 % at ff (sign-off run of
commit 59544b8). The three attempts, each with its runs in the notes above, were these:

1. The first ring's V-to-I with a 192-fin and then a 256-fin head ("ss, band 7, with a 64-fin head",
   Ring and V-to-I). It gave 6.14 % at ss, and with 256 fins 5.6 % at ss against 6.2 % at tt, so one
   head size could not serve both corners.
2. The redesigned V-to-I with small degeneration ("Kvco linearity 20 % with small degeneration",
   V-to-I redesign), which gave 20.4 % at tt.
3. The degenerated PMOS compensator on `vctrl`, a 192-fin cascode and less tuning gain (same note),
   which gave 6.3 to 6.7 % at tt and 8 to 12 % at ss and ss, -40 C.

At ss the local gain at V1 is 8 to 12 % under the secant because the tuning NMOS and its compensator
are both near threshold there. Elsewhere the gain at V2 is about 6 % under it as the tuning NMOS
nears triode. One compensator size moves the two ends in opposite directions, so the next step would
be a change of plan rather than of sizes, with V1 raised about 30 mV on the ladder and the filter
and the logic's taps changed to match.

Calibration measures the V1..V2 secant, so the gain at the lock point differs from the calibrated
one by up to the row's figure. The bandwidth and margin rows, which the model judges with the local
gain of the parabola through V1, Vmid and V2 at the lock voltage, are met at every corner.

## Logic flow

- **The reset's crossing bound failed by 753 ps before placement**, a bound from an input port
  carrying the port's 1600 ps input delay. The bound is the SoC's budget plus one fb period (2439
  ps), met with 599 ps to spare (flow bench, commit 1d5d4d6).
- **Input delays fell on the read-data outputs**, since a `reg_*` pattern also named `reg_rdata`.
  The inputs are named `reg_addr*`, `reg_wdata*` and `reg_we`.

## Centring cells

- **The preset code gave 6 % more reference current than the single resistor** (tt), the old Rref
  hanging 26 mV under vdd behind the enable switch. Rref 125k and a 1.15 MΩ unit give 14.56 µA.
- **The trim DAC's deck failed whole where its last point failed** (ss, 0.735 V, -40 C, code 127),
  as ngspice in batch mode exits 1 when the last analysis fails. A point that fails twice runs again
  alone from a transient start, and the deck ends on the corner's own preset (commit 1b9f166).
- **The trim's steps compressed and its range fell short** (+30 % and −48 % at tt), as the diode's
  Vgs rises with the code. Rref holds 1/8 of the preset conductance and the DAC 7/8, for +42 % and
  −80 % at tt (centre bench).
- **The comparator's DC sweep and slow ramp stopped at its switch point** (tt, 0.665 V), as the
  OpenVAF-compiled model limits no Newton step. The drift bench's stopped too at ss, 0.665 V, -40 C,
  Newton from zero landing on neither side, and both now bisect operating points to each threshold.

## Drift bench

- **The V-to-I's DC sweeps stopped part-way** (code 64, tt, -40 C), and a ramp started with `uic`
  stopped at its first time point. The V-to-I now ramps `vctrl` at 0.32 V/us in a transient that
  starts from the operating point at its first `vctrl`.
- **The walk one code a deck broke the bench's budget** (1030 CPU-s at tt). A probe 8 codes on and
  interpolation inside the bracket brought tt to 714 CPU-s (commit b9d4efc).
- **The trim's range is nearly used up at ff, 0.665 V**, where N = 15 settled at code 126 of 127
  (drift bench, commit 8208b75), as the fixed legs follow the supply. The present design leaves at
  least 22 codes, against the 16 that the row `drift_codes_left` asks (drift bench, commit 1b9f166).
- **Near-repeated points bent the ring map**, moving the calibrated lock voltage of N = 16 by 0.9 mV
  at tt. The map's points fill the gaps, no more than 20 % apart in frequency.
- **The ring map's first points ran short and ran again**, guessed in proportion to the band
  current. Each point is guessed from the nearest point already run.
- **A ramp deck with one failed operating point ran again whole** (five times at ss, -40 C). The
  ramps that reached their end are kept.
- **Band 7 at code 67 found no operating point at ss, 0.665 V, -40 C.** A start lifted by 150 mV is
  tried last.
- **The combined supply and temperature ends found no operating point** (0.735 V, -40 C, the
  comparator at tt and the V-to-I and trim DAC at ss), though transients from zero settle there in 2
  to 10 ns. Where Newton fails it now starts from the state after such a transient (commit cf57f7f).
- **The V-to-I's start gave a guess that Newton left, or a band current 0.3 % high**, as the 20 us
  filter's node lowers the reference by about 1 mV while it charges. A second start with the filter
  at the first start's reference fixes both (commit cf57f7f).

## Sign-off cost

- **CI over 45 minutes, and benches past their time-outs.** CI took 54.5 minutes at commit 755518c,
  each bench 2.5 to 3 times slower than alone, and a clean clone's `.ci/run` (commit 224f1ad) failed
  after 119.5 minutes, every deck at 1 ps. Each bench now runs one ngspice at a time, each deck at
  its fastest edge's step, for 30.4 minutes and 164 core-minutes (commit 37081c5).
- **CI over 35 minutes again** (63.4 minutes, 369 core-minutes, commit 54ab9bb). This machine ran
  the flow bench, on unchanged inputs, twice as slow as at commit bb1fa13, and the whole flow's
  rerun for the planted layout fault held the fault stage for 15.8 minutes. The drift bench's ramps
  at -40 C failed 27 first starts at ss, 335 of its 775 CPU-seconds (one-off run at commit ca413b3),
  and the centre bench's rescue tried the hints first, which fail there after 45 to 55 s. The flow
  now runs on four threads (same layout), the ramps start by gmin stepping from the hints (14 failed
  starts, 142 s, one-off run at commit 54ab9bb) and the rescue from no first guess (3 s): 57.9
  minutes and 376 core-minutes at commit afabe63 on the same machine, still over, and pending.

## Crossings

- **The bands' overlap fell short at ss with the fast passives** (vco bench, commit 744ce5d, 3.62 %
  against 5 %), as low resistors give the fixed legs more current than the tuning legs. A tuning leg
  about 12 % wider is proposed, not built (Crossings, "Results on the present ring").
- **The pump bench's preset deck found no operating point at ss, -40 C**, as ngspice's DC iteration
  limit of 100 ran out. `.option itl1=500` fixes it (commit f5d3821).

## Range at fast, hot and high supply

- **Band 0 stayed above 3.0 GHz at ff, 125 C, 0.735 V** (vco bench, commit 79f61b9: lowest 3.048 GHz,
  V1 3.121 GHz), so band search for N = 12 ended in `band_fail` there. The reference current
  (vdd - Vgs)/R rises with the supply and, by design, with temperature, and no run paired fast
  transistors, heat and the high supply. Two bleeds on the reference mend it (last note).
- **A bleed whose gate was a fixed fraction of the supply broke the ring's start-up check** at ff,
  125 C, 0.665 V (stage 3's amplitude 0.2999 V against 0.3 V, 0.3032 V before). It took 12 % of the
  reference there, since that crossing is as hot as the failing one.
- **A bleed gated two PMOS diodes under the supply missed the trim's reach at ff** (`trim_range_up`
  0.90 against 1). It took 3 % at 0.665 V, 125 C and nothing at ff's own -40 C, so band 7's fall
  to that end grew from about 17 % to 19.2 %, where code 127 reaches only 21.7 %. The trim cannot
  reach further, as code 127 is at most 127/64 of the preset conductance.
- **The stacked diodes stopped Newton at -40 C** (centre and drift benches at ss and tt) while each
  diode's bulk floated at its source. Both bulks are at vde, which moves vgb by under 0.1 mV.
- **The centre bench refused ff once no end ran faster than the corner** ("no end asks for this
  range"). A need under one trim step is now judged as one step, so such a corner asks the range
  for one step.
- **The centre bench's rescue of a failed point failed at ss, 0.735 V, -40 C**, since the state of
  its transient start did not converge where plain Newton from zero did. It now tries no first
  guess, then the hints (which failed there as in the DAC deck, after 45 to 55 s each), then the
  transient start.
- **Two operating points stopped on the new design.** The model bench's pump operating point met a
  singular matrix at ss (vctrl 0.4319 V, where 0.432 V did not), and the buffer bench's V-to-I at
  ss, -40 C, seed 1 found no operating point from its hints, from the nominal V-to-I's state or from a
  transient start's state. The pump's point now runs again with gmin stepping, and the V-to-I's
  filter takes its settled transient value where Newton fails.
- **The fix:** the subthreshold bleed above, and a second one (`Nbt`) on a tap a fifth of the way
  up the fixed reference resistor, which takes a share that follows the supply at every
  temperature. The reference resistors went to 0.80 of their value. The fall from ff to 0.665 V,
  125 C returned to about 14 %, and band 0's V1 at ff, 125 C, 0.735 V is 2.931 GHz.

## Wire-load report

- **The wire-load report dropped the sign-off run's points without a word.** Against a sign-off
  run's `values.csv` alone it left out the wscale 1 oscillator points and the whole loop table, as a
  missing log was skipped rather than refused and the loop table still named figures the loop bench
  no longer prints. A missing wscale 1 log now stops the report, and the loop table takes the
  present figures (commit b7cae5f).
