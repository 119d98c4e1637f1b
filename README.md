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

From `signoff run signoff/klockring.toml` as `.ci/run` ran it in a fresh clone of commit afabe63,
with an empty HOME and `../shared` beside it. Schematic rows are ngspice simulations on ASAP7 with
every device's junction areas, model rows the phase-domain model fed by that corner's block
simulations, logic rows RTL in Icarus, flow rows the logic's routed layout. "Worst" is the worst
figure over tt, ss and ff and "Where" its corner; the datasheet gives every row at every corner.

| Row | Limit | Worst | Where | Status | Run |
|---|---|---|---|---|---|
| `range_low` | at most 3 GHz | 2.7452 GHz | ff | met | vco bench, schematic |
| `range_high` | at least 4.5 GHz | 4.8074 GHz | ss | met | vco bench, schematic |
| `band_overlap` | at least 5 % | 5.9065 % | ss | met | vco bench, schematic |
| `bandwidth` | at least 7, at most 13 MHz | 11.011 MHz | ff | met | model bench, model on this corner's block simulations |
| `phase_margin` | at least 55 deg | 57.288 deg | ff | met | model bench, model on this corner's block simulations |
| `jitter` | at most 5 ps | 3.0723 ps | ff | met | model bench, model on this corner's block simulations |
| `jitter_stretch` | at most 3.5 ps | 3.0723 ps | ff | met (stretch) | model bench, model on this corner's block simulations |
| `lock_time` | at most 3 us | 1.156 us | tt | met | model bench, model on this corner's block simulations |
| `ref_spur` | at most -35 dBc | -47.696 dBc | ff | met | pump bench, schematic |
| `duty_cycle` | at least 45, at most 55 % | 47.937 % | ss | met | buffer bench, schematic, 30 seeds |
| `duty_samples` | at least 30  | 30 | tt | met | buffer bench, schematic, 30 seeds |
| `power` | at most 13 mW | 5.1429 mW | tt | met | power bench, schematic |
| `power_stretch` | at most 9 mW | 5.1429 mW | tt | met (stretch) | power bench, schematic |
| `lock_typical` | at most 10 ps | 0.11944 ps | tt | met | loop bench, schematic (settling run: stand-in oscillator and divider) |
| `lock_corners` | at most 10 ps | 0.11944 ps | tt | met | loop bench, schematic (settling run: stand-in oscillator and divider) |
| `static_phase_error` | at most 100 ps | 3.5958 ps | ss | met | loop bench, schematic (settling run: stand-in oscillator and divider); with every block in transistors: 3.40 ps at ff, N = 15, and 9.82 ps at ss, N = 18 with the pump at its worst mismatch seed (recorded runs of commit 2bcc1b7) |
| `model_agreement` | at most 20 % | 11.921 % | tt | met | loop bench, schematic (ten cycles, every block in transistors) |
| `logic_bench` | at most 0  | 0 | tt | met | logic bench, RTL in Icarus |
| `logic_out_of_band` | at least 1  | 1 | tt | met | logic bench, RTL in Icarus |
| `logic_cal_fail` | at least 1  | 1 | tt | met | logic bench, RTL in Icarus |
| `logic_reset` | at most 0  | 0 | tt | met | logic bench, RTL in Icarus |
| `logic_setup_slack` | at least 0 ns | 0.2526 ns | tt | met | flow, routed layout |
| `logic_hold_slack` | at least 0 ns | 0.0199 ns | tt | met | flow, routed layout |
| `logic_routed` | at most 0  | 0 | tt | met | flow, routed layout |
| `drift_supply` | at least 10 mV | 56.708 mV | tt | met | drift bench, schematic |
| `drift_temperature` | at least 10 mV | 56.888 mV | ss | met | drift bench, schematic |

The fractional-N and spread-spectrum rows (`frac_*`, `ssc_*`) are not built yet. Two project rows
are missed and stand in `signoff/pending` with them: `vco_kvco_linearity` (13.0 to 15.4 %, after
three attempts) and `vdd_start_slips` (17 edges dropped at ff, N = 12, from `vctrl` at vdd, against
15). The run ended SIGNOFF OPEN with every planted fault caught. Lock time counts from the end of
calibration over 64 starts across a reference period, and the loop bench's settling run starts from
the largest lead of fb that the logic's release can give. Recorded runs of the whole loop in transistors
at N = 12 (tt), N = 15 (ss, ff) and N = 18 (ss, pump at its worst mismatch seed) slipped no cycle,
with the model's step error 1.1 to 5.1 % over each run (28 to 45 minutes each, outside CI; the
design document has them). They ran on commit 2bcc1b7, before the V-to-I reference's two bleeds,
and have not been repeated since.

Jitter is an estimate from simulated sensitivities and device noise (model bench): 2.46 ps at tt,
1.90 ps at ss and 3.07 ps at ff, where the V-to-I gives 2.49 ps and the ring 1.68 ps (a figure of
merit of -152.5 dBc/Hz on the ring's own 3.65 mW, against the ring-oscillator bound of -165.2).
Power locked at 4.5 GHz at tt is 5.14 mW, of which the ring takes 4.39 mW and the V-to-I 0.49 mW
(power bench, schematic).

The whole `.ci/run` took 57.9 minutes (3476 s) and 376 core-minutes of CPU on this 8-core machine
(user 22306 s plus system 225 s, from /usr/bin/time around `.ci/run`), of which the spec checks took
44.6 minutes and the four planted faults 11.2. That is over the budget of 35 minutes and 240
core-minutes (the specification aims at 30 minutes; CI stops a run at 120 minutes and a later
machine may have 2 cores), and it stands in `signoff/pending`. The machine ran slow that day: the
flow bench, on the inputs of commit bb1fa13 and two threads, took 26.1 CPU-minutes and 17.6 minutes
in the sign-off run of commit 54ab9bb (63.4 minutes, 369 core-minutes in all) against 12.9 and 8.6
in that of commit bb1fa13 (30.4 minutes, 191 core-minutes in all). Each bench runs one ngspice
at a time and signoff one bench a core; the flow runs on four threads. `make cost` prints each
bench's CPU from the last sign-off run.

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

The documents live in `doc/`, each under its title:

- "klockring design": how the IP works, its blocks, the control logic, every bench and the
  sign-off's cost.
- "klockring datasheet": pins, registers, frequency plan, operating conditions and every figure at
  each corner with its run.
- "Design review": every fault found in the reviews, its fix and the test or run for it.
- "Design failures": each design failure met, its cause and its fix.
- "Crossings", "The ring's wire loads, doubled", "Supply pushing of the ring" and "What the
  dual-delay ring buys": the blocks at the crossings of the ranges, the ring with its wire loads
  doubled and how much load it can take, the supply pushing by band, and what the skewed loads buy.
  Each names the commit it was run on.
- "Port record": what 0.7 V did to the published 2.5 V cell; "Logic layout": the logic's layout
  from the kit's stock OpenROAD flow.
- `doc/plots/`: tuning curves, the lock transient, phase noise by source, the ring's phases, its
  reach under wire load, supply pushing and the logic's layout.
