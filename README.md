# klockring

klockring is a clock-generator IP for a system on chip: an integer-N charge-pump PLL that turns a
250 MHz reference into 3.0 to 4.5 GHz (N = 12 to 18, 250 MHz steps), calibrates its own band and
loop gain at start-up, and reports lock. Its oscillator is a four-stage differential,
voltage-clamped ring with negative-skewed (dual-delay) PMOS loads, tuned by a V-to-I converter with
an eight-band current DAC. It targets ASAP7 low-threshold FinFETs at 0.7 V ±5 %, -40 to 125 °C.
This is a pre-layout design on predictive models: each figure below comes from a schematic
simulation in ngspice or from the phase-domain model fed by such simulations, and says which.
Nothing analog is drawn.

```
 ref 250 MHz ─►[refbuf]─► PFD ─ up/dn ─► CP (3-bit code) ─► LPF (R, C1, C2, preset) ─ vctrl ─► V-to-I + band DAC
                           ▲  ▲ cp_en (reset)                  ▲ pre_en, s1 s0                      │ vbn, vbp
                           │ fb                                                                      ▼
                      divider ◄── D2S ◄── ring: 4 differential dual-delay stages, clamped ───────────┘
                   (4 × ÷2/3 + ext.)  └──► outbuf ──► clk_out (20 fF)
                           │ fb_clk
                           ▼
            klockring_ctrl (SystemVerilog, ref_clk domain): sequencer, band search, gain
            calibration, lock and loss of lock, registers ──► ndiv, band, icp, cp_en, pre_en, pre_sel
```

## Results

From `signoff run signoff/klockring.toml`, as `.ci/run` ran it in a fresh clone of commit 59544b8
with an empty HOME and `../shared` beside it (`build/signoff/klockring/spec/table.md`). Schematic
rows are simulations in ngspice on ASAP7 with every device's junction areas; model rows come from
the phase-domain model fed by that corner's block simulations; the logic rows from RTL in Icarus
and the flow rows from the logic's routed layout. "Worst" is the worst figure over tt, ss and ff,
and "Where" its corner. The datasheet (`doc/datasheet.md`) gives every row at every corner.

| Row | Limit | Worst | Where | Status | Run |
|---|---|---|---|---|---|
| `range_low` | at most 3 GHz | 2.82 GHz | ff | met | vco bench, schematic |
| `range_high` | at least 4.5 GHz | 4.802 GHz | ss | met | vco bench, schematic |
| `band_overlap` | at least 5 % | 5.9705 % | ss | met | vco bench, schematic |
| `bandwidth` | at least 7, at most 13 MHz | 10.857 MHz | ff | met | model bench, model on this corner's block simulations |
| `phase_margin` | at least 55 deg | 57.287 deg | ff | met | model bench, model on this corner's block simulations |
| `jitter` | at most 5 ps | 3.047 ps | ff | met | model bench, model on this corner's block simulations |
| `jitter_stretch` | at most 3.5 ps | 3.047 ps | ff | met (stretch) | model bench, model on this corner's block simulations |
| `lock_time` | at most 3 us | 1.024 us | tt | met | model bench, model on this corner's block simulations |
| `ref_spur` | at most -35 dBc | -47.522 dBc | ff | met | pump bench, schematic |
| `duty_cycle` | at least 45, at most 55 % | 48.654 % | ff | met | buffer bench, schematic, 30 seeds |
| `duty_samples` | at least 30  | 30 | tt | met | buffer bench, schematic, 30 seeds |
| `power` | at most 13 mW | 5.1402 mW | tt | met | power bench, schematic |
| `power_stretch` | at most 9 mW | 5.1402 mW | tt | met (stretch) | power bench, schematic |
| `lock_typical` | at most 10 ps | 0.089339 ps | tt | met | loop bench, schematic (settling run: stand-in oscillator and divider) |
| `lock_corners` | at most 10 ps | 0.12087 ps | ss | met | loop bench, schematic (settling run: stand-in oscillator and divider) |
| `static_phase_error` | at most 100 ps | 3.6458 ps | ss | met | loop bench, schematic (settling run: stand-in oscillator and divider) |
| `model_agreement` | at most 20 % | 2.7038 % | tt | met | loop bench, schematic (settling run: stand-in oscillator and divider) |
| `logic_bench` | at most 0  | 0 | tt | met | logic bench, RTL in Icarus |
| `logic_out_of_band` | at least 1  | 1 | tt | met | logic bench, RTL in Icarus |
| `logic_cal_fail` | at least 1  | 1 | tt | met | logic bench, RTL in Icarus |
| `logic_reset` | at most 0  | 0 | tt | met | logic bench, RTL in Icarus |
| `logic_setup_slack` | at least 0 ns | 0.3256 ns | tt | met | flow, routed layout |
| `logic_hold_slack` | at least 0 ns | 0.0198 ns | tt | met | flow, routed layout |
| `logic_routed` | at most 0  | 0 | tt | met | flow, routed layout |
| `drift_supply` | at least 10 mV | 57.287 mV | ss | met | drift bench, schematic |
| `drift_temperature` | at least 10 mV | 57.287 mV | ss | met | drift bench, schematic |

