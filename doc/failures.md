# Design failures

These notes keep every design or bench failure met so far, with its cause and its fix. Figures are
from schematic simulations in ngspice on ASAP7 unless a note says otherwise.

## Loop bring-up

The loop was closed first on behavioural stand-ins (`benches/standins.spice`), then with one block
at a time in transistors, then with every block in transistors. With one block in transistors (tt)
no run slipped a cycle, and the V-to-I and ring, the worst, held 5.5 ps.

- **Stand-in loop slipped a cycle and settled slowly in band 4.** Started in band 4 at tt, the pump
  had to carry `vctrl` 0.12 V past V2, and the loop was still 35 ps off after 400 ns. The band was
  the cause, and band 5, as band search picks, held 1.3 ps with no slip.
- **Whole transistor loop found no operating point.** Neither a ring oscillator nor the PFD's and
  dividers' dynamic nodes have one that ngspice finds. The loop starts with `uic` and one ring stage
  kicked, and so do the pump bench's lock deck, the vco bench and the buffer bench, which met the
  same failure.
- **Whole transistor loop too slow at 1 ps steps.** With 601 devices it ran at about 16 s per ns of
  circuit time, some 90 minutes a corner. A leaner PFD, pump, filter and divider and a 2 ps largest
  step fixed it, while 3 and 4 ps stopped at the divider's p0 input.
- **2 ps steps stop ngspice in the cold loop: the models' gate-tunneling current.** In the first
  whole sign-off run the ff loop stopped 1.5 ns in at the divider's p0 input whatever the
  tolerances, while FF cards with igcmod = 0 (a diagnostic copy) ran at 2 ps. The loop runs at 1.5
  ps at or below 0 C and 2 ps above, and the pump's lock deck, which stopped at ff too, at 1 ps.
- **Pump silent for 75 ns after the release; the loop slipped a cycle.** With `en` low the pump's
  bias loops were off, and on `en` their 2 uA tails slewed the compensation capacitors (tt). The
  bias loops always run, `en` gates the PFD's pulses at the switches, and the bench sets the bias by
  `.ic`.
- **Settling from the band's Vmid is long.** Band 6's lock voltage at tt is 45 mV below the Vmid
  preset, and a stand-in loop with that offset held 30 ps after 310 ns. The loop bench settles for
  440 ns after the release.
- **ss: the loop slipped a cycle or had not settled in 440 ns.** The PFD ran while the preset held
  `vctrl` at Vmid, so the release found it up and `vctrl` overshot to 0.52 V. The PFD is held in
  reset while `cp_en` is low, and the release is from the tap nearest the calibrated lock voltage.
- **A settled figure read from a run still settling.** `hold_ps` and `spe_ps` came from the last ten
  cycles of a fixed-length run, which at ss still moved 10 ps (slow pole 108 ns). The run length
  comes from the model, and the figures are printed only when a one-pole fit leaves under 5 ps.
- **Stand-in oscillator and divider stopped ngspice at a reference edge at 2 ps (ss).** The two-run
  form's settling run takes 1.5 ps.
- **The whole loop at ss needed about 700 ns**, over 30 minutes on transistors (one-off run, first
  ring). The bench takes the specification's two-run form where the model asks for more than 560 ns.

## Phase detector, pump and filter

- **Pump mismatch from short-channel output resistance.** Plain mirrors moved about 10 % over 0.3 V
  of drain voltage even at L = 80 nm. A replica pair held at `vctrl` by an amplifier sets the PMOS
  bias, with 8-fin units at 2·L in weak inversion.
- **PFD reset pulse outside 40 to 80 ps.** Four delay inverters at 2·L gave 74 ps at tt, so over 80
  ps at ss, and only the first at 2·L gave 45 to 69 ps. The later compact PFD at 20 nm gave 34 ps at
  ff, and its first two inverters at 80 nm and 60 nm gave 43, 56 and 77 ps at ff, tt and ss.
- **Preset too slow and offset.** A follower through a transmission gate settled in about 180 ns and
  sat 4 to 6 mV off, its tail in triode at V1. A current-mirror amplifier now drives C1's node and
  `vctrl` in about 60 ns.
