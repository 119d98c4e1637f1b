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

From `signoff run signoff/klockring.toml`, as `.ci/run` ran it in a fresh clone of commit 9524b73
with an empty HOME (`build/signoff/klockring/spec/table.md`). Transistor rows are schematic
simulations in ngspice on ASAP7 with every device's junction areas, (model) rows come from the
phase-domain model fed by that corner's block simulations, the logic rows from RTL in Icarus, and
the flow rows from the logic's routed layout. "Worst" is the worst corner's figure; "Least" and
"Greatest" span the corners run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band, over the control window that the pump holds (transistor bench) | at most 3 | 2.8347 | GHz | ff | 1.3866 | 2.8347 | met on the schematic |
| highest frequency of the highest band, over the control window that the pump holds (transistor bench) | at least 4.5 | 4.8489 | GHz | ss | 4.8489 | 9.5229 | met on the schematic |
| each pair of adjacent bands: top of the lower less bottom of the upper, over the bottom of the upper (transistor bench) | at least 5 | 6.4688 | % | ss | 6.4688 | 9.3183 | met on the schematic |
| closed-loop bandwidth after gain calibration, every ratio 12 to 18 (model) | at least 7, at most 13 | 10.745 | MHz | tt | 9.2707 | 10.745 | met on the schematic |
| phase margin after gain calibration, every ratio 12 to 18 (model) | at least 55 | 57.239 | deg | ff | 57.239 | 58.278 | met on the schematic |
| integrated rms jitter, 10 kHz to 100 MHz, at 4.5 GHz; an estimate from simulated sensitivities and device noise (model) | at most 5 | 4.0413 | ps | ff | 2.1395 | 4.0413 | met on the schematic |
| stretch: integrated rms jitter, 10 kHz to 100 MHz, at 4.5 GHz (model estimate) | at most 3.5 | 4.0413 | ps | ff | 2.1395 | 4.0413 | missed on the schematic (stretch) |
| from the end of calibration to lock, every ratio 12 to 18 (model) | at most 3 | 1.024 | us | tt | 1.024 | 1.024 | met on the schematic |
| reference spur from the PFD and pump in lock, with the oscillator's gain (transistor bench) | at most -35 | -48.727 | dBc | ff | -54.483 | -48.727 | met on the schematic |
| output duty cycle at 4.5 GHz, every sample of the fixed-seed mismatch run (buffer bench) | at least 45, at most 55 | 48.687 | % | ss | 48.687 | 50.47 | met on the schematic |
| mismatch samples in the duty-cycle run, threshold offsets drawn from the stated sigma | at least 30 | 30 |  | tt | 30 | 30 | met on the schematic |
| the whole IP locked at 4.5 GHz (schematic) | at most 13 | 5.5089 | mW | tt | 5.5089 | 5.5089 | met on the schematic |
| stretch: the whole IP locked at 4.5 GHz (schematic) | at most 9 | 5.5089 | mW | tt | 5.5089 | 5.5089 | met on the schematic (stretch) |
| phase wander over the last ten reference cycles, after settling from a preset phase error (transistor loop run) | at most 10 | 0.06891 | ps | tt | 0.06891 | 0.06891 | met on the schematic |
| phase wander over the last ten reference cycles, after settling from a preset phase error (transistor loop run) | at most 10 | 0.06891 | ps | tt | 0.021952 | 0.06891 | met on the schematic |
| magnitude of the mean offset between reference and divided clock in lock, untrimmed (transistor loop run) | at most 100 | 3.7505 | ps | ss | 0.55152 | 3.7505 | met on the schematic |
| largest difference between the model's and the transistors' responses to a phase step, in % of the step | at most 20 | 2.8618 | % | ff | 1.9227 | 2.8618 | met on the schematic |
| failed checks of the self-checking logic bench, closed around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| band search flags a target outside every band as failed | at least 1 | 1 |  | tt | 1 | 1 | met |
| gain calibration flags a case that it cannot meet | at least 1 | 1 |  | tt | 1 | 1 | met |
| outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.3256 | ns | tt | 0.3256 | 0.3256 | met |
| worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.0198 | ns | tt | 0.0198 | 0.0198 | met |
| violations left after detailed routing of the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| smallest distance of the lock voltage from the control window's nearer edge, every lock point N = 12 to 18, after the supply moves from the corner's own to either end of 0.665 to 0.735 V, band and code from calibration at the corner and any slow centring path settled (transistor bench) | at least 10 | 56.999 | mV | ff | 56.999 | 58.035 | met on the schematic |
| smallest distance of the lock voltage from the control window's nearer edge, every lock point N = 12 to 18, after the temperature moves from the corner's own to either end of -40 to 125 C, band and code from calibration at the corner and any slow centring path settled (transistor bench) | at least 10 | 57.039 | mV | ss | 57.039 | 63.406 | met on the schematic |
| integrated rms jitter, 10 kHz to 100 MHz, fractional mode at 4.475 GHz (N = 17, F = 0.9); an estimate from simulated sensitivities, device noise and the modulator's error through the measured PFD, pump and phase spacing (model) | at most 5 |  | ps |  |  |  | not measured |
| worst fractional spur 10 kHz to 100 MHz from the carrier, N = 17 with F = 2^-10, 2^-6, 0.04, 0.25, 0.5, 1/3 and 0.9, with the pump's measured nonlinearity and the phase spacing of the worst mismatch seed (model) | at most -40 |  | dBc |  |  |  | not measured |
| closed-loop bandwidth in fractional mode after gain calibration, N.F = 12.04 and 17.9 (model) | at least 7, at most 13 |  | MHz |  |  |  | not measured |
| phase margin in fractional mode after gain calibration, N.F = 12.04 and 17.9 (model) | at least 55 |  | deg |  |  |  | not measured |
| fractional mode (N = 17, F = 0.9): the logic's lock flag rises after its own release and stays up to the end of the settling run (modulator in Icarus; PFD, pump and filter in transistors) | at least 1 |  |  |  |  |  | not measured |
| fb periods, in ten reference cycles in fractional mode with every block in transistors started in lock, whose length in eighths of a ring period differs from what the modulator asked for (transistor run) | at most 0 |  |  |  |  |  | not measured |
| fall of the output spectrum's largest 100 kHz band with the spread on, against the unspread tone, at 4.5 GHz (model) | at least 15 |  | dB |  |  |  | not measured |
| losses of lock, by the logic's rule, over two spread periods started in lock at 4.5 GHz (model) | at most 0 |  |  |  |  |  | not measured |
| highest frequency of the highest band at ss, -40 C, 0.665 V (transistor bench) | at least 4.5 | 4.8128 | GHz | ss temp=-40 | 4.8128 | 4.8128 | met on the schematic |
| lowest frequency of the lowest band at ff, 125 C, 0.665 V (transistor bench) | at most 3 | 2.545 | GHz | ff temp=125 vdd=0.665 | 2.545 | 2.545 | met on the schematic |
| worst adjacent band overlap over the window at ss, -40 C, 0.665 V (transistor bench) | at least 5 | 10.699 | % | ss temp=-40 | 10.699 | 10.699 | met on the schematic |
| worst adjacent band overlap over the window at ff, 125 C, 0.665 V (transistor bench) | at least 5 | 6.1681 | % | ff temp=125 vdd=0.665 | 6.1681 | 6.1681 | met on the schematic |
| worst overlap of adjacent V1..V2 spans at ss, -40 C, 0.665 V (transistor bench) | at least 1 | 5.0023 | % | ss temp=-40 | 5.0023 | 5.0023 | met on the schematic |
| worst overlap of adjacent V1..V2 spans at ff, 125 C, 0.665 V (transistor bench) | at least 1 | 2.1005 | % | ff temp=125 vdd=0.665 | 2.1005 | 2.1005 | met on the schematic |
| worst \|Iup - Idn\| over their mean across the control window, every pump code (transistor bench) | at most 10 | 0.91993 | % | ss | 0.052145 | 0.91993 | met on the schematic |
| static phase error from leakage into vctrl (pump idle, preset off) over Icp at code 0, times Tref; binding at ff, 125 C, 0.665 V (transistor bench) | at most 45 | 1.4364 | ps | ss | 0.023128 | 1.4364 | met on the schematic |
| largest movement of the pump's dummy node during and 20 ns after a 3.3 ns one-sided pulse at code 7 (transistor bench) | at most 25 | 19.224 | mV | ff | 11.668 | 19.224 | met on the schematic |
| fixed-seed samples of the pump's threshold offsets, drawn from the stated sigma (transistor bench) | at least 30 | 30 |  | tt | 30 | 30 | met on the schematic |
| worst sample's \|Iup - Idn\| over their mean across the control window at the lock code, the pump at drawn threshold offsets (transistor bench) | at most 10 | 7.9592 | % | ff | 4.8252 | 7.9592 | met on the schematic |
| static phase error that the worst sample implies: the PFD's reset pulse in lock times its mismatch, plus the leakage term (transistor bench) | at most 45 | 5.1368 | ps | ss | 3.374 | 5.1368 | met on the schematic |
| ratios 8 to 31 whose count of input cycles per output cycle differs from p: every ratio at 1.1 times the ring's clamped maximum that the bench measures at the corner (band 7, vctrl at the supply; never under 9.5 GHz), ratios 8, 9, 15, 17 and 31 at the ring's lowest frequency (1.5 GHz) (transistor bench) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| window comparator's upper threshold (hi rises above it) less 46/70 of the corner's vdd (transistor bench) | at least -3, at most 3 | 0.234 | mV | tt | 0.078 | 0.234 | met on the schematic |
| window comparator's lower threshold (lo rises below it) less 42/70 of the corner's vdd (transistor bench) | at least -3, at most 3 | 0.078 | mV | tt | 0.078 | 0.078 | met on the schematic |
| worst of both thresholds less 42/70 and 46/70 of vdd, the supply at 0.665 and at 0.735 V (transistor bench) | at least -3, at most 3 | 0.234 | mV | tt | 0.078 | 0.234 | met on the schematic |
| outputs not at the expected clean level: at V2 hi high and lo low, at V1 lo high and hi low, both low at Vmid and with en low; the corner's supply, 0.665 and 0.735 V (transistor bench) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| rms shift of both thresholds over 4 fixed mismatch seeds of the comparator (transistor bench) | at most 7 | 4.0734 | mV | ff | 3.9201 | 4.0734 | met on the schematic |
| narrowest dead band, nominal and the 4 seeds, over the largest trim step as a move of vctrl (the heads' current step over its slope on vctrl, bands 0 and 7) (transistor bench) | at least 2 | 3.4813 |  | ss | 3.4813 | 4.3371 | met on the schematic |
| codes 0 to 126 whose next code does not raise the V-to-I's reference current (the logic steps up on hi) (transistor bench) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| reference current's step from code 0 to 1, in % of its preset (64) value; two steps of 3.5 % fill the 38 mV dead band at 0.665 V at the least tuning gain (1.1 f/V) if f moved 0.6 of it (transistor bench) | at most 3.5 | 1.5912 | % | tt | 1.5416 | 1.5912 | met on the schematic |
| reference current's step from code 63 to 64, in % of its preset value (transistor bench) | at most 3.5 | 1.1754 | % | ff | 1.0248 | 1.1754 | met on the schematic |
| reference current's step from code 126 to 127, in % of its preset value (transistor bench) | at most 3.5 | 0.99507 | % | ff | 0.80346 | 0.99507 | met on the schematic |
| reference current at code 127 over the preset's, less 1, least of the corner's own supply and temperature, 0.665 and 0.735 V, -40 and 125 C; at least the worst band's drift (19.4 %, design review D1) plus 25 % (transistor bench) | at least 24.3 | 56.892 | % | ss | 56.892 | 59.879 | met on the schematic |
| 1 less the reference current at code 0 over the preset's, least of the same conditions (transistor bench) | at least 24.3 | 78.551 | % | ss | 78.551 | 78.841 | met on the schematic |
| the heads' current at code 127 over the preset's, less 1, against 1.25 times the band's frequency drift at a fixed vctrl from 125 to -40 C at ss (band 0 19.4 %, band 7 7.5 %, design review D1); worst of bands 0 and 7 (transistor bench) | at least 1 | 1.7817 |  | ss | 1.7817 | 2.0276 | met on the schematic |
| the same for code 0 against the same drifts (transistor bench) | at least 1 | 2.5017 |  | ss | 2.5017 | 2.6098 | met on the schematic |
| worst overlap of adjacent bands' V1..V2 spans, which band search uses, at the corner's supply (transistor bench) | at least 1 | 2.0999 | % | ss | 2.0999 | 4.4179 | met on the schematic |
| worst band: local Kvco at V1, Vmid and V2 against the V1..V2 secant that calibration measures (transistor bench) | at most 6 | 13.142 | % | tt | 12.053 | 13.142 | missed on the schematic |
| starts of the ring (lowest and highest band) from equal outputs in each stage, alternating equal levels and the 90-degree common-mode patterns that end in no differential oscillation (transistor bench) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| closed-loop bandwidth with the lock at V1 and the local Kvco there, pump code from calibration, every ratio 12 to 18 (model) | at least 7, at most 13 | 11.841 | MHz | ff | 9.5374 | 11.841 | met on the schematic |
| closed-loop bandwidth with the lock at V2 and the local Kvco there, pump code from calibration, every ratio 12 to 18 (model) | at least 7, at most 13 | 8.7063 | MHz | ss | 8.7063 | 10.026 | met on the schematic |
| phase margin with the lock at V1 and the local Kvco there, pump code from calibration, every ratio 12 to 18 (model) | at least 55 | 57.228 | deg | ff | 57.228 | 58.071 | met on the schematic |
| phase margin with the lock at V2 and the local Kvco there, pump code from calibration, every ratio 12 to 18 (model) | at least 55 | 56.959 | deg | ff | 56.959 | 58.595 | met on the schematic |
| losses of lock by the logic's rules (the tuning's reach, the trim's range end, a step's disturbance) over the supply and the temperature ramps, the trim step at each end of its estimate, every ratio 12 to 18 (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| smallest distance of the lock voltage from the control window's nearer edge over both ramps with the centring path, every ratio 12 to 18 (model) | at least 10 | 75.964 | mV | tt | 75.964 | 75.978 | met on the schematic |
| slowest crossover of the fast loop, the lock at V1 or V2 at every ratio 12 to 18, over the trim's steps per second (model) | at least 300 | 342.36 |  | ss | 342.36 | 361.09 | met on the schematic |
| phase error at the first comparison after the logic releases the preset (settling run: klockring_ctrl in Icarus, stand-ins for V-to-I, ring, D2S and divider) | at least 0.5 | 0.70473 | ns | ss | 0.70473 | 0.705 | met on the schematic |
| reference cycles slipped while the loop settles from the preset (settling run: klockring_ctrl in Icarus, stand-ins for V-to-I, ring, D2S and divider) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| klockring_ctrl's lock flag rose after the logic's own release and stayed up to the end of the run (settling run: klockring_ctrl in Icarus, stand-ins for V-to-I, ring, D2S and divider) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| from the logic's release of the preset to its lock flag, held to the specification's lock time (settling run: klockring_ctrl in Icarus, stand-ins for V-to-I, ring, D2S and divider) | at most 3 | 1.024 | us | tt | 1.024 | 1.024 | met on the schematic |
| fb cycles without exactly N clock cycles in ten reference cycles started in lock (ten-cycle run: every block in transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the first correction moves vctrl against the start error, and the error shrinks over ten cycles (ten-cycle run: every block in transistors, started in lock) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

The spec checks ended OPEN: every failing item stands in `signoff/pending` (the oscillator's gain
linearity, a project row missed after three attempts, and the fractional-N and spread-spectrum rows,
not built yet). The drift rows hold with 57 to 63 mV against 10 mV at every corner (drift bench,
schematic). `doc/datasheet.md` gives every figure by corner.

Jitter is an estimate from simulated sensitivities and device noise, through the model (model
bench): 3.07 ps at tt, 2.14 ps at ss and 4.04 ps at ff. At tt the ring's devices give 2.09 ps, the
V-to-I and its bias chain 2.08 ps, the filter resistor 0.79 ps, the pump 0.26 ps, the reference
(stated -150 dBc/Hz floor) 0.10 ps and the divider 0.04 ps. At ff the ring's devices give 3.39 ps
(its figure of merit -145.8 dBc/Hz against -154.9 at ss), so the 3.5 ps stretch row is missed at ff
only; it stands in `signoff/pending` as `jitter-stretch`.

Power at 4.5 GHz at tt (power bench, each block on its own supply source, schematic): 5.51 mW in
all; ring 4.73, V-to-I 0.52, pump 0.11, output buffer 0.07, D2S 0.05, divider 0.02, trim 0.01 mW,
and the filter's ladder, PFD and reference buffer under 0.01 mW together. The ring is six times its
first size for its own noise.

### The last CI run

`.ci/run` in a fresh clone of commit 9524b73, with an empty HOME and `../shared` beside it, on 8
cores (`signoff run -j 12`, one ngspice thread a run): SIGNOFF OPEN, exit 0, in 44.8 minutes
(2690 s) in all: the spec checks 34.8 minutes and the four planted faults 9.9 minutes, each fault
caught by the row named for it. That is just under the 45 minutes that CI aims at, with no margin
for a busier machine. The run before it, of commit d75a5a9, stopped on the drift bench at ss (its
ring map asked for more current than band 7 reaches); commit 9524b73 holds the map inside the
bands' reach. The pending list's `jitter-stretch` line was added after this run, from its figures.
Two later CI runs, of commits 5fc7195 and 30b6984 (a smaller cross-coupled pair, and the V-to-I at
twice its size), failed in their spec checks (ERROR): the drift and loop benches at ff, then the
pump bench at ss and ff (design failures, "Junction areas"). Both were stopped during their planted
faults, so neither judged the faults; the second printed SIGNOFF FAIL, the first no verdict. Their
analog changes were taken back out, so the analog cells are again those of the run above; no CI
run has been made of the commit that did so.

## Blocks

| block | file | what it is |
|---|---|---|
| `ring_stage` | `analog/ring_stage.sch` | NMOS inputs from stage k-1, skewed PMOS loads from stage k-2 steering a PMOS head current, NMOS clamp across the pair, cross-coupled NMOS pair for the common mode, 144 fF delay capacitors; six times its first size, every device with its junction areas |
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
one code moves it by 0.42 to 1.89 % (centre bench, schematic, CI run of commit aab8b2a). The trim is held at 64 through band search and
calibration, returned to 64 by a loss of lock or a restart, and a step past code 0 or 127 is a loss
of lock; after a restart that finds the trim moved, the sequencer waits 32768 reference cycles for
the reference filter before band search. The steps are static between updates and the comparator is
unclocked, so the path adds no noise in the loop's band; its rate, about 15 000 steps a second, is
356 to 366 times under the loop's slowest crossover (model, CI run of commit aab8b2a).

## Control logic

`klockring_ctrl` (`logic/`, synthesisable SystemVerilog, one module a file) runs in the reference
domain. The fb edges are counted in fb_clk's own domain by a 6-bit counter that crosses as a Gray
code through two flops.

| port | direction | width | meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | 250 MHz reference; every register but the fb counter |
| `rst_n` | in | 1 | asynchronous reset, active low, released through a two-flop synchronizer in each domain |
| `fb_clk` | in | 1 | divider output; clocks the fb edge counter only |
| `reg_addr` | in | 3 | register address |
| `reg_wdata` | in | 16 | write data |
| `reg_we` | in | 1 | write strobe, sampled on `ref_clk` |
| `reg_rdata` | out | 16 | the addressed register, one `ref_clk` cycle after `reg_addr` |
| `ndiv` | out | 5 | divide ratio N to the divider |
| `band` | out | 3 | band code |
| `icp` | out | 3 | pump code |
| `cp_en` | out | 1 | pump enable; low holds the PFD in reset |
| `pre_en` | out | 1 | filter preset on |
| `pre_sel` | out | 2 | preset tap s1 s0: 00 Vmid, 01 V1, 10 V2 |
| `lock` | out | 1 | lock detector |
| `lol` | out | 1 | sticky loss of lock |
| `band_fail` | out | 1 | no band's V1..V2 span holds the target; the pump stays off |
| `cal_fail` | out | 1 | gain calibration clamped the pump code |
| `centre_hi`, `centre_lo` | in | 1 each | the window comparator's outputs, static levels, each through a two-flop synchronizer in the reference domain |
| `trim` | out | 7 | the centring trim's code to the trim DAC; 64 at reset |

| address | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0 | NDIV | [4:0] | 18 | RW | divide ratio N. A write of 8 to 31 restarts band search and calibration; any other value is refused (N kept, write_error set) |
| 1 | STATUS | [0] lock | 0 | RO | lock detector |
| 1 | STATUS | [1] lol | 0 | W1C | sticky: loss of lock, or no lock 2048 cycles after a release |
| 1 | STATUS | [2] band_fail | 0 | RO | no band holds the target; pump off |
| 1 | STATUS | [3] cal_fail | 0 | RO | pump code clamped at 0 or 7 |
| 1 | STATUS | [4] write_error | 0 | W1C | sticky: a write was refused (N out of range, or a read-only or unused address) |
| 1 | STATUS | [11:8] state | 0 | RO | sequencer state, 0 to 10 (8 is run, 10 the wait for the trim's reference filter after a restart) |
| 2 | LOOP | [2:0] band, [6:4] icp, [9:8] pre_sel, [12] pre_en, [13] cp_en | 0x1044 | RO | what the sequencer drives |
| 3 | CAL_COUNT | [11:0] | 0 | RO | count at V2 less count at V1 of the last calibration |
| 4 | LOCK_DIFF | [15:0] | 0 | RO | running difference of fb and reference edges, signed |
| 5 | TRIM | [6:0] | 64 | RO | the centring trim's code |
| 6 to 7 | | | 0 | | unused; reads 0, a write sets write_error |

Writes are taken on the `ref_clk` edge where `reg_we` is high. For two reference cycles after
`rst_n` rises the reset synchronizer still holds the register block, so software must wait that long
before its first write.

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
with the cells as the SPICE that xschem netlists from their schematics.

| bench | what it runs | figures |
|---|---|---|
| `vco` | V-to-I and ring in every band at seven points of the window at the corner's supply, for seven cycles of the ring's own frequency; start-up from equal and common-mode states | range, band and span overlap, Kvco linearity, start-up failures; also at ss, -40 C and ff, 125 C, 0.665 V |
| `divider` | the ring's clamped maximum at the corner (V-to-I, ring and D2S in band 7 with `vctrl` at the supply), then the divider at every ratio 8 to 31 at 1.1 times that (never under 9.5 GHz) and at 1.5 GHz, clocked like the D2S drives it | wrong ratios, clamped maximum, top frequency, fb high time at N = 8 and 12 |
| `pump` | PFD, pump and filter: currents over the window at every code, leakage, preset, dummy node, a lock deck with fb 45 ps late; the currents again over 30 fixed mismatch seeds | mismatch, leakage's static error, spur with the oscillator's gain; the worst seed's mismatch and the static error it implies |
| `buffer` | ring, D2S and output buffer at 4.5 GHz over 30 fixed mismatch seeds | duty cycle |
| `power` | the whole analog top in lock at 4.5 GHz | total power |
| `model` | tuning and calibration, 32 charge kicks for the ring's impulse sensitivity, `.noise` at 16 bias points of the cycle, the V-to-I's noise at `vctrl`, the pump's current, noise and on-time, the filter's impedance at `vctrl` (preset off, idle pump, at the lock voltage) with R, C1 and C2 fitted to it; then the phase-domain model (`model/pll.py`) on those | bandwidth and margin at every N 12 to 18, jitter by source, lock time, the fitted filter |
| `loop` | band search and calibration on the oscillator, then the two-run form: the settling run (the analog top with the V-to-I, ring, D2S and divider as stand-ins fitted to that calibration, `klockring_ctrl` in Icarus through `d_cosim` releasing the preset with a 0.7 ns phase error and judging lock) and ten reference cycles with every block in transistors started in lock; the model from the settling run's start | hold, static phase error (settled runs only), the model's agreement, the logic's lock flag and time, the ten cycles' count and correction |
| `centre` | the window comparator by bisected operating points at the corner, at 0.665 and 0.735 V and over 4 fixed mismatch seeds; the V-to-I's reference current at all 128 trim codes and at the supply and temperature ends | thresholds against 42/70 and 46/70 of vdd, polarity, offset, dead band in steps, the trim's monotonicity, steps and range, and its cover of the drift |
| `drift` | calibration at the corner from the ring's frequency against its band current (transient points) and the V-to-I's current over `vctrl` and code (slow ramps), then the supply at 0.665 and 0.735 V and the temperature at -40 and 125 C, the trim settled by the logic's rule against the `centre` cell's thresholds there, every N 12 to 18 | the lock voltage's smallest distance from the window's nearer edge after each move, the worst point and the codes reached, and the same with the trim held at 64 |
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
  and `signoff run signoff/klockring.toml` whole.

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
`layout.png` (the logic's routed layout from the stock flow).