The eight fractional-N and spread-spectrum rows (`frac_*`, `ssc_*`) are not built yet and stand in
`signoff/pending`, with the project row `vco_kvco_linearity` (13.0 to 15.4 %, missed after three
attempts). `model_agreement` is still judged against the settling run, whose oscillator is the
model's own stand-in (design review D3, open). The spec checks ended OPEN, every failing item on the
pending list, the four planted faults were caught, and the run's last line was SIGNOFF OPEN.

Jitter is an estimate from simulated sensitivities and device noise, through the model (model
bench): 2.46 ps at tt, 1.90 ps at ss and 3.05 ps at ff. At ff the V-to-I and its bias chain give
2.46 ps, the ring's devices 1.68 ps (a figure of merit of -152.0 dBc/Hz against the ring-oscillator
bound of -165.2), the filter resistor 0.61 ps, the pump 0.20 ps, the reference (stated -150 dBc/Hz
floor) 0.11 ps and the divider 0.03 ps. The cross-coupled pair at the clamp's size brought the ring's
term at ff from 3.39 ps (CI run of commit 9524b73) to 1.68 ps (design failures, "Junction areas").

Power at 4.5 GHz at tt (power bench, each block on its own supply source, schematic): 5.14 mW in
all; ring 4.39, V-to-I 0.49, pump 0.11, D2S and output buffer 0.07, divider 0.02, trim 0.01 mW, and
the filter's ladder, window comparator, PFD and reference buffer 0.01 mW together.

### Sign-off cost