- **Transient stopped with "Timestep too small" at `up` in the preset deck** on s1's fall. The
  likely cause, not proven, was a tap decode that left the multiplexer's output floating for a
  moment. The select is a tree of pass devices in which every node always has a path to a tap.
- **Lean pump: up current 12 % over down at ss, code 7, top of the window.** The 1-fin replica
  switches carried twice the current per fin of the main ones. 2-fin replica switches leave 2.8 % at
  worst (scratch run).
- **Lean preset: V2 7.6 mV low at tt.** The output source and its switch sat near triode at V2. At
  256 and 128 fins the preset is within 4.2 mV of the tap, and settling at ss, about 60 ns against a
  50 ns aim, stays open.
- **Lean preset: 449 nA of leakage into `vctrl` at ff, 125 C, 0.665 V** (pump bench, 54 ps of static
  phase error against 45). The wide source and switch sat off at zero gate bias. With `pre_en` low
  each switch is off with its gate 0.3 V past its source, for 42 nA (scratch run).
- **"Singular matrix" in the pump's operating points.** The leakage deck at ff, 125 C, 0.665 V
  warned at x0, and the pump bench at ff at the bias divider's midpoint, which the bench refuses. A
  `.nodeset` of those nodes at vdd/2 clears both.
- **Mismatch sweeps: "singular matrix" at single seeds at ss, -40 C** (pump bench's crossing run).
  From the bench's hand guesses Newton failed at every seed. Each seed's sweeps start from the
  pump's own operating point with gmin stepping (commit 44acaf1).
- **The V-to-I's lone operating point went to NaN at one seed at ss, -40 C** (buffer bench, seed
  28), and starting all seeds from the nominal V-to-I broke seed 17. The hand hints come first and
  the nominal nodes with `vbn` and `vbp` only where they fail, and all 30 ran.
- **Two filter devices had one name.** ngspice refused the netlist, and they were renamed.
- **Lock deck at long steps.** 10 ps steps read the reset pulse 12 % long, since the step control
  never shrank a step at the PFD's edges. The deck runs at 2 ps, which reads it 0.19 ps long at tt.
- **Pump's dummy node fell from 0.40 to 0.22 V after a 3.3 ns pulse.** The pulse pulls the whole
  array current from the node, beyond its 4 uA follower's tail. A 64-fin tail and 10 pF on the node
  hold the fall to 19.4 mV at most (pump bench's pump_dummy deck).

## Ring and V-to-I

- **The first ring stages did not oscillate differentially.** Diode loads kept the gain under
  sqrt(2), a clamp across the pair alone let the ring oscillate in common mode until a cross-coupled
  pair was added, and diode loads beside the pair made the frequency go as I^0.45 and were removed.
  A PMOS clamp latched at 20 uA, so the clamp is NMOS with the pair at 1.5 times it, and 10 fF delay
  capacitors took the ring down from 23 GHz.
- **Window 0.32 to 0.52 V: Kvco linearity 8.5 % at tt.** The tuning NMOS sat near threshold at V1.
  The window moved to 0.34 to 0.54 V, with a degenerated PMOS complement.
- **ss, band 7, with a 64-fin head: linearity 11.9 %.** The head's drain left saturation at a 0.665
  V supply. A 192-fin head left ss at 6.14 % against 6 %, and 256 fins gave 5.6 % at ss but 6.2 % at
  tt (scratch runs).
- **Start-up check judged only 2 ns in band 0 and gave three false failures.** It judges seven
  cycles after 2 ns.
- **The ring's own devices gave about 4 ps of jitter, four times their budget** (model bench, 4.1 ps
  at tt). Each node took about 6 pA/rtHz against a 4.3 fC charge swing. The stage at twice its fins
  with 20 fF delay capacitors gave 2.97 ps at tt.
- **A ring three times the size read low at the bottom of the slow bands at ss**, its bias lines not
  settled within the bench's 1.5 ns. No fix was needed at twice the size, which agrees with the
  first ring within 0.2 %.
