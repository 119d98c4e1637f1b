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