`.ci/run` of that commit on this 8-core machine took 30.3 minutes (1815 s) and 177 core-minutes of
CPU (user plus system, `/usr/bin/time` around `.ci/run`); CI stops a run at 120 minutes and a later machine may
have 2 cores, so the budget is 35 minutes and 240 core-minutes. Each bench runs one ngspice at a
time and signoff one bench run a core, so the load stays at the core count on 8 cores and on 2.
Every bench prints `cpu_s` and `wall_s`, and `make cost` tabulates them (CPU minutes by bench; the
crossings are the vco bench at ss, -40 C and at ff, 125 C, 0.665 V; the faults column is each
planted fault's rerun):

| bench | tt | ss | ff | crossings | faults | longest wall |
|---|---|---|---|---|---|---|
| buffer | 3.7 | 3.5 | 3.8 | 0.0 | 0.0 | 4.5 |
| centre | 1.1 | 0.7 | 3.0 | 0.0 | 0.0 | 3.0 |
| divider | 4.0 | 3.8 | 4.7 | 0.0 | 10.8 | 4.7 |
| drift | 5.1 | 4.4 | 4.9 | 0.0 | 0.0 | 5.5 |
| flow | 12.7 | 0.0 | 0.0 | 0.0 | 13.3 | 8.8 |
| gain | 1.6 | 0.0 | 0.0 | 0.0 | 1.6 | 1.6 |
| logic | 1.9 | 0.0 | 0.0 | 0.0 | 1.9 | 2.0 |
| loop | 8.5 | 8.1 | 10.2 | 0.0 | 0.0 | 11.6 |
| model | 7.5 | 6.5 | 7.8 | 0.0 | 0.0 | 9.0 |
| power | 3.0 | 0.0 | 0.0 | 0.0 | 0.0 | 3.3 |
| pump | 3.2 | 3.6 | 3.4 | 0.0 | 0.0 | 4.3 |
| vco | 5.5 | 6.6 | 4.2 | 11.6 | 0.0 | 7.6 |
| all | 57.8 | 37.2 | 42.1 | 11.6 | 27.6 | 176.1 in all |

Every bench's time-out (`minutes` in `signoff/klockring.toml`) is at least twice its longest wall
time above. The same sign-off on commit 224f1ad, before these changes, ran past its time-outs and
ended SIGNOFF FAIL after 119.5 minutes (design failures, "Sign-off cost").

## Blocks

| block | file | what it is |
|---|---|---|
| `ring_stage` | `analog/ring_stage.sch` | NMOS inputs from stage k-1, skewed PMOS loads from stage k-2 steering a PMOS head current, NMOS clamp across the pair, cross-coupled NMOS pair at the clamp's size for the common mode, 167 fF delay capacitors; six times its first size, every device with its junction areas |
| `ring` | `analog/ring.spice` | four stages, one crossing |
| `vtoi` | `analog/vtoi.sch` | eight NMOS band legs (fixed NMOS on a filtered bias from a reference diode under its zero-temperature-coefficient density, so the band current rises with temperature, degenerated tuning NMOS and PMOS compensator on `vctrl`) into the diode of the ring's heads, tuning cascode as the clamp |
| `d2s`, `outbuf` | `analog/d2s.sch`, `analog/outbuf.sch` | AC-coupled self-biased inverters (no input-pair offset), output buffer for 20 fF |
| `div23`, `div23s`, `divider` | `analog/div23.sch`, `analog/div23s.sch`, `analog/divider.spice` | four ÷2/3 cells of the Vaucher kind (TSPC at positions 1 and 2, static with keepers at 3 and 4) with range extension, ratios 8 to 31 |
| `pfd`, `cp`, `lpf`, `refbuf` | `analog/*.sch` | NAND-reset tri-state PFD held in reset while `cp_en` is low, current-steering pump with a dummy branch, a vdd/R-referenced unit current and a full-size replica of both source arrays for up/down matching, passive second-order filter with a vdd-ladder preset, reference buffer |
| `centre`, `trim` | `analog/centre.sch`, `analog/trim.sch` | the centring path's window comparator on `vctrl` (42/70 and 46/70 of vdd, unclocked) and its 7-bit resistor DAC beside the V-to-I's reference resistor (preset code 64) |
| `klockring` | `analog/klockring.spice` | the whole analog top |
| `klockring_ctrl` | `logic/*.sv` | the control logic |
| model | `model/pll.py`, `model/loop.py` | the phase-domain model: loop gain, bandwidth and margin, phase noise by source, the time-domain loop the logic bench closes around |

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
that biases the ring's heads. Every band tunes by about 25 % over
the control window, with a V1..V2 gain of 1.0 to 1.5 times the frequency per volt over the corners
and crossings (vco bench; the port record, "Results").

The control window and the filter's three preset taps (V1, Vmid, V2) are fractions of vdd (0.36,
0.44 and 0.52 V at 0.70 V). After reset the logic holds the pump off and the PFD in reset, presets
the filter to Vmid, counts fb over 256 reference cycles in each band, and picks the band whose count
is nearest the target and whose V1..V2 span holds it. The counts at V1 and V2 then set the pump code,
code = round(515 / (count at V2 - count at V1)) - 8, which holds Icp·Kvco/N constant because the
counts already carry Kvco/N. The filter is preset to the tap nearest the lock voltage interpolated
from the two counts, and the preset and the PFD's reset are released together. Lock is judged on a
running difference of fb and reference edges that is never cleared while the pump runs: lock when it
stays within ±1 over four windows of 64 cycles (1.024 µs at least), loss of lock when it moves by
more than 2. A loss of lock, or no lock 2048 cycles after a release, sets the sticky `lol` and
restarts at band search.

The V-to-I's fixed legs sit behind a 2 MΩ, 10 pF filter (20 to 25 µs). The reset that follows
power-up must therefore last at least 160 µs before band search starts.