- **The vco bench took 11 to 18 CPU-minutes a run, and a sign-off runs it five times** (commit
  2945d81). The largest step is now 3 ps, or a fiftieth of the cycle above 6.7 GHz, whose tuning
  decks read at most 0.56 % above 1 ps runs, and a point is read after four cycles or 1.5 ns, for
  355 CPU-s at tt.

## Divider

- **TSPC cell lost its state at low clock rates** (tt, ratio 16). Clock feedthrough lifted the
  floating stage-1 node near threshold, and the precharged node drained over a 300 ps phase. The
  first fix was a static cell with keepers.
- **The static divider was too large for the loop run**, 308 of the loop's 601 devices. TSPC cells
  (`div23`) at positions 1 and 2 and a lean static cell (`div23s`) at 3 and 4 bring it to 152.
- **A keeper on the TSPC stage-1 node stopped the cell** (tt, scratch run), draining the node as
  fast as the node drained the precharged one. There is none, and a 1-fin clock PMOS keeps the
  node's rise under 56 mV at ff, 125 C, 0.665 V.
- **Static latch keepers beat their writers.** With 60 nm keepers and 1-fin writers modout reached
  only 0.3 V, since FinFET current falls less than 1/L. Keepers at 100 nm with 2-fin writers fix it.
- **The divider bench's low-frequency sweep gave false wrong counts.** With p4 low the fourth cell
  toggles unheard. The sweep never follows a p4-low ratio with a p4-high one.
- **Longer time steps stopped ngspice in the divider.** The first divider stopped above 1 ps, and in
  one-off runs the low sweep stopped at ff at 4 ps and 10 ps (cause not found). The high sweep runs
  at 2 ps, the low sweep at 3 ps at or below 0 C and 10 ps above.
- **Divider bench start-up windows too short.** At ff the first fb edge came 13 input cycles in, so
  ratio 9 read wrong. The bench waits five output cycles.

## Output D2S, buffer and duty bench

- **First D2S cut missed the duty budget** (3 sigma 3.5 % against 3 % over 30 seeds at tt). The
  first inverter saturates, so its trip offset reached the duty. 8+8-fin first inverters and 10 fF
  coupling give 0.56 %.
- **A linear, diode-loaded first stage was worse** (sigma 1.32 %), since the next stage's offset is
  referred back through a gain of about 2. It was dropped.
- **Self-biased chain: no DC point without gmin stepping.** The coupling nodes are set by `.ic`.
- **Self-bias settling.** With 500 kOhm the duty drifted by up to 1 %. The resistor is 200 kOhm, and
  each run starts from the node means of the one before.
- **Mismatch samples far from 4.5 GHz.** The V-to-I's offsets move the ring by about 12 % sigma, so
  each sample has a probe run and a retune.

## V-to-I redesign

- **A precharge branch pulled the filtered bias 0.15 V high at 125 C** (one-off DC runs), through
  its switches' leakage into the 20 Mohm filter. No switch touches the node, which benches set by
  `.ic`.
- **Kvco linearity 20 % with small degeneration.** At the window's bottom the tuning NMOS's gm set
  the gain, which rose with `vctrl`. A degenerated PMOS on `vctrl` in each leg, a 192-fin cascode
  and less tuning gain brought tt to 6.3 to 6.7 %, while at ss the slope at V1 stays 8 to 12 % low.
- **ngspice found no operating point of the V-to-I at ss, -40 C** in DC sweeps with ring heads as
  loads (cause not found). The benches are not affected, since the V-to-I alone solves at every
  corner.
- **The oscillator bench ran too few cycles for the slowest ring** at ss, -40 C. A run with fewer
  than 7 cycles runs again for 7 cycles of the frequency it showed.
- **Band 7 topped out at 4.447 GHz at ss, -40 C with the first cut of the new V-to-I.** Wider upper
  band legs gave 4.632 GHz.

## The loop bench in CI

- **Whole transistor loop over its time a corner** (44.3 minutes at ss, sign-off run of commit
  0ae5bc5), since the slow pole needs about 500 ns. Every corner takes the two-run form, a settling
  run on stand-ins beside ten cycles on transistors (19.4 minutes at tt, one-off runs of commits
  f31f0e3 and 7859c9b).
