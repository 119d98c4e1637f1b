# klockring

klockring is a clock-generator IP for a system on chip: an integer-N charge-pump PLL that turns a
250 MHz reference into 3.0 to 4.5 GHz (N = 12 to 18, 250 MHz steps). Its oscillator is a four-stage
differential, voltage-clamped ring with negative-skewed (dual-delay) PMOS loads, tuned by a V-to-I
converter with an eight-band geometric current DAC. It targets ASAP7 low-threshold FinFETs at
0.7 V ±5 %, -40 to 125 °C. This is a pre-layout design on predictive models: every figure below is
from schematic simulation in ngspice (or from the phase-domain model, where it says so); nothing
analog is drawn.

```
 ref 250 MHz ─►[refbuf]─► PFD ─ up/dn ─► CP (3-bit code) ─► LPF (R, C1, C2, preset) ─ vctrl ─► V-to-I + band DAC
                           ▲                                                                        │ vbn, vbp
                           │ fb                                                                      ▼
                      divider ◄── D2S ◄── ring: 4 differential dual-delay stages, clamped ───────────┘
                   (4 × ÷2/3 + ext.)  └──► outbuf ──► clk_out (20 fF)
```

| block | file | what it is |
|---|---|---|
| `ring_stage` | `analog/ring_stage.sch` | NMOS inputs from stage k-1, skewed PMOS loads from stage k-2 steering a PMOS head current, NMOS clamp across the pair, cross-coupled NMOS pair for the common mode, 10 fF delay capacitors |
| `ring` | `analog/ring.spice` | four stages, one crossing |
| `vtoi` | `analog/vtoi.sch` | fixed leg plus degenerated, clamped tuning leg, thermometer-decoded band legs in ratio about 1.14 |
| `d2s`, `outbuf` | `analog/d2s.sch`, `analog/outbuf.sch` | AC-coupled self-biased inverters (no input-pair offset), output buffer for 20 fF |
| `div23`, `div23s`, `divider` | `analog/div23.sch`, `analog/div23s.sch`, `analog/divider.spice` | four ÷2/3 cells of the Vaucher kind (TSPC at positions 1 and 2, static with keepers at 3 and 4) with range extension, ratios 8 to 31 |
| `pfd`, `cp`, `lpf`, `refbuf` | `analog/*.sch` | NAND-reset tri-state PFD, current-steering pump with dummy branch and a vdd/R-referenced unit current, passive second-order filter with a vdd-ladder preset, reference buffer |
| `klockring` | `analog/klockring.spice` | the whole analog top |

The control logic (sequencer, band search, gain calibration, lock detection, registers), the
phase-domain model and the logic's layout flow are not built yet; `signoff/pending` lists them with
every row that is not met.

## Results