Calibration fixes band and pump code once, but the lock voltage drifts with supply and temperature
(the fixed legs mirror (vdd - Vgs)/Rref, and the tuning device's threshold moves with temperature).
A slow centring path holds it near Vmid in lock. The window comparator `centre` watches `vctrl`
against 42/70 and 46/70 of vdd, and once every 16384 reference cycles (65.5 µs) in lock the logic
steps the 7-bit trim of the V-to-I's reference current by one code: up while `vctrl` is above the
window (more fixed current, so the loop answers with a lower `vctrl`), down while it is below, and
not at all inside it or with both outputs high. The trim sits beside the reference resistor (Rref
holds 1/8 of the preset conductance, the DAC 7/8), so code 64 gives the former reference current and
one code moves it by 0.80 to 1.59 % (centre bench, schematic, the sign-off run above). The trim is held at 64 through band search and
calibration, returned to 64 by a loss of lock or a restart, and a step past code 0 or 127 is a loss
of lock; after a restart that finds the trim moved, the sequencer waits 32768 reference cycles for
the reference filter before band search. The steps are static between updates and the comparator is
unclocked, so the path adds no noise in the loop's band; its rate, about 15 000 steps a second, is
332 to 359 times under the loop's slowest crossover (model, the sign-off run above).

## Control logic

`klockring_ctrl` (`logic/`, synthesisable SystemVerilog, one module a file) runs in the reference
domain. The fb edges are counted in fb_clk's own domain by a 6-bit counter that crosses as a Gray
code through two flops.

Its pins and register map are in the datasheet ("Pins", "Registers"). NDIV (address 0) holds N,
reset 18; a write of 8 to 31 restarts band search and calibration, and any other value is refused
with `write_error` set. STATUS (address 1) carries `lock`, the sticky `lol` and the sequencer's
state. For two reference cycles after `rst_n` rises the reset synchronizer still holds the register
block, so software must wait that long before its first write.

The logic bench runs 40 cases around the model's plant with the tt, ss and ff band curves of the vco
bench (`tests/cases/`, generated from the vco runs by `tests/cases/make_band_curves.py`): every N 12
to 18 at each corner (right band, code within the count's tolerance of the calibration's arithmetic,
lock within 3 us), a target outside every band, calibration clamped at both ends, loops slipping 1 %
and 3 % off frequency, loss of lock from lock, a drift that only the next band can hold, `vctrl` put
at vdd in lock, bad register writes, N written during lock, reset from power-up and during lock, and three cases
of the centring path: a slow drift of the plant's frequency that the trim follows with the lock held,
a restart with the trim moved that waits before band search, and a drift past the trim's range end,
which is a loss of lock.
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
| `model` | tuning of the bands that calibration needs, the calibrated bands at both supply ends and both temperature ends, the trim's step, 20 charge kicks for the ring's impulse sensitivity, `.noise` at 16 bias points of the cycle, the V-to-I's noise at `vctrl`, the pump's current, noise and on-time, the filter's impedance at `vctrl` (preset off, idle pump, at the lock voltage) with R, C1 and C2 fitted to it; then the phase-domain model (`model/pll.py`) on those | bandwidth and margin at every N 12 to 18, jitter by source, lock time, the fitted filter |
| `gain` | tuning for calibration, the filter and the pump's current, then the model (tt only; the pump fault's short bench) | bandwidth and margin at every N 12 to 18 |
| `loop` | band search and calibration on the oscillator, then the two-run form: the settling run (the analog top with the V-to-I, ring, D2S and divider as stand-ins fitted to that calibration, `klockring_ctrl` in Icarus through `d_cosim` releasing the preset with a 0.7 ns phase error and judging lock) and ten reference cycles with every block in transistors started in lock; the model from the settling run's start | hold, static phase error (settled runs only), the model's agreement, the logic's lock flag and time, the ten cycles' count and correction |
| `centre` | the window comparator by bisected operating points at the corner, at 0.665 and 0.735 V and over 4 fixed mismatch seeds; the V-to-I's reference current at all 128 trim codes and at the supply and temperature ends; ring runs in bands 0 and 7 at Vmid, codes 0, 64 and 127 at the corner and code 64 at every supply, temperature and combined end | thresholds against 42/70 and 46/70 of vdd, polarity, offset, dead band in steps, the trim's monotonicity and steps, its range in frequency against the frequency drift to the ends plus 25 % |
| `drift` | calibration at the corner from the ring's frequency against its band current (transient points) and the V-to-I's current over `vctrl` and code (slow ramps), then the supply at 0.665 and 0.735 V, the temperature at -40 and 125 C, and both together at the four corners of their ranges, the trim settled by the logic's rule against the `centre` cell's thresholds there, every N 12 to 18 | the lock voltage's smallest distance from the window's nearer edge after each kind of move, the worst point, the codes reached and the fewest codes left to a range end, and the same with the trim held at 64 |
| `logic` | `klockring_ctrl` in Icarus with cocotb, closed around the model's plant with each corner's band curves (40 cases) | failures, out-of-band and calibration flags, unknown outputs after reset |
| `flow` | `klockring_ctrl` through the kit's stock OpenROAD flow (`flow/run.sh`), then the routed block timed at the slow and fast corners, one OpenROAD session each | worst setup and hold slack over both corners, detailed-routing violations, cell count and area (printed, never binding) |