- **Settling run slow with the stand-in ring's wave** (809 s at ff, commit 04dc023). Its 4.5 GHz
  sines were followed by the D2S stand-in and the output buffer. The stand-ins work in the phase
  domain without the buffer, for 0.49 s per ns against 0.8.
- **Loop bench 29 minutes at tt and ss, most of it the settling run** (13.6 minutes at tt, commit
  36baa1e). The step control never shrank a step into an fb edge, as `chgtol` exceeds the swing of
  the femtofarad nodes. `chgtol` 1e-16, an observer of each fb edge and a 50 ps step cut tt to 4.8
  minutes (commit df09176).
- **Looser step control stopped the settling run.** At trtol 4 and 7, and at 3 with a looser charge
  or step limit, the tt run stopped, its matrix singular down to a 1e-22 s step. Trtol 2 with
  `chgtol` 1e-16 was taken, with a fifth fewer steps and fb edges within 0.3 ps of trtol 1.
- **The ten cycles on transistors then the longer path** (4.4 to 6.0 minutes), their pre-run
  starting 12 ns before the release with the PFD and pump in it. The release is at 8 ns and the
  pre-run leaves them out (4.0 to 5.9 minutes on a busier machine, commit f172ca6).
- **CI over 45 minutes, and benches past their time-outs.** The CI run of commit 9392163 took 45.7
  minutes, and that of 755518c 54.5 with three benches past their time-outs, every bench 2.5 to 3
  times slower than alone. Runs side by side, `-j 9` and longer time-outs followed, and the whole
  run stayed over the 45-minute aim.
- **A missing keeper in a static divider cell passed the divider bench**, and why was not
  established. The divider fault that stands takes the swallow term from the wrong net.
- **The settling run stopped at 1.77 ns with the window comparator in the analog top** (CI run of
  commit 755518c), its high-gain stages started from `uic` at the 50 ps step. The settling run,
  which holds the trim, takes only the comparator's input gates (tt met every row, commit aab8b2a).
- **The buffer bench simulated each sample's first 2 ns twice** (9.4 CPU-minutes at tt, commit
  95835f7). The judged 4 ns run comes first and its start is read as the probe was, for the same 30
  duty cycles in 6.7 CPU-minutes (commit 907d7c4).
- **The Gray-crossing fault's patch stopped applying** when the constraints gained the window
  comparator's false path (CI run of commit 755518c). Its context now comes from the new
  constraints.
- **Loop bench 11 to 17 core-minutes a corner, power bench 5.8** (1017 CPU-s at ff, commit 2945d81).
  Pre-runs repeated their run's start and calibration ran bands it did not need. A run started in
  lock sets its own start, for 563 CPU-s at ff.
- **The settling run could start only from a mild phase error.** It started with fb 0.7 ns ahead,
  and a 2.5 ns start was refused, since the model's PFD was released half a period after a
  reference edge. Nearest-edge pairing would also have read a lead past half a period as a lag and
  its pull-in as a slip. Records are now paired as the PFD pairs them, the model is released as the
  logic releases, and the run starts with fb 3.8 ns ahead (commit 8ef0bf7).
- **From the hardest start the ff lock flag rose after the run's end** (loop bench at ff,
  commit 8ef0bf7). The pull-in moved fb across a reference edge, and a cycle without an fb edge from the
  preset's drift reached the lock detector's first count through the edge synchroniser, so its
  difference moved by two and its windows restarted. The run now gives the detector its four
  windows after the model's settling, and the flag rose 269 cycles after the release (loop
  bench at ff, commit ba80978). A detector that ignored the synchroniser's first counts after the release is not built.
- **The tail fit on a long, settled record ended at a bound** (22.7 ns against the model's 45.5,
  loop bench at ff, commit ba80978), as the record's second half held only sub-picosecond wobble. The fit now ends where
  the model settles (42.9 ns on the same record).
- **The first PFD pairing dropped the ten cycles' last comparison** (loop bench at tt, a development run). Edges
  past the earlier end of the two records were discarded, though the last reference edge closed a
  pulse. Only slips are ignored there now.

