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
| `div23`, `divider` | `analog/div23.sch`, `analog/divider.spice` | four ÷2/3 cells of the Vaucher kind with range extension, ratios 8 to 31 |
| `pfd`, `cp`, `lpf`, `refbuf` | `analog/*.sch` | NAND-reset tri-state PFD, current-steering pump with dummy branch and a vdd/R-referenced unit current, passive second-order filter with a vdd-ladder preset, reference buffer |
| `klockring` | `analog/klockring.spice` | the whole analog top |

The control logic (sequencer, band search, gain calibration, lock detection, registers), the
phase-domain model and the logic's layout flow are not built yet; `signoff/pending` lists them with
every row that is not met.

## Results

RESULTS_TABLE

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

WALL_TIMES

Plots (each from the run named under it): `docs/plots/tuning.png` (vco bench, tt, schematic),
`docs/plots/lock.png` (loop bench, tt, schematic), `docs/plots/ring_phases.png` (vco bench, tt,
band 6 at Vmid: the skewed PMOS gate of stage 2, o0p, leads its NMOS input o1p by one stage).

Documents: `docs/port-record.md` (what 0.7 V did to the published 2.5 V cell), `docs/review.md`
(each fault of the plan's reviews and the test or run that covers it), `docs/failures.md` (each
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