The loop bench takes the specification's two-run form at every corner. The settling run's V-to-I
stand-in follows the parabola through calibration's three measured frequencies, and its ring, D2S
and divider stand-ins work in the phase domain (the ring's phase as a voltage, fb rising at each
multiple of N), so no node carries 4.5 GHz; the output buffer, outside the loop, is left out of it.
The reference buffer, PFD, pump and filter are transistors, and `klockring_ctrl` runs from the end
of calibration: it loads the calibration's state, holds the preset, releases it with the PFD's reset
and the pump, and raises `lock` after its four windows. Its outputs reach the analog top through the
kit's `INVx1_ASAP7_75t_L`. The run lasts until the model, started the same way, has settled and
the lock flag has had time to rise, and prints hold and static error only when a one-pole fit of
the record's end leaves under 5 ps to move. The ten cycles on transistors alone start in lock with
a 0.2 ns error and show the count of fb edges and the sign of the correction.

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

## Use

You need, on the machine: ngspice 45 with OSDI, xschem, Icarus Verilog 13, OpenROAD and Yosys with
OpenROAD-flow-scripts (`$FLOW_HOME`, default `/opt/orfs/flow`), the ASAP7 kit under `$PDK_ROOT`, GNU make, Python 3 with the packages in `requirements.txt` (cocotb among them), and
**`signoff`**, the project's sign-off command (`signoff help`). signoff judges every figure against
the locked rows in `signoff/klockring.limits.toml` and the project's own rows in
`signoff/klockring.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

- `make` builds the netlists from the schematics and runs the typical corner's loop bench
  (`signoff sim signoff/klockring.toml loop --corner tt`), then prints its table.
- `make test` is CI's test command: every netlist from source, the Python tests, the pending list,
  and `signoff run signoff/klockring.toml` whole, one bench run a core (`-j` from `nproc`).
- `make cost` prints the CPU and wall time of every bench run of the last sign-off run.

`.ci/run` installs the Python packages and calls `make test`.

Longer runs are make targets outside CI, each recorded in the documents: `make loop-n12`,
`make loop-rail` and `make loop-pump-seed` (the whole loop in transistors at N = 12, from vdd, and at
ss with the pump at its worst mismatch seed), `make crossings` (each block's shortest bench at the
crossings of the ranges), `make wires` (every bench with the ring's wire loads doubled, then the
report's tables), `make pushing` (supply pushing in every band and at the 4.5 and 3.0 GHz lock
points, tt, ss and ff) and `make dual-delay` (the ring against the same ring with unskewed loads,
tt), the last two from `benches/datasheet_records.toml` into `records/`. `make flow` takes the
logic through the kit's stock OpenROAD flow alone (the sign-off run does it in its `flow` bench),
`make layout-png` draws its routed layout, and `make datasheet` fills `doc/datasheet.md` from the
sign-off run in `build/signoff/klockring`.

## Documents

`doc/datasheet.md` is the IP's datasheet: pins, registers, frequency plan, operating conditions and
every electrical figure at each corner with its run. `doc/port-record.md` says what 0.7 V did to the published 2.5 V cell and what changed in response.
`doc/design_review.rst` holds every fault found in the reviews of the plan and of the first loop,
with its fix and the test or run that covers it. `doc/wire-loads.md` says how every margin moves with the ring's wire loads doubled
and how much load the ring can take; `doc/crossings.md` holds each block at the crossings that the
ranges allow. `doc/pushing.md` gives the ring's supply pushing by band and the spur of supply
ripple, `doc/dual-delay.md` what the skewed loads buy against a conventional ring, and
`doc/flow.md` the logic's layout from the kit's stock OpenROAD flow, with its constraints and
results. `doc/failures.md` keeps each design failure met: what failed, its cause, its fix. The
plots in `doc/plots/` are `tuning.png` (vco bench, tt, schematic), `lock.png` (the loop bench's
settling run at tt in the sign-off run: stand-in oscillator and divider, transistor PFD, pump and
filter, the logic in Icarus), `phase_noise.png` (model bench at the worst corner, an estimate from
simulated sensitivities and device noise), `ring_phases.png` (vco bench, tt, the skewed PMOS gate
leading the NMOS input by one stage), `ring_reach.png` (vco bench at ss and at ss, -40 C with more
wire load on the ring, schematic), `pushing.png` (pushing bench, tt, ss and ff, schematic) and
`layout.png` (the logic's routed layout from the stock flow). `doc/crossings.md` was re-run on the present ring
(two misses there stand in the pending list). The wire-load, pushing and dual-delay records, the
port record's results, `ring_reach.png` and `pushing.png` were made on earlier designs (each names
its commit): before the cross-coupled pair went to the clamp's size,
and the pushing and dual-delay records before the junction areas. They have not been re-run on
the present ring.