## Model and its bench

- **A noise table that is no white plus flicker noise stopped the model bench at ss.** The pump's
  noise rolls off above about 20 MHz there. Its white level is fitted below 10 MHz, where the loop
  passes pump noise.
- **The device model's noise fails at Vds = 0.** A clamp device at a stage's crossing gave 76
  A/rtHz, and at ff a device whose Vds passed zero gave 180 times the median, for 311 ps of jitter
  (commit 4ff517c). Points fall between crossings, and one at ten times the median is refused (4.18
  ps).
- **The plan's lock-time budget was below the lock detector's own least time.** The detector needs
  1.024 us against the plan's 1 us. Nothing changed, since the row's 3 us holds.
- **Lock time printed the detector's floor, counted from the release** (design review D4), 1.024 us
  at every corner and ratio even with a tenth of the pump, and without the 33-cycle preset wait. It
  counts from the end of calibration now (1.156 us at least), over 64 starts, with the settling time
  beside it.
- **The model's start from vdd held the ring at its V2 frequency**, since the tuning stopped at V2.
  Measured at vdd the calibrated bands run 14 to 18 % faster, and the PFD drops up to 19 edges (ff,
  N = 12, band 0 at 43 % over 3.0 GHz) against the 15 that the whole-transistor run from vdd slipped
  (model bench, commit ff04303). The loop locks within 1.47 us at every corner. The clamp of the
  tuning leg sets the count, and tightening it is a V-to-I change not made here.
- **The model held the loop filter at its design values**, so a wrong filter part moved no row. The
  bench fits R, C1 and C2 to the netlisted filter (3.600 kohm, 30.00 pF, 1.903 pF at tt), and with
  C1 at 3 pF in a copy the bandwidth, margin and jitter rows failed.
- **The model's centring path was a form that the design does not have**, the plan's integrating
  path, which the design review ("Review of the built specification", D1) replaced. The model has
  the comparator and stepped trim, and at tt the ramps lose lock in 7 of 14 cases without it (commit
  661bb81).
- **The model bench stopped at ss and ff on its temperature points** on a TypeError (commit
  15b0b23), since they took the tuning run's figures for a frequency. They read the figures now
  (commit 755518c).
- **The model bench printed its ramp rows twice**, once for each end of the trim step's estimate (CI
  run of commit aab8b2a). Each is printed once, and a test checks that no figure is printed twice.
- **The bias lines' gains moved by a sixth between two runs of one deck** (15.5 and 13.3 GHz/V,
  commit 2945d81), since each mean read low by up to two time steps. Taken over the window exactly,
  both give 13.94 GHz/V.
- **The impulse sensitivity at ff left its peak unsampled**, its kicks spaced for 4.5 GHz while the
  ring ran at 4.4956 GHz (rms 1.066 against 1.111, commit 2945d81). They are spaced by the ring's
  own period.
- **The ramp rows fed on an earlier design's pushing and on the plan's trim step** (design review
  G1), 1.73 to 1.80 /V at tt where the ring measures 1.21 to 1.27 /V. The bench measures both, and
  the rows held (commit 4ff517c).
- **The model bench stopped at ss on the ring with the pair at the clamp's size** (commit f296ec2).
  A node with almost none of a device's noise made printed digits read as a correlation of -414. The
  check allows the printed digits.

## Logic

- **Register write lost just after reset.** The bench wrote NDIV while the reset synchronizer still
  held the register block. Software waits two reference cycles after reset, and the logic is
  unchanged.
- **Gray-to-binary loop refused by Yosys's own reader.** Each binary bit is the parity of the Gray
  bits from its own position up, which either front end takes.
- **A reset in lock with the trim moved lost lock after calibration** (logic bench, ss, commit
  6d6690e). The fixed legs still followed the old code through the 25 µs reference filter. Every
  reset passes through TRIM_WAIT, 164 µs (commit c200c62).
- **Lock read high with a new N** (logic bench, commit c38161d). STATUS read on the cycle after a
  write of N gave 0x0801, lock in the run state, because the restart was registered and the lock
  detector stopped one edge later still. The write now restarts the sequencer on its own edge, where
  lock falls (commit 3658d55).
