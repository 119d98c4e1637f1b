# klockring design

## How it works

The ring's four stages each take their NMOS inputs from the stage before and their PMOS loads from
the stage two back, so a rising output starts one stage early (the dual-delay technique of the
source paper, ported from 2.5 V CMOS to 0.7 V FinFETs; `doc/port-record.md` says what changed). An
NMOS clamp across each stage's outputs fixes the swing, so each edge moves a fixed charge and the
frequency follows the current that the V-to-I sets. Every device carries its junction areas; the
capacitance they put at the head's drain reaches the rising output through the skewed load, which
speeds the ring and makes its frequency fall with temperature (design failures, "Junction areas").
The V-to-I sums eight band legs, each a fixed NMOS whose gate is a filtered bias from a reference
diode run under its zero-temperature-coefficient density, so that the band current rises with
temperature against the ring, and a degenerated tuning NMOS on `vctrl`, straight into the diode
that biases the ring's heads. The reference current is (vdd - Vgs)/R, so on its own it would also
rise with the supply, and with fast transistors hot at 0.735 V band 0 would start above 3.0 GHz.
Two bleeds on the reference node take that back. A subthreshold NMOS whose gate sits two PMOS
diode drops under the supply takes 12 % of the reference there, 5 % at 0.665 V and nothing cold.
A copy of the reference diode whose gate is lifted a fifth of the way up the fixed reference
resistor takes 16 to 23 %, more at the high supply and with fast transistors at any temperature,
which keeps the drift from fast and cold at 0.735 V to hot at 0.665 V inside the trim's reach. Every band tunes by about 25 % over
the control window, with a V1..V2 gain of 1.0 to 1.5 times the frequency per volt over the corners
and crossings (vco bench; the port record, "Results").

The control window and the filter's three preset taps (V1, Vmid, V2) are fractions of vdd (0.36,
0.44 and 0.52 V at 0.70 V). After reset the logic holds the pump off and the PFD in reset, presets
the filter to Vmid, counts fb over 256 reference cycles in each band, and picks the band whose count
is nearest the target and whose V1..V2 span holds it. The counts at V1 and V2 then set the pump code,
code = round(515 / (count at V2 - count at V1)) - 8, which holds Icp·Kvco/N constant because the
counts already carry Kvco/N. The filter is preset to the tap nearest the lock voltage interpolated
from the two counts and held there for 33 reference cycles, and then the preset and the PFD's reset
are released together. Lock is judged on a running difference of fb and reference edges that is
never cleared while the pump runs: lock when it stays within ±1 over four windows of 64 cycles, loss
of lock when it moves by more than 2. A loss of lock, or no lock 2048 cycles after a release, sets
the sticky `lol` and restarts at band search.

Lock time counts from the end of calibration, the reference edge on which the sequencer sets the
pump code and the tap, so it is never under 33 + 256 cycles (1.156 µs). The lock flag says that no
fb edge was gained or lost over four windows, not that the phase has settled, so the model prints
the settling time (phase error within 10 ps, from the same edge) beside it. The release frees the
PFD just after a reference edge, and the first comparison can be anything from fb almost a whole
reference period early (its first edge just after the release) to fb late by as much as its cycle at
the tap exceeds the period. The model runs 64 starts evenly over that range at every ratio and takes
the slowest. At every corner each start locks at 1.156 µs with no edge dropped by the PFD, and the
phase settles within 0.77 µs at tt, 0.92 µs at ss and 0.63 µs at ff, at nearly every ratio slowest
from fb almost a period early (model bench on the schematic blocks, commit ff04303). A weak loop shows up in the
settling time first: with the pump at a tenth of its current the flag still rises at 1.156 µs from
most starts, while the phase takes over three times as long to settle (the model's tests).

We also start the model with `vctrl` at vdd and no preset (design review R7). The model bench
measures each calibrated band at vdd, 10 to 19 % above its V2 frequency, and carries the tuning on
to it. The PFD then drops 3 to 17 edges while the pump brings `vctrl` down, and the loop locks
within 1.47 µs of the end of calibration (model and vco benches, the sign-off run of commit
afabe63). Two project rows hold this start: lock within 3 µs, the one time-out a user puts on the
lock flag, and no more dropped edges than the whole-transistor run from vdd slipped (15, below). The
second is missed at ff, N = 12 with 17, because band 0 at vdd runs 41 % above 3.0 GHz there, and it
stands open.

The V-to-I's fixed legs sit behind a 2 MΩ, 10 pF filter (Rf·Cf of 15 to 25 µs at the passive
corners), so after every reset the sequencer waits 40960 reference cycles (164 µs) before band search.