The table below is the one that `signoff run signoff/klockring.toml` wrote for this design
(`build/signoff/klockring/spec/table.md`), run by `.ci/run` in a fresh clone. Every figure is from a
schematic simulation in ngspice on ASAP7 (none from a model or a layout yet). "Worst" is the worst
corner's figure; "Least" and "Greatest" span the corners run. Rows that are missed or not measured
stand in `signoff/pending` with their reasons, so the verdict is SIGNOFF OPEN, not PASS: the model,
the logic and its flow are not built, the loop at ss has not settled within its run, and the
oscillator's gain linearity misses at ss by 0.13 points.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency of the lowest band, over the control window that the pump holds (transistor bench) | at most 3 | 2.4342 | GHz | ff | 1.862 | 2.4342 | met on the schematic |
| highest frequency of the highest band, over the control window that the pump holds (transistor bench) | at least 4.5 | 5.5775 | GHz | ss | 5.5775 | 7.4475 | met on the schematic |
| each pair of adjacent bands: top of the lower less bottom of the upper, over the bottom of the upper (transistor bench) | at least 5 | 9.4863 | % | ss | 9.4863 | 11.496 | met on the schematic |
| closed-loop bandwidth after gain calibration, every ratio 12 to 18 (model) | at least 7, at most 13 |  | MHz |  |  |  | not measured |
| phase margin after gain calibration, every ratio 12 to 18 (model) | at least 55 |  | deg |  |  |  | not measured |
| integrated rms jitter, 10 kHz to 100 MHz, at 4.5 GHz; an estimate from simulated sensitivities and device noise (model) | at most 5 |  | ps |  |  |  | not measured |
| stretch: integrated rms jitter, 10 kHz to 100 MHz, at 4.5 GHz (model estimate) | at most 3.5 |  | ps |  |  |  | not measured (stretch) |
| from the end of calibration to lock, every ratio 12 to 18 (model) | at most 3 |  | us |  |  |  | not measured |
| reference spur from the PFD and pump in lock, with the oscillator's gain (transistor bench) | at most -35 | -83.695 | dBc | tt | -91.084 | -83.695 | met on the schematic |
| output duty cycle at 4.5 GHz, every sample of the fixed-seed mismatch run (buffer bench) | at least 45, at most 55 | 48.751 | % | ss | 48.751 | 51.142 | met on the schematic |
| mismatch samples in the duty-cycle run, threshold offsets drawn from the stated sigma | at least 30 | 30 |  | tt | 30 | 30 | met on the schematic |
| the whole IP locked at 4.5 GHz (schematic) | at most 13 | 0.66584 | mW | tt | 0.66584 | 0.66584 | met on the schematic |
| stretch: the whole IP locked at 4.5 GHz (schematic) | at most 9 | 0.66584 | mW | tt | 0.66584 | 0.66584 | met on the schematic (stretch) |
| phase wander over the last ten reference cycles, after settling from a preset phase error (transistor loop run) | at most 10 | 4.7239 |  | tt | 4.7239 | 4.7239 | met on the schematic |
| phase wander over the last ten reference cycles, after settling from a preset phase error (transistor loop run) | at most 10 | 12.89 |  | ss | 0.039779 | 12.89 | missed on the schematic |
| magnitude of the mean offset between reference and divided clock in lock, untrimmed (transistor loop run) | at most 100 | 37.33 | ps | ss | 0.11484 | 37.33 | met on the schematic |
| largest difference between the model's and the transistors' responses to a phase step, in % of the step | at most 20 |  | % |  |  |  | not measured |
| failed checks of the self-checking logic bench, closed around the model | at most 0 |  |  |  |  |  | not measured |
| band search flags a target outside every band as failed | at least 1 |  |  |  |  |  | not measured |
| gain calibration flags a case that it cannot meet | at least 1 |  |  |  |  |  | not measured |
| outputs still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| violations left after detailed routing of the logic | at most 0 |  |  |  |  |  | not measured |
| worst \|Iup - Idn\| over their mean across the control window, every pump code (transistor bench) | at most 10 | 2.7253 | % | ss | 0.038308 | 2.7253 | met on the schematic |
| static phase error from leakage into vctrl (pump idle, preset off) over Icp at code 0, times Tref; binding at ff, 125 C, 0.665 V (transistor bench) | at most 45 | 4.0972 | ps | ss | 0.020621 | 4.0972 | met on the schematic |
| ratios 8 to 31 whose count of input cycles per output cycle differs from p: every ratio at the ring's highest frequency (9 GHz), ratios 8, 9, 15, 17 and 31 at its lowest (1.5 GHz) (transistor bench) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| worst overlap of adjacent bands' V1..V2 spans, which band search uses, at the corner's supply (transistor bench) | at least 1 | 4.9737 | % | ss | 4.9737 | 6.3954 | met on the schematic |
| worst band: local Kvco at V1, Vmid and V2 against the V1..V2 secant that calibration measures (transistor bench) | at most 6 | 6.131 | % | ss | 4.0281 | 6.131 | missed on the schematic |
| starts of the ring (lowest and highest band) from equal outputs in each stage, alternating equal levels and the 90-degree common-mode patterns that end in no differential oscillation (transistor bench) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| phase error at the first comparison after the preset is released (transistor loop run) | at least 0.5 | 0.61887 | ns | ff | 0.61887 | 0.76297 | met on the schematic |
| reference cycles slipped while the loop settles from the preset (transistor loop run) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