- **A write on the preset's last cycle released the loop for one cycle** (same run). cp_en rose on
  the write's edge with the old band and code, from the same registered restart, and the same fix
  holds it low.
- **A window cut short became band 0's count** (same run). A write two edges before a band search or
  span window ended let that window's done flag arrive in the new search, so band 0 read 396 or 228
  against 125 at N = 18. With the restart unregistered and no clear, a scratch run showed the same
  one edge before the end (397). Every restart now clears the edge window.
- **The bench's plant took the edge that raised cp_en** (same run). Its PFD was released at the
  period's start, so the filter's charge rose 0.68 % before the first fb edge, unlike the model and
  the co-simulation. The plant now leaves reset just after that edge (commit afc576c).
- **Drift case crashed on a name** (logic bench, commit 0922531). A bench edit reached the drift
  case's expected bands. Reverted there (commit c38161d).

## Supply pushing and the dual-delay comparison

- **A slow supply drift within the specification's range takes the lock voltage out of the control
  window.** The settled pushing (pushing bench, commit f6f9c32) takes `vctrl` to the window's top
  after 22 mV of fall at ss, against a ±5 % supply, since the fixed legs mirror (vdd − Vgs)/Rref. The
  centring path (window comparator and trim) now holds every lock point inside the window at both
  supply ends, and the drift rows are met at every corner (drift bench, sign-off run of commit
  59544b8). With the trim held, the pushing bench at commit e4bc490 puts every lock point 42 mV or
  more of slow drift from the edge.
- **The dual-delay bench's polarity check met a singular matrix**, from Newton's start. The second
  deck starts from the first's V-to-I nodes by `.nodeset`.

## Junction areas

Junction areas and perimeters from each device's fins (the ASAP7 PDK Design Rule Manual, sections
3.3 and 3.4) were put on both device symbols and the divider's hand-written devices (commits 6899ad8
and 9ae817f). With them the ring first missed the locked range rows at ss and ff and the jitter row
at tt.

- **The ring ran faster, not slower, with junction capacitance** (vco bench, tt, band 0's bottom
  from 1.736 to 2.305 GHz). The head charges its drain `t` between edges, and the skewed load passes
  that charge to the rising output, so the edge follows the load rather than the head current. The
  delay capacitors went from 20 to 24 fF.
- **The jitter row missed with the junction areas** (model bench, tt, 5.56 ps against 5 ps, tree of
  commit 10da10f). The impulse sensitivity doubled, likely for the cause above. The ring was scaled,
  every fin and capacitor, and six-fold gave 2.81 ps (commit 156485b).
- **The range missed at ss and at ff with the junction areas** (vco bench, commit 156485b, band 7's
  top 4.430 GHz at ss). The frequency now fell with temperature, so the nominal corners became the
  range's extremes, and one-off runs showed narrower skewed loads making it fall less.
- **Narrower skewed loads and a reference current that rises with temperature fixed the range**
  (commit 3f30b08). With the loads at 384 fins and the reference diode at 6 fins, the vco bench met
  every range, overlap and start-up row (band 7's top 4.849 GHz at ss). The model bench at ff and
  the drift, centre and power benches were not run on it.
- **Three steps towards that fix failed** (one-off tuning decks). Loads of 192 or 256 fins left band
  7's head no headroom at ss, so 384 is the narrowest. A wider reference with the old leg switches
  cut the overlap at ss to 2.3 %, so each switch is twice its leg, and the diode at four times its
  fins left 4.92 %, so it is at three.
- **Band 0 start-up runs read as failures at ff, 125 C, 0.665 V** (vco bench, commit 156485b), at
  0.298 V of amplitude against a 0.3 V threshold. It was not fixed, as `vco_cm_start` is judged at
  the nominal corners.
- **The divider's own devices carried no junction areas.** The 12 devices written by hand in its
  SPICE level now carry them (commit 9ae817f).
- **Benches that lock at 4.5 GHz stopped at ss on the ring's range**, the buffer bench (commit
  fab01cf), the power bench (commit 8d1a9bc) and the pump bench before its lock deck (commit
  44d5916). No fix was made in those blocks, since the oscillator's range row judges the range.