Calibration fixes band and pump code once, but the lock voltage drifts with supply and temperature
(the fixed legs mirror (vdd - Vgs)/Rref, and the tuning device's threshold moves with temperature).
A slow centring path holds it near Vmid in lock. The window comparator `centre` watches `vctrl`
against 42/70 and 46/70 of vdd, and once every 16384 reference cycles (65.5 µs) in lock the logic
steps the 7-bit trim of the V-to-I's reference current by one code: up while `vctrl` is above the
window (more fixed current, so the loop answers with a lower `vctrl`), down while it is below, and
not at all inside it or with both outputs high. The trim sits beside the reference resistor (Rref
holds 1/8 of the preset conductance, the DAC 7/8), so code 64 gives the former reference current and
one code moves it by 0.86 to 1.58 % (centre bench, schematic, the sign-off run of commit afabe63).
The trim is held at 64 through band search and calibration, returned to 64 by a loss of lock or a
restart, and a step past code 0 or 127 is a loss of lock; after a restart that finds the trim moved,
the sequencer waits the same 40960 reference cycles for the reference filter before band search. The
steps are static between updates and the comparator is unclocked, so the path adds no noise in the
loop's band; its rate, about 15 000 steps a second, is 331 to 363 times under the loop's slowest
crossover (model, the same run).

## Blocks

| block | file | what it is |
|---|---|---|
| `ring_stage` | `analog/ring_stage.sch` | NMOS inputs from stage k-1, skewed PMOS loads from stage k-2 steering a PMOS head current, NMOS clamp across the pair, cross-coupled NMOS pair at the clamp's size for the common mode, 167 fF delay capacitors; six times its first size, every device with its junction areas |
| `ring` | `analog/ring.spice` | four stages, one crossing |
| `vtoi` | `analog/vtoi.sch` | eight NMOS band legs (fixed NMOS on a filtered bias from a reference diode under its zero-temperature-coefficient density, so the band current rises with temperature, degenerated tuning NMOS and PMOS compensator on `vctrl`) into the diode of the ring's heads, tuning cascode as the clamp; two bleeds on the reference (subthreshold under two PMOS diodes, and a lifted copy of the diode on a tap of its resistor) |
| `d2s`, `outbuf` | `analog/d2s.sch`, `analog/outbuf.sch` | AC-coupled self-biased inverters (no input-pair offset), output buffer for 20 fF |
| `div23`, `div23s`, `divider` | `analog/div23.sch`, `analog/div23s.sch`, `analog/divider.spice` | four ÷2/3 cells of the Vaucher kind (TSPC at positions 1 and 2, static with keepers at 3 and 4) with range extension, ratios 8 to 31 |
| `pfd`, `cp`, `lpf`, `refbuf` | `analog/*.sch` | NAND-reset tri-state PFD held in reset while `cp_en` is low, current-steering pump with a dummy branch, a vdd/R-referenced unit current and a full-size replica of both source arrays for up/down matching, passive second-order filter with a vdd-ladder preset, reference buffer |
| `centre`, `trim` | `analog/centre.sch`, `analog/trim.sch` | the centring path's window comparator on `vctrl` (42/70 and 46/70 of vdd, unclocked) and its 7-bit resistor DAC beside the V-to-I's reference resistor (preset code 64) |
| `klockring` | `analog/klockring.spice` | the whole analog top |
| `klockring_ctrl` | `logic/*.sv` | the control logic |
| model | `model/pll.py`, `model/loop.py` | the phase-domain model: loop gain, bandwidth and margin, phase noise by source, the time-domain loop the logic bench closes around |

## Control logic

`klockring_ctrl` (`logic/`, synthesisable SystemVerilog, one module a file) runs in the reference
domain. The fb edges are counted in fb_clk's own domain by a 6-bit counter that crosses as a Gray
code through two flops.

Its pins and register map are in the datasheet ("Pins", "Registers"). NDIV (address 0) holds N,
reset 18; a write of 8 to 31 restarts band search and calibration, and any other value is refused
with `write_error` set. STATUS (address 1) carries `lock`, the sticky `lol` and the sequencer's
state. For two reference cycles after `rst_n` rises the reset synchronizer still holds the register
block, so software must wait that long before its first write.

Every restart (a write of N, a loss of lock, no lock by the acquisition limit, the trim's range end)
acts on the edge that raises it. The register block passes an accepted write of N to the sequencer
without a register, so on that edge N changes, the pump stops, the preset returns, the lock detector
and the centring trim are held and `lock` falls. A driver that polls STATUS right after writing N
therefore never reads lock with the new N. The edge window is cleared on the same edge, so a window
cut short by a restart cannot raise its done flag inside the new search and leave its count as
band 0's Vmid count.

The logic bench runs 50 cases around the model's plant with the tt, ss and ff band curves of the vco
bench (`tests/cases/`, generated by `tests/cases/make_band_curves.py` from vco runs at commit ab01162): every N 12
to 18 at each corner (right band, code within the count's tolerance of the calibration's arithmetic,
lock within 3 us), a target outside every band, calibration clamped at both ends, loops slipping 1 %
and 3 % off frequency, loss of lock from lock, a drift that only the next band can hold, `vctrl` put
at vdd in lock, bad register writes, N written during lock, reset from power-up, during lock and
during calibration, and a locked band whose oscillator stops (fb gives no edges). N is also written
at each point of the sequence where a restart can go wrong: one, two and three edges before a band
search window or a span window ends (every band's Vmid count must then be the new N's), in
calibration, on the preset's last cycle (no release before a whole band search), from the hold
after `band_fail`, and in lock with STATUS read on the next cycle (lock must read 0). The plant's
PFD leaves reset just after the reference edge that raised `cp_en`, as the model's and the loop
bench's co-simulation do, and one case checks that the first period's charge does not rise. Three
cases cover the centring path: a slow drift of the plant's frequency that the trim follows with the lock held,
a restart with the trim moved that waits before band search, and a drift past the trim's range end,
which is a loss of lock. The plant's trim lags behind the reference filter's time constant, and a
reset in lock at ss with the trim 30 codes under its preset must wait for the filter, lock and hold
lock for a whole trim period.
The planted fault `tests/faults/lock_window_cleared.patch` (a lock detector that clears its
difference every window) makes the slipping case lock, and the sign-off run's fault check catches it.

## Benches

Each bench is a plain ngspice deck written by a short Python script, run by signoff at each corner
with the cells as the SPICE that xschem netlists from their schematics. A bench runs one ngspice at
a time, each deck at the step that its fastest edge needs, set against finer runs of the same deck
(design failures, under each bench), and prints its CPU and wall time as `cpu_s` and `wall_s`.

| bench | what it runs | figures |
|---|---|---|
| `vco` | V-to-I and ring in every band at seven points of the window at the corner's supply, for seven cycles of the ring's own frequency; start-up from equal and common-mode states | range, band and span overlap, Kvco linearity, start-up failures; also at ss, -40 C and ff, 125 C, 0.665 V |
| `divider` | the ring's clamped maximum at the corner (V-to-I, ring and D2S in band 7 with `vctrl` at the supply), then the divider at every ratio 8 to 31 at 1.1 times that (never under 9.5 GHz) and at 1.5 GHz, clocked like the D2S drives it | wrong ratios, clamped maximum, top frequency, fb high time at N = 8 and 12 |
| `pump` | PFD, pump and filter: currents over the window at every code, leakage, preset, dummy node, a lock deck with fb 45 ps late into the V-to-I loaded by the ring's stages held as a latch (their heads and tails on vbp and vbn, no 4.5 GHz edge; the oscillating ring gives the same spur to five digits at tt and ff); the currents again over 30 fixed mismatch seeds | mismatch, leakage's static error, spur with the oscillator's gain; the worst seed's mismatch and the static error it implies |
| `buffer` | ring, D2S and output buffer at 4.5 GHz over 30 fixed mismatch seeds | duty cycle |
| `power` | the whole analog top in lock at 4.5 GHz | total power |
| `model` | tuning of the bands that calibration needs, the calibrated bands at vdd, at both supply ends and both temperature ends, the trim's step, 20 charge kicks for the ring's impulse sensitivity, `.noise` at 16 bias points of the cycle, the V-to-I's noise at `vctrl`, the pump's current, noise and on-time, the filter's impedance at `vctrl` (preset off, idle pump, at the lock voltage) with R, C1 and C2 fitted to it; then the phase-domain model (`model/pll.py`) on those | bandwidth and margin at every N 12 to 18, jitter by source, lock and settling times and dropped edges over 64 starts from the preset tap and from vdd, the fitted filter |
| `gain` | tuning for calibration, the filter and the pump's current, then the model (tt only; the pump fault's short bench) | bandwidth and margin at every N 12 to 18 |
| `loop` | band search and calibration on the oscillator, then the two-run form: the settling run (the analog top with the V-to-I, ring, D2S and divider as stand-ins fitted to that calibration, `klockring_ctrl` in Icarus through `d_cosim` releasing the preset with fb as far ahead as its release allows, and judging lock) and ten reference cycles with every block in transistors started in lock; the model started as each run was | the start's lead, slips, hold, static phase error and settling time (settled runs only), the model's agreement on the ten cycles (on the settling run printed), the logic's lock flag and time, the ten cycles' count and correction |
| `centre` | the window comparator by bisected operating points at the corner, at 0.665 and 0.735 V and over 4 fixed mismatch seeds; the V-to-I's reference current at all 128 trim codes and at the supply and temperature ends; ring runs in bands 0 and 7 at Vmid, codes 0, 64 and 127 at the corner and code 64 at every supply, temperature and combined end | thresholds against 42/70 and 46/70 of vdd, polarity, offset, dead band in steps, the trim's monotonicity and steps, its range in frequency against the frequency drift to the ends plus 25 % |
| `drift` | calibration at the corner from the ring's frequency against its band current (transient points) and the V-to-I's current over `vctrl` and code (slow ramps), then the supply at 0.665 and 0.735 V, the temperature at -40 and 125 C, and both together at the four corners of their ranges, the trim settled by the logic's rule against the `centre` cell's thresholds there, every N 12 to 18 | the lock voltage's smallest distance from the window's nearer edge after each kind of move, the worst point, the codes reached and the fewest codes left to a range end, and the same with the trim held at 64 |
| `logic` | `klockring_ctrl` in Icarus with cocotb, closed around the model's plant with each corner's band curves (50 cases) | failures, out-of-band and calibration flags, unknown outputs after reset |
| `flow` | `klockring_ctrl` through the kit's stock OpenROAD flow (`flow/run.sh`), then the routed block timed at the slow and fast corners, one OpenROAD session each | worst setup and hold slack over both corners, detailed-routing violations, cell count and area (printed, never binding) |

The loop bench takes the specification's two-run form at every corner. The settling run's V-to-I
stand-in follows the parabola through calibration's three measured frequencies, and its ring, D2S
and divider stand-ins work in the phase domain (the ring's phase as a voltage, fb rising at each
multiple of N), so no node carries 4.5 GHz; the output buffer, outside the loop, is left out of it.
The reference buffer, PFD, pump and filter are transistors, and `klockring_ctrl` runs from the end
of calibration: it loads the calibration's state, holds the preset, releases it with the PFD's reset
and the pump, and raises `lock` after its four windows. Its outputs reach the analog top through the
kit's `INVx1_ASAP7_75t_L`.

The settling run starts from the hardest first comparison that the logic's release can give. The
sequencer drops `pre_en` and raises `cp_en` on one reference edge after its preset wait, and the
ring runs free at the tap's frequency through that wait, so fb can stand anywhere in the period
when the loop is released. The PFD then pairs the next reference edge with the first fb edge it
takes, and fb leads most when that edge comes as soon as the PFD can take it. That lead is a
reference period less the release's lag after its own reference edge (`refi` to `cp_en` at the
top's pin, 68, 95 and 50 ps at tt, ss and ff) and less 100 ps for the PFD, about 3.8 ns. The PFD
alone took an fb edge cleanly 60 ps after its `en` at every corner and lost one at 20 ps, so the
run fails if fb's first edge comes under 60 ps after `cp_en`. A pre-run without the PFD and pump
finds the ring's phase and the release's lag, and the reference's delay then puts fb's edge 100 ps
after the release. The row `loop_start_error` holds the lead to at least 3.75 ns. The records are
paired as the three-state PFD pairs them, so a lead near a whole period stays a lead, and a slip is
an edge that the PFD loses; pairing each reference edge with the nearest fb edge would have turned
this start into a lag and its pull-in into a slip. The model is released as the logic releases, as
long after a reference edge as the run's lag.

The run lasts for whole reference cycles, those that the model from the same start needs to come
within 2.5 ps of its end and ten more, then the lock detector's four windows and ten cycles. The
windows must follow the settling because a pull-in from a large start can restart them. At ff the
fb edge crosses a reference edge about ten cycles after the release, and one cycle of the preset's
drift still sits in the detector's first count through the edge synchroniser, so its difference
moves by two and the lock flag rises 269 cycles after the release. A model still moving in the
second half of its 700 cycles fails the bench. The one-pole fit of the tail covers the second half
of the model's settling, where the decay is still clear of the simulator's sub-picosecond wobble.
Hold, static error and the settling time are printed only when that fit leaves under 5 ps to move
with its time constant inside half to twice the model's slowest pole, and the error has kept
within 10 ps of its final mean over the record's last ten cycles. Each run deletes its waveform
file before it starts, since the pre-run and the run write the same one.

The ten cycles on transistors alone start in lock with a 0.2 ns error and show the count of fb
edges and the sign of the correction. The row `model_agreement` is judged on them. The model starts
as that run did, with `vctrl` and the first comparison at the release, its PFD released as long
before the reference edge, and the calibration's three measured frequencies as its oscillator, and
the largest difference over the eleven comparisons is taken in % of the start. The settling run's
oscillator is the model's own parabola, so its agreement (`settling_step_error_pct`) is printed and
binds nothing. Started in lock, the model corrects about a tenth faster than the transistors at tt
and ff, though its ring is within 0.1 % of theirs at the release.

The loop bench at commit 7bdec27 (schematic, settling run on stand-ins, ten cycles on transistors):

| corner | fb ahead at the first comparison | release's lag | slips | settled after | tail fit, model's pole | hold | static error | lock flag | model's agreement, ten cycles | settling run's agreement | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.835 ns | 68 ps | 0 | 320 ns | 73.1 ns, 73.2 ns | 0.059 ps | 0.67 ps | 1.024 us | 12.0 % | 2.0 % | 557 s |
| ss | 3.808 ns | 95 ps | 0 | 548 ns | 98.8 ns, 101.7 ns | 0.103 ps | 3.63 ps | 1.024 us | 4.9 % | 2.0 % | 575 s |
| ff | 3.853 ns | 50 ps | 0 | 292 ns | 42.9 ns, 45.5 ns | 0.088 ps | 0.39 ps | 1.076 us | 11.6 % | 1.8 % | 570 s |

The whole loop in transistors (every block, no stand-in) runs outside CI as recorded runs, each a
`signoff sim` of `benches/loop_records.toml` or `benches/pump_records.toml` (schematic, noiseless):

| run | make target | commit | start | calibrated | settled | slips | hold | static error | wall time |
|---|---|---|---|---|---|---|---|---|---|
| N = 12 (3.0 GHz), tt | `loop-n12` | 04dc023 | Vmid preset, 0.72 ns error | band 3, code 3, 3.39 GHz/V, 38.7 uA, lock 0.438 V | 201 ns after the release | 0 | 0.41 ps | 1.38 ps | 22.0 min |
| N = 18, tt, from vdd, no preset (R7) | `loop-rail` | 04dc023 | `vctrl` at vdd (0.700 V), 0.72 ns error | band 6, code 2, 5.64 GHz/V, 35.0 uA, lock 0.385 V | 781 ns after the release | 15 | 0.006 ps | 0.64 ps | 67.4 min |
| N = 18, ss, pump at mismatch seed 22 (L2) | `loop-pump-seed` | 00df190 | preset tap, 0.7 ns error | the pump's devices at the worst seed of the pump bench | settled | 0 | 0.90 ps | 0.59 ps | 37.8 min |

Started at vdd, the ring runs above its target, so the loop slips 15 reference cycles while the
pump pulls `vctrl` down, then settles (1.3 us run; one-pole fit of the end 70.9 ns against the
model's 70.6 ns). The N = 12 run left 1.0 ps still to move (fit 73.5 ns against the model's 70.3
ns). The pump of commit 00df190 is the pump of this design (later commits changed its bench's first
guesses, not its circuit).

These runs keep their 0.7 ns start. They now also print `step_error_pct` (the model started as the
run was, over the whole run) and their slips as the PFD pairs the edges. Four of them were run again
on commit 2bcc1b7 (the circuits of the sign-off run of commit bb1fa13), with N = 15 at ss and ff added
(`make loop-n15`); the run from vdd did not finish in time and keeps its figures above.

| run | start | calibrated | slips | step error | settling tail | hold | static error | wall time |
|---|---|---|---|---|---|---|---|---|
| N = 12, tt | fb 0.67 ns late | band 2, code 2, lock 0.450 V | 0 | 2.36 % | fit 34.6 ns against the model's 69.2 ns, at the fit's lower bound, so not judged | none printed | none printed | 28.2 min |
| N = 15, ss | fb 0.67 ns late | band 6, code 5, lock 0.379 V | 0 | 5.06 % | fit 104.8 against 104.5 ns; 11.2 ps still to move at the run's end, so not settled | none printed | none printed | 45.1 min |
| N = 15, ff | fb 0.72 ns ahead | band 1, code 1, lock 0.449 V | 0 | 1.09 % | fit 33.5 against 46.6 ns, settled 185 ns after the release | 0.90 ps | 3.40 ps | 31.6 min |
| N = 18, ss, pump at seed 22 | fb 0.67 ns late | band 7, code 6, lock 0.437 V | 0 | 1.25 % | fit 99.9 against 102.5 ns, settled 329 ns after the release | 0.50 ps | 9.82 ps | 45.4 min |

No run slipped a cycle, and the model's step error stays within 5.1 % over each whole run. The N = 12
run at tt fits a settling tail half as long as the model's, which the fit's bound refuses, and the
N = 15 run at ss is too short for its slow pole; neither failure has been run down. These runs predate the
V-to-I reference's two bleeds (commit ab01162), and none has been repeated on them.

### Sign-off cost

CPU minutes of every bench run in the sign-off run of commit afabe63 (`.ci/run` in a fresh clone,
8 cores), as `make cost` prints them. The crossings are the vco bench at ss, -40 C and at ff,
125 C at either supply, and the faults column is each planted fault's rerun. Every bench's
time-out is at least twice its longest wall time here. The run took 57.9 minutes and 376
core-minutes, over its budget, and stands in the pending list. The machine was slow: in its run of
commit 54ab9bb the flow bench, on the inputs and threads of commit bb1fa13, took twice its time in
that commit's run (17.6 against 8.6 minutes; 30.4 minutes and 191 core-minutes in all there).

signoff starts the runs in the order of the rows, the specification's first: the oscillator, model,
pump, buffer, power, loop, logic, flow and drift benches at every corner, then the project's rows,
where the oscillator's crossings, the centre bench and the divider bench come in that order. The
flow runs on four threads, so that the planted layout fault's rerun (the whole flow) no longer holds
the fault stage as long (15.8 minutes on two threads in the run of commit 54ab9bb, 11.2 here).

| bench | tt | ss | ff | crossings | faults | longest wall |
|---|---|---|---|---|---|---|
| buffer | 6.5 | 5.8 | 6.6 | 0.0 | 0.0 | 6.6 |
| centre | 6.1 | 7.0 | 9.7 | 0.0 | 0.0 | 9.7 |
| divider | 6.9 | 6.7 | 8.2 | 0.0 | 16.9 | 8.2 |
| drift | 15.7 | 10.1 | 10.0 | 0.0 | 0.0 | 17.9 |
| flow | 29.6 | 0.0 | 0.0 | 0.0 | 26.2 | 15.2 |
| gain | 3.0 | 0.0 | 0.0 | 0.0 | 2.8 | 3.0 |
| logic | 4.1 | 0.0 | 0.0 | 0.0 | 4.9 | 4.9 |
| loop | 17.1 | 17.9 | 20.1 | 0.0 | 0.0 | 22.2 |
| model | 15.8 | 14.2 | 15.8 | 0.0 | 0.0 | 15.9 |
| power | 5.2 | 0.0 | 0.0 | 0.0 | 0.0 | 5.2 |
| pump | 7.1 | 8.0 | 5.9 | 0.0 | 0.0 | 8.1 |
| vco | 10.1 | 12.9 | 8.9 | 27.1 | 0.0 | 14.0 |
| all | 127.1 | 82.6 | 85.1 | 27.1 | 50.7 | 372.6 in all |