Project rows of the same run (not in the locked limits): pump up/down mismatch over the window
2.73 % at worst (ss); leakage into vctrl 4.1 ps of static phase error at worst (ss; 5.1 ps in a
one-off run at ff, 125 °C, 0.665 V); divider wrong ratios 0; V1..V2 span overlap 4.97 % at worst;
Kvco linearity 6.13 % at ss (missed), 5.85 % at tt, 4.03 % at ff; ring start-up failures 0; loop
start error at least 0.62 ns; cycle slips 0.

Loop bench, this run: tt band 6, code 1, Kvco 5.96 GHz/V, hold 4.72 ps, static error 8.6 ps,
settled (within 10 ps) 368 ns after the release; ss band 6, code 3, hold 12.9 ps, static error
37 ps, still settling at 440 ns; ff band 4, code 2, hold 0.04 ps, static error 0.11 ps. Power
bench (tt): 0.67 mW for the whole IP at 4.5 GHz; in its ten averaged cycles the loop ran 0.2 %
slow with 73 ps of phase movement, near lock but not settled, from the calibration's interpolated
lock voltage.

How the loop bench runs (`benches/loop.py`, every block in transistors, `analog/klockring.spice`):
band search and gain calibration first, as the logic will make them, on the corner's own V-to-I,
ring and D2S (the band whose frequency at Vmid is nearest 4.5 GHz, then code = round(K/Δcount) − 8
from the frequencies at V1 and V2); then the filter's preset holds Vmid with the pump off for 12 ns,
the reference's phase is set so that the first comparison after the release is 0.7 ns off, and the
loop settles for 440 ns. The last ten reference cycles give `hold_ps` (largest less smallest phase
error) and `spe_ps` (magnitude of their mean). The reference enters from a pulse source with 20 ps
edges through 100 Ω; the codes through 1 kΩ; `clk_out` drives 20 fF. The run is noiseless: its
phase wander is no random jitter. Random jitter and phase noise are not estimated yet (they need
the model).

Wall time of the loop bench in that run (8 cores, every bench of the run in parallel, one
ngspice thread a run, 1.5 ps largest step): tt 29 min, ss 28 min, ff 29 min; the power bench
8 min; the whole `signoff run` 33 to 39 min (spec check 1957 s and 2327 s in the last two runs). Every corner ran the whole
transistor loop, so the specification's two-run form is not used.

Plots, all from the sign-off run above: `doc/plots/tuning.png` (vco bench, tt, schematic),
`doc/plots/lock.png` (loop bench, tt, schematic), `doc/plots/ring_phases.png` (vco bench, tt,
band 6 at Vmid: the skewed PMOS gate of stage 2, o0p, leads its NMOS input o1p by one stage).

Documents: `doc/port-record.md` (what 0.7 V did to the published 2.5 V cell), `doc/design_review.rst`
(each fault of the plan's reviews and the test or run that covers it), `doc/failures.md` (each
design failure met: what, cause, fix).

## Use

You need, on the machine: ngspice 45 with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT`, GNU make,
Python 3 with the packages in `requirements.txt`, and **`signoff`**, the project's sign-off command
(`signoff help`). signoff judges every figure against the locked rows in
`signoff/klockring.limits.toml`; its last line is the verdict, and only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

- `make` — builds the netlists from the schematics and runs the typical corner's whole transistor
  loop (`signoff sim signoff/klockring.toml loop --corner tt`), then prints its table.
- `make test` — CI's test command: every netlist from source, the Python tests, `signoff run
  signoff/klockring.toml` whole, and the pending list.

`.ci/run` installs the Python packages and calls `make test`.