### The blocks around the ring, with the junction areas

These are runs of `signoff sim` from commit 95835f7 on, with the ring and the V-to-I as that commit
left them.

- **Devices that the benches write themselves carried no junction areas**, about 30 of them. Every
  such line carries the areas a fin, and a test reads every device line of the benches (commit
  c39a189).
- **The pump bench's DC sweeps met a singular matrix at ss** (commit 9ae817f), from the bench's
  first guess of `dum`. That guess is the sweep's first point, and at ss the sweeps and 30 seeds ran
  clean (commit 44d5916).
- **The PFD's reset pulse was 102 ps at ss** (pump bench at ff, commit 261b338, and a scratch deck),
  the junctions slowing the reset loop by 26 to 32 %. Delay inverters at 20 and 40 nm give 42.1 ps
  at ff and 55.9 ps at tt (commit a5e9ba6).
- **fb_clk was timed at a clamped maximum that the ring no longer holds**, 9.53 GHz over 8, while
  the divider bench at ff measured 10.803 GHz (commit c39a189). At 740 ps the routed block meets it
  with 0.326 ns of setup slack (flow bench, commit 9dc21de).
- **The stretch jitter missed at ff: the cross-coupled pair held the charge on a node** (model
  bench, CI run of commit 9524b73, 4.04 ps against 3.5 ps). The 144-fin pair, 1.5 times the clamp,
  held charge on a node until the next edge. The pair at the clamp's size, 96 fins, with 167 fF
  overran the pump bench's lock deck (CI run of commit 30b6984), and a V-to-I at twice its size
  broke the drift and loop benches at ff (CI run of commit 5fc7195). A pair of 72 fins started band
  7 in common mode at ss, -40 C, 0.665 V, the edge between 78 fins (fails) and 84. Once the lock
  deck held the ring as a latch the pair went to 96 fins, for 3.05 ps at ff (sign-off run of commit
  59544b8).

## Rows missed after three attempts

**`vco_kvco_linearity` (project row, at most 6 %) is missed at every corner.** Its best figures came
from the sign-off run of commit 01537fd (vco bench, schematic), with 6.72 % at tt, 9.70 % at ss,
8.60 % at ff and 11.64 % at ss, -40 C. With junction areas on every device and the cross-coupled pair
at the clamp's size it reads 14.52 % at tt, 13.02 % at ss and 15.36 % at ff (sign-off run of commit
59544b8). The three attempts, each with its runs in the notes above,
were these:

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

- **The reset's crossing bound failed by 753 ps before placement**, since a bound from an input port
  carries the port's 1600 ps input delay. The bound is the SoC's budget plus one fb period (2439
  ps), met with 599 ps to spare (flow bench, commit 1d5d4d6).
- **Input delays fell on the read-data outputs**, since a `reg_*` pattern also named `reg_rdata`.
  The inputs are named `reg_addr*`, `reg_wdata*` and `reg_we`.

## Centring cells

- **The preset code gave 6 % more reference current than the single resistor** (15.47 against 14.57
  µA at tt). The former Rref hung 26 mV under vdd behind the enable switch. Rref 125k and a 1.15 MΩ
  unit give 14.56 µA at tt.
- **The trim DAC's deck failed whole where its last point failed** (ss, 0.735 V, -40 C, code 127),
  since ngspice in batch mode exits 1 when the last analysis fails. A point that fails twice runs
  again alone from a transient start, and the deck ends on the corner's own preset (commit 1b9f166).
- **The trim's steps compressed and its range fell short** (+30 % and −48 % at tt), as the reference
  diode's Vgs rises with the code. Rref holds 1/8 of the preset conductance and the DAC 7/8, for +42
  % and −80 % at tt (centre bench).
- **The comparator's DC sweep and slow ramp stopped at its switching point** (tt, 0.665 V), since
  the BSIM-CMG model compiled with OpenVAF limits no Newton step. The bench bisects operating points
  to each threshold, retrying a failed point 0.3 and 0.6 mV aside.

## Drift bench

- **The V-to-I's DC sweeps stopped part-way** (code 64, tt, -40 C), as Newton lost the circuit from
  one point to the next. The V-to-I starts from its operating point with `vctrl` ramped at 0.32 V/us
  in a transient.
- **The ramp started with `uic` stopped at its first time point** (tt, 25 C). Each ramp starts from
  the operating point at its first `vctrl`.
- **The walk one code a deck broke the bench's budget** (1030 CPU-s at tt). A probe 8 codes on and
  interpolation inside the bracket brought tt to 714 CPU-s (commit b9d4efc).
- **The comparator's DC sweep stopped at its lower switch at ss, 0.665 V, -40 C**, where Newton from
  zero lands on neither side. The thresholds come from operating points bisected to 0.1 mV from the
  nearer end of each bracket.
- **The trim's range is nearly used up at ff, 0.665 V.** The centring path settles N = 15 at code
  126 of 127 (drift bench, ff, commit 8208b75), since the fixed legs follow the supply. The rows
  hold, but one code is left where the plan asks for the drift plus 25 %, and more trim range or
  fixed legs that follow the supply less, still open, would fix it. On the present design the
  fewest codes left is 22, at ff with the supply at 0.665 V, against the 16 that the row
  `drift_codes_left` asks (drift bench, commit 1b9f166).
- **Near-repeated points bent the ring map**, moving the calibrated lock voltage of N = 16 by 0.9 mV
  at tt. The map's points fill the gaps, no more than 20 % apart in frequency.
- **The ring map's first points ran short and ran again**, guessed in proportion to the band
  current. Each point is guessed from the nearest point already run.
- **A ramp deck with one failed operating point ran again whole** (five times at ss, -40 C). The
  ramps that reached their end are kept.
- **Band 7 at code 67 found no operating point at ss, 0.665 V, -40 C.** A start lifted by 150 mV is
  tried last.
- **The combined supply and temperature ends found no operating point** (tt, 0.735 V, -40 C for the
  comparator, ss, 0.735 V, -40 C for the V-to-I and the trim DAC). Transient starts from every node
  at zero settle there in 2 to 10 ns, so the circuit has its operating point and Newton misses it.
  Where Newton fails from zero, it now starts from the state after such a start, at 3 ps steps, since
  ngspice's step control lost those starts at 10 ps (commit cf57f7f).
- **The V-to-I's start gave a guess that Newton left, or a band current 0.3 % high**, because the
  20 us filter's node at zero lowers the reference by about 1 mV while it charges. A second start
  with the filter at the first start's reference fixes both, and four starts are tried where Newton
  succeeds or fails on 0.3 mV of `vctrl` (commit cf57f7f).

## Sign-off cost

- **A clean clone's `.ci/run` ran into CI's limit** (commit 224f1ad), ending SIGNOFF FAIL after
  119.5 minutes on about ten core-hours of simulation, every deck at 1 ps. Each bench now runs one
  ngspice at a time and each deck at the step its fastest edge needs, for 30.4 minutes and 164
  core-minutes (commit 37081c5).

## Crossings

- **The bands' overlap fell short at ss with the fast passives** (vco bench, commit 744ce5d, 3.62 %
  against the locked 5 %), since with the resistors low the fixed legs gain more current than the
  tuning legs and the ring's heads lose drain voltage. A tuning leg about 12 % wider is proposed,
  not built (Crossings, "Results on the present ring").
- **The pump bench's preset deck found no operating point at ss, -40 C**, as ngspice's DC iteration
  limit of 100 ran out. `.option itl1=500` fixes it (commit f5d3821).

## Wire-load report

- **The wire-load report dropped the sign-off run's points without a word.** Run against a sign-off
  run's `values.csv` alone, it left out the wscale 1 oscillator points and the whole loop table, since
  a missing log was skipped rather than refused, and the loop table still named figures that the loop
  bench no longer prints. A missing wscale 1 log now stops the report, and the loop table takes the
  loop bench's present figures and names each column's form (commit b7cae5f).
