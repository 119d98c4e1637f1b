# klockring datasheet

klockring is a clock generator for a system on chip: an integer-N charge-pump PLL that multiplies a
250 MHz reference by N = 12 to 18 to 3.0 to 4.5 GHz in 250 MHz steps. It finds its own band and
sets its own loop gain after reset, presets its filter near the lock voltage, and reports lock and
loss of lock. The oscillator is a four-stage differential, voltage-clamped ring whose PMOS loads
take the stage two back (negative-skewed, or dual-delay, paths), tuned through a V-to-I converter
with an eight-band current DAC. The IP is designed on the ASAP7 predictive kit with low-threshold
FinFETs, for 0.7 V ±5 % and -40 to 125 °C.

Every figure names the run that made it and where it comes from:

- *schematic*: ngspice on the transistor schematics (ASAP7 BSIM-CMG models, ideal resistors and
  capacitors at their corner spread, estimated wire loads); nothing analog is drawn;
- *model*: the phase-domain model fed by that corner's block simulations; jitter and phase noise
  are estimates from simulated sensitivities and device noise (ngspice's devices are silent in a
  transient, and it has no periodic noise analysis);
- *layout*: the control logic routed by the kit's stock OpenROAD flow;
- *RTL*: the control logic in Icarus Verilog.

Unless a line says otherwise, the figures come from {{run}}, at its three corners:
tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C), passives at their corner spread
(resistors ×1.00, ×1.15, ×0.85; capacitors ×1.00, ×1.10, ×0.90).

## Block diagram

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

| block | what it is |
|---|---|
| `refbuf` | reference input buffer, two inverters |
| `pfd` | NAND-reset tri-state phase-frequency detector, held in reset while `cp_en` is low |
| `cp` | current-steering charge pump, 3-bit code (Icp = (8 + code) units), dummy branch, up/down replica for matching |
| `lpf` | passive second-order filter R, C1, C2 with a vdd-ladder preset to V1, Vmid or V2 |
| `vtoi` | V-to-I: eight NMOS band legs (fixed part on a filtered zero-TC bias, degenerated tuning part on `vctrl`) into the diode that biases the ring |
| `ring` | four `ring_stage` cells: NMOS inputs from stage k-1, skewed PMOS loads from stage k-2, NMOS clamp, cross-coupled common-mode pair |
| `d2s` | AC-coupled self-biased differential-to-single-ended converter |
| `divider` | four ÷2/3 cells (TSPC at positions 1 and 2, static at 3 and 4) with range extension, ratios 8 to 31 |
| `outbuf` | output buffer for 20 fF |
| `klockring_ctrl` | control logic, 250 MHz reference domain, fb edges counted in fb_clk's own domain and passed in Gray code |

## Pins

| pin | direction | meaning |
|---|---|---|
| `vdd`, `vss` | supply | 0.665 to 0.735 V; one supply for every block |
| `ref` | in | 250 MHz reference, rail to rail; the benches drive it through 100 Ω with 20 ps edges |
| `clk_out` | out | 3.0 to 4.5 GHz, rail to rail into 20 fF |
| `rst_n` | in | asynchronous reset, active low; synchronised in each clock domain |
| `reg_addr[2:0]`, `reg_wdata[15:0]`, `reg_we` | in | register port, sampled on `ref` |
| `reg_rdata[15:0]` | out | the addressed register, one reference cycle after `reg_addr` |
| `lock`, `lol`, `band_fail`, `cal_fail` | out | status, as in the STATUS register |

Inside the IP the logic drives the analog top's control pins (`n4..n0` = `ndiv`, `b2..b0` = `band`,
`c2..c0` = `icp`, `cp_en`, `pre_en`, `s1 s0` = `pre_sel`, `t6..t0` = `trim`), reads the window
comparator's `hi` and `lo`, and counts the divider's output `fb`;
`vctrl` is an internal node, reachable for test only.

## Registers

| address | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0 | NDIV | [4:0] | 18 | RW | divide ratio N. A write of 8 to 31 restarts band search and calibration on the edge that takes it; any other value is refused (N kept, write_error set) |
| 1 | STATUS | [0] lock | 0 | RO | lock detector |
| 1 | STATUS | [1] lol | 0 | W1C | sticky: loss of lock, or no lock 2048 cycles after a release |
| 1 | STATUS | [2] band_fail | 0 | RO | no band holds the target; pump off |
| 1 | STATUS | [3] cal_fail | 0 | RO | pump code clamped at 0 or 7 |
| 1 | STATUS | [4] write_error | 0 | W1C | sticky: a write was refused (N out of range, or a read-only or unused address) |
| 1 | STATUS | [11:8] state | 0 | RO | sequencer state, 0 to 10 (8 is run, 10 the wait for the trim's reference filter after a reset or restart) |
| 2 | LOOP | [2:0] band, [6:4] icp, [9:8] pre_sel, [12] pre_en, [13] cp_en | 0x1044 | RO | what the sequencer drives |
| 3 | CAL_COUNT | [11:0] | 0 | RO | count at V2 less count at V1 of the last calibration |
| 4 | LOCK_DIFF | [15:0] | 0 | RO | running difference of fb and reference edges, signed |
| 5 | TRIM | [6:0] | 64 | RO | the centring trim's code |
| 6 to 7 | | | 0 | | unused; reads 0, a write sets write_error |

Writes are taken on the reference edge where `reg_we` is high. An accepted write of N acts on that
same edge: `lock` falls, the pump stops and the filter returns to its Vmid preset, so a STATUS read
issued on the next cycle already shows lock 0 and the new state (1, or 10 when the trim had moved).
For two reference cycles after `rst_n` rises the register block is still in reset. The V-to-I's fixed legs sit behind a 2 MΩ,
10 pF filter, so after every reset the logic waits 40960 reference cycles (164 µs) before band
search. The reference must run through that wait, and `rst_n` needs no longer low time.

## Start-up and lock

After reset the logic holds the pump off and the PFD in reset, presets the filter to Vmid and counts
fb over 256 reference cycles in each band; it picks the band whose V1..V2 span holds the target and
whose Vmid count is nearest it (`band_fail` if none does). It then counts at V1 and V2 and sets the
pump code to round(515 / (count at V2 - count at V1)) - 8, which holds Icp·Kvco/N constant
(`cal_fail` where the code clamps), presets the filter to the tap nearest the lock voltage, holds
it there for 33 reference cycles and releases the preset and the PFD together. `lock` rises when the
running difference of fb and reference edges stays within ±1 over four windows of 64 cycles; a move
of more than 2, or no lock 2048 cycles after a release, sets `lol` and restarts at band search.

Lock time counts from the end of calibration, so it is at least 289 reference cycles (1.156 µs).
The release can give the PFD any first comparison from fb almost a whole reference period early to
fb a little late, and the model runs 64 such starts at every ratio. The slowest locks in
{{spec.lock_time@tt|max:.3f}}, {{spec.lock_time@ss|max:.3f}} and {{spec.lock_time@ff|max:.3f}} µs at
tt, ss and ff, and no start drops an edge. `lock` means that no edge was gained or lost over four
windows, not that the phase has settled: the phase error is within 10 ps after
{{model.settle_slowest_us@tt:.2f}}, {{model.settle_slowest_us@ss:.2f}} and
{{model.settle_slowest_us@ff:.2f}} µs from the end of calibration, so a user who needs the phase
settled waits that long (model). Started with `vctrl` at vdd and no preset, the loop drops edges
while the pump pulls `vctrl` down and locks within {{spec.vdd_start_lock_time@tt|max:.2f}},
{{spec.vdd_start_lock_time@ss|max:.2f}} and {{spec.vdd_start_lock_time@ff|max:.2f}} µs (model).

A write of N restarts from any state, the hold after `band_fail` included. A count in progress is
dropped and band search counts every band again at the new N, so the loop is never released before
a whole band search at that N: eight counts at Vmid and two at V1 and V2, 288 reference cycles each
with its settling wait, 11.5 µs at the least. A band whose oscillator gives no fb edges counts 0 and
is never taken, and a locked loop whose fb stops loses lock within a few cycles and searches again.

In lock a slow centring path holds `vctrl` near Vmid through supply and temperature drift: once
every 16384 reference cycles (65.5 µs) the logic steps the 7-bit trim of the V-to-I's reference
current by one code, up while the window comparator finds `vctrl` above 46/70 of vdd, down while it
is below 42/70, and not at all between them. The trim is 64 through band search and calibration,
returns to 64 on a reset, a loss of lock or a restart, and a step past code 0 or 127 is a loss of
lock. After every reset, and after a restart that finds the trim moved, the sequencer waits 40960
reference cycles (164 µs) for the V-to-I's reference filter before band search.

## Frequency plan

| N | output | tt: band, code | ss: band, code | ff: band, code |
|---|---|---|---|---|
| 12 | 3.00 GHz | {{model.band_n12@tt:.0f}}, {{model.code_n12@tt:.0f}} | {{model.band_n12@ss:.0f}}, {{model.code_n12@ss:.0f}} | {{model.band_n12@ff:.0f}}, {{model.code_n12@ff:.0f}} |
| 13 | 3.25 GHz | {{model.band_n13@tt:.0f}}, {{model.code_n13@tt:.0f}} | {{model.band_n13@ss:.0f}}, {{model.code_n13@ss:.0f}} | {{model.band_n13@ff:.0f}}, {{model.code_n13@ff:.0f}} |
| 14 | 3.50 GHz | {{model.band_n14@tt:.0f}}, {{model.code_n14@tt:.0f}} | {{model.band_n14@ss:.0f}}, {{model.code_n14@ss:.0f}} | {{model.band_n14@ff:.0f}}, {{model.code_n14@ff:.0f}} |
| 15 | 3.75 GHz | {{model.band_n15@tt:.0f}}, {{model.code_n15@tt:.0f}} | {{model.band_n15@ss:.0f}}, {{model.code_n15@ss:.0f}} | {{model.band_n15@ff:.0f}}, {{model.code_n15@ff:.0f}} |
| 16 | 4.00 GHz | {{model.band_n16@tt:.0f}}, {{model.code_n16@tt:.0f}} | {{model.band_n16@ss:.0f}}, {{model.code_n16@ss:.0f}} | {{model.band_n16@ff:.0f}}, {{model.code_n16@ff:.0f}} |
| 17 | 4.25 GHz | {{model.band_n17@tt:.0f}}, {{model.code_n17@tt:.0f}} | {{model.band_n17@ss:.0f}}, {{model.code_n17@ss:.0f}} | {{model.band_n17@ff:.0f}}, {{model.code_n17@ff:.0f}} |
| 18 | 4.50 GHz | {{model.band_n18@tt:.0f}}, {{model.code_n18@tt:.0f}} | {{model.band_n18@ss:.0f}}, {{model.code_n18@ss:.0f}} | {{model.band_n18@ff:.0f}}, {{model.code_n18@ff:.0f}} |

Band search and gain calibration of the model bench on that corner's oscillator (schematic tuning
curves, model arithmetic of the logic). The divider takes N = 8 to 31; outside 12 to 18 the
target may lie outside every band, which band search flags. The fb clock reaches the ring's
clamped maximum over N during band search and after a start at a rail; the logic is timed for it
(see "Control logic" below).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 0.665 | 0.70 | 0.735 | V |
| junction temperature | -40 | 25 | 125 | °C |
| reference frequency | | 250 | | MHz |
| divide ratio N (specified range) | 12 | | 18 | |
| divide ratio N (accepted) | 8 | | 31 | |
| output load | | 20 | | fF |

## Electrical characteristics

| quantity | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| lowest frequency, band 0, window bottom | {{vco.fmin_ghz@tt}} | {{vco.fmin_ghz@ss}} | {{vco.fmin_ghz@ff}} | GHz | ≤ 3.0 | schematic, vco bench |
| highest frequency, band 7, window top | {{vco.fmax_ghz@tt}} | {{vco.fmax_ghz@ss}} | {{vco.fmax_ghz@ff}} | GHz | ≥ 4.5 | schematic, vco bench |
| lowest frequency, band 0, at ff, 125 °C, 0.735 V / 0.665 V | | | {{vco.fmin_ghz@ff_temp_125:.3f}} / {{vco.fmin_ghz@ff_temp_125_vdd_0.665:.3f}} | GHz | ≤ 3.0 (project rows) | schematic, vco bench |
| highest frequency, band 7, at ss, -40 °C, 0.665 V | | {{vco.fmax_ghz@ss_temp_-40:.3f}} | | GHz | ≥ 4.5 (project row) | schematic, vco bench |
| ratios N = 12 to 18 in no band's V1..V2 span, at the corner / at its crossings | {{vco.plan_misses@tt:.0f}} | {{vco.plan_misses@ss:.0f}} / {{vco.plan_misses@ss_temp_-40:.0f}} | {{vco.plan_misses@ff:.0f}} / {{vco.plan_misses@ff_temp_125:.0f}}, {{vco.plan_misses@ff_temp_125_vdd_0.665:.0f}} | | 0 (project rows) | schematic, vco bench |
| worst adjacent band overlap | {{vco.overlap_pct@tt}} | {{vco.overlap_pct@ss}} | {{vco.overlap_pct@ff}} | % | ≥ 5 | schematic, vco bench |
| control window (bottom to top) | {{vco.vctrl_bottom_v@tt:.3f}} to {{vco.vctrl_top_v@tt:.3f}} | {{vco.vctrl_bottom_v@ss:.3f}} to {{vco.vctrl_top_v@ss:.3f}} | {{vco.vctrl_bottom_v@ff:.3f}} to {{vco.vctrl_top_v@ff:.3f}} | V | | design (fractions of vdd) |
| band at 4.5 GHz, its lock voltage | {{vco.band_4g5@tt:.0f}}, {{vco.vctrl_4g5_v@tt:.3f}} | {{vco.band_4g5@ss:.0f}}, {{vco.vctrl_4g5_v@ss:.3f}} | {{vco.band_4g5@ff:.0f}}, {{vco.vctrl_4g5_v@ff:.3f}} | V | | schematic, vco bench |
| Kvco at 4.5 GHz | {{vco.kvco_4g5_ghz_per_v@tt}} | {{vco.kvco_4g5_ghz_per_v@ss}} | {{vco.kvco_4g5_ghz_per_v@ff}} | GHz/V | | schematic, vco bench |
| Kvco at 3.0 GHz | {{vco.kvco_3g0_ghz_per_v@tt}} | {{vco.kvco_3g0_ghz_per_v@ss}} | {{vco.kvco_3g0_ghz_per_v@ff}} | GHz/V | | schematic, vco bench |
| Kvco linearity, worst band (local gain at V1, Vmid, V2 against the V1..V2 secant) | {{vco.kvco_linearity_pct@tt}} | {{vco.kvco_linearity_pct@ss}} | {{vco.kvco_linearity_pct@ff}} | % | ≤ 6 (project row) | schematic, vco bench; **missed** |
| smallest differential stage swing | {{vco.swing_min_v@tt}} | {{vco.swing_min_v@ss}} | {{vco.swing_min_v@ff}} | V | ≥ 0.35 (plan) | schematic, vco bench |
| closed-loop bandwidth, N = 12 to 18 | {{spec.bandwidth@tt|min:.2f}} to {{spec.bandwidth@tt|max:.2f}} | {{spec.bandwidth@ss|min:.2f}} to {{spec.bandwidth@ss|max:.2f}} | {{spec.bandwidth@ff|min:.2f}} to {{spec.bandwidth@ff|max:.2f}} | MHz | 7 to 13 | model |
| phase margin, N = 12 to 18 | {{spec.phase_margin@tt|min:.1f}} to {{spec.phase_margin@tt|max:.1f}} | {{spec.phase_margin@ss|min:.1f}} to {{spec.phase_margin@ss|max:.1f}} | {{spec.phase_margin@ff|min:.1f}} to {{spec.phase_margin@ff|max:.1f}} | deg | ≥ 55 | model |
| pump current at N = 18 | {{model.icp_n18_ua@tt}} | {{model.icp_n18_ua@ss}} | {{model.icp_n18_ua@ff}} | µA | | model bench (schematic pump) |
| filter R, C1, C2 fitted at `vctrl` | {{model.filter_r_kohm@tt:.2f}} kΩ, {{model.filter_c1_pf@tt:.1f}}, {{model.filter_c2_pf@tt:.2f}} pF | {{model.filter_r_kohm@ss:.2f}} kΩ, {{model.filter_c1_pf@ss:.1f}}, {{model.filter_c2_pf@ss:.2f}} pF | {{model.filter_r_kohm@ff:.2f}} kΩ, {{model.filter_c1_pf@ff:.1f}}, {{model.filter_c2_pf@ff:.2f}} pF | | | schematic, `.ac` of the filter |
| integrated rms jitter, 10 kHz to 100 MHz, 4.5 GHz | {{model.jitter_ps@tt:.2f}} | {{model.jitter_ps@ss:.2f}} | {{model.jitter_ps@ff:.2f}} | ps | ≤ 5 (stretch 3.5) | model, an estimate |
| … from the ring's devices | {{model.jitter_ring_ps@tt:.2f}} | {{model.jitter_ring_ps@ss:.2f}} | {{model.jitter_ring_ps@ff:.2f}} | ps | | model, an estimate |
| … from the V-to-I and its bias | {{model.jitter_vtoi_ps@tt:.2f}} | {{model.jitter_vtoi_ps@ss:.2f}} | {{model.jitter_vtoi_ps@ff:.2f}} | ps | | model, an estimate |
| … from the filter resistor | {{model.jitter_filter_ps@tt:.2f}} | {{model.jitter_filter_ps@ss:.2f}} | {{model.jitter_filter_ps@ff:.2f}} | ps | | model, an estimate |
| … from the pump | {{model.jitter_pump_ps@tt:.2f}} | {{model.jitter_pump_ps@ss:.2f}} | {{model.jitter_pump_ps@ff:.2f}} | ps | | model, an estimate |
| … from the reference (-150 dBc/Hz floor, stated) | {{model.jitter_reference_ps@tt:.2f}} | {{model.jitter_reference_ps@ss:.2f}} | {{model.jitter_reference_ps@ff:.2f}} | ps | | model, an estimate |
| … from the divider | {{model.jitter_divider_ps@tt:.3f}} | {{model.jitter_divider_ps@ss:.3f}} | {{model.jitter_divider_ps@ff:.3f}} | ps | | model, an estimate |
| reference spur in lock | {{pump.spur_dbc@tt:.1f}} | {{pump.spur_dbc@ss:.1f}} | {{pump.spur_dbc@ff:.1f}} | dBc | ≤ -35 | schematic pump and PFD, with the oscillator's gain |
| static phase error in lock, untrimmed | {{spec.static_phase_error@tt:.2f}} | {{spec.static_phase_error@ss:.2f}} | {{spec.static_phase_error@ff:.2f}} | ps | ≤ 100 | schematic loop, settling run (stand-in oscillator and divider); with every block in transistors it is several times larger: 3.40 ps at ff, N = 15, and 9.82 ps at ss, N = 18 with the pump at its worst mismatch seed (recorded runs of commit 2bcc1b7, design document) |
| static phase error, worst pump mismatch sample | {{pump.mismatch_spe_ps@tt:.2f}} | {{pump.mismatch_spe_ps@ss:.2f}} | {{pump.mismatch_spe_ps@ff:.2f}} | ps | ≤ 45 (project row) | schematic pump, 30 fixed seeds |
| output duty cycle, 30 mismatch seeds | {{spec.duty_cycle@tt|min:.2f}} to {{spec.duty_cycle@tt|max:.2f}} | {{spec.duty_cycle@ss|min:.2f}} to {{spec.duty_cycle@ss|max:.2f}} | {{spec.duty_cycle@ff|min:.2f}} to {{spec.duty_cycle@ff|max:.2f}} | % | 45 to 55 | schematic, buffer bench |
| lock time, end of calibration to lock, slowest of 64 starts, N = 12 to 18 | {{spec.lock_time@tt|max:.3f}} | {{spec.lock_time@ss|max:.3f}} | {{spec.lock_time@ff|max:.3f}} | µs | ≤ 3 | model |
| settling to 10 ps, end of calibration, slowest start, N = 12 to 18 | {{model.settle_slowest_us@tt:.3f}} | {{model.settle_slowest_us@ss:.3f}} | {{model.settle_slowest_us@ff:.3f}} | µs | | model |
| edges dropped by the PFD locking from the preset, 64 starts, N = 12 to 18 | {{spec.start_slips@tt|max:.0f}} | {{spec.start_slips@ss|max:.0f}} | {{spec.start_slips@ff|max:.0f}} | | 0 (project row) | model |
| lock time from `vctrl` at vdd, no preset, N = 12 to 18 | {{spec.vdd_start_lock_time@tt|max:.3f}} | {{spec.vdd_start_lock_time@ss|max:.3f}} | {{spec.vdd_start_lock_time@ff|max:.3f}} | µs | ≤ 3 (project row) | model, tuning measured at vdd |
| edges dropped by the PFD from `vctrl` at vdd, N = 12 to 18 | {{spec.vdd_start_slips@tt|max:.0f}} | {{spec.vdd_start_slips@ss|max:.0f}} | {{spec.vdd_start_slips@ff|max:.0f}} | | ≤ 15 (project row) | model, tuning measured at vdd; **missed** at ff |
| logic's lock flag after its own release, N = 18 | {{loop.logic_lock_us@tt:.3f}} | {{loop.logic_lock_us@ss:.3f}} | {{loop.logic_lock_us@ff:.3f}} | µs | ≤ 3 | RTL in the schematic loop's settling run |
| settling after the release, fb leading by the most the release allows, no slip | {{loop.settle_ns@tt:.0f}} | {{loop.settle_ns@ss:.0f}} | {{loop.settle_ns@ff:.0f}} | ns | | schematic loop, settling run |
| ring and V-to-I at 4.5 GHz | {{vco.power_4g5_mw@tt:.2f}} | {{vco.power_4g5_mw@ss:.2f}} | {{vco.power_4g5_mw@ff:.2f}} | mW | | schematic, vco bench |
| ring and V-to-I at 3.0 GHz | {{vco.power_3g0_mw@tt:.2f}} | {{vco.power_3g0_mw@ss:.2f}} | {{vco.power_3g0_mw@ff:.2f}} | mW | | schematic, vco bench |

### Power by block, locked at 4.5 GHz (tt)

The whole analog top in lock at N = 18, each block on its own supply source, averaged over the last
ten of twelve reference cycles (schematic, power bench, tt only as the specification's power row
asks). The logic's power is not simulated.

| block | power |
|---|---|
| reference buffer | {{power.refbuf_mw@tt:.4f}} mW |
| PFD | {{power.pfd_mw@tt:.4f}} mW |
| charge pump | {{power.cp_mw@tt:.4f}} mW |
| filter and preset ladder | {{power.lpf_mw@tt:.4f}} mW |
| V-to-I | {{power.vtoi_mw@tt:.4f}} mW |
| ring | {{power.ring_mw@tt:.4f}} mW |
| D2S | {{power.d2s_mw@tt:.4f}} mW |
| divider | {{power.div_mw@tt:.4f}} mW |
| output buffer into 20 fF | {{power.out_mw@tt:.4f}} mW |
| **total** | **{{power.total_mw@tt:.3f}} mW** (limit 13 mW, stretch 9 mW) |

### Supply pushing

The ring's frequency with `vdd` stepped ±5 % around each corner's supply, `vctrl` held, every band at
its Vmid preset and the frequency plan's two ends at their lock voltages (schematic, `make pushing`,
commit e4bc490, whose circuits are those of the sign-off run of commit 59544b8, before the V-to-I reference's bleeds; the document "Supply
pushing of the ring" has every point). *Settled* lets the V-to-I's filtered bias follow the supply
(drift slower than its 8 kHz filter, which the loop follows by moving `vctrl`); *held* keeps it at
the nominal supply's value (ripple, such as at 250 MHz, that the loop does not correct). The trim
stays at its preset code. The spur is the FM sideband of 1 mV of supply ripple at 250 MHz,
20·log10(Kvdd · 1 mV / (2 · 250 MHz)), with the held Kvdd on its steeper side.

| quantity | tt | ss | ff | unit |
|---|---|---|---|---|
| pushing, settled, bands 0 to 7 | 3.27 to 9.79 | 2.48 to 7.47 | 4.66 to 13.02 | GHz/V |
| pushing, settled, over frequency | 148 to 160 | 152 to 168 | 137 to 146 | %/V |
| settled pushing over tuning gain Kvdd/Kvco | 1.11 to 1.51 | 1.21 to 1.77 | 1.09 to 1.43 | |
| pushing, held, over frequency | 13.6 to 47.6 | 14.1 to 58.9 | 17.3 to 43.3 | %/V |
| spur from 1 mV of supply ripple at 250 MHz, worst band | -42.6 | -44.0 | -39.8 | dBc |
| the same at the 4.5 GHz / 3.0 GHz lock points | -53.0 / -57.9 | -43.3 / -55.9 | -52.4 / -67.8 | dBc |
| spur from 1 mV on `vctrl` at 250 MHz, for comparison | -44.6 to -37.7 | -47.8 to -41.5 | -41.4 to -34.8 | dBc |
| slow supply drift after calibration that takes `vctrl` to the window's edge with the trim held, 4.5 GHz / 3.0 GHz | 60 / 76 | 43 / 60 | 75 / 42 | mV |

The worst band for supply ripple is band 7 at every corner, which at ff runs at 8.9 GHz, far above
the plan. At the 4.5 GHz lock point at ss the held pushing is 0.70 of the tuning gain, so 1 mV of
ripple there costs about as much as 1 mV on `vctrl`.

With the trim held at its preset, the last line is above the supply's ±5 % (33 to 37 mV) at every
lock point. The centring path moves the trim, and the drift bench below answers whether the lock
voltage stays inside the window with it: the drift rows were met at every corner in {{run}}.

### Holding lock after calibration

Band and code from calibration at the corner's own supply and temperature, then the supply moved
to 0.665 and 0.735 V, or the temperature to -40 and 125 °C, or both to a corner of their ranges,
and the centring trim settled by the logic's rule against the window comparator's thresholds
there, every N 12 to 18 (drift bench, schematic: V-to-I, trim, comparator, ring and D2S). The
comparator and trim figures come from the centre bench (schematic), where the trim's range is the
band's frequency at Vmid from code 64 to 0 and 127 (bands 0 and 7), over 1.25 times the largest
drift of that frequency from the corner to an end. The ramps come from the model fed by the
corner's measured tuning.

| quantity | tt | ss | ff | unit | limit | from |
|---|---|---|---|---|---|---|
| lock voltage from the window's nearer edge, supply moved | {{drift.supply_mv@tt:.1f}} | {{drift.supply_mv@ss:.1f}} | {{drift.supply_mv@ff:.1f}} | mV | ≥ 10 | schematic, drift bench |
| lock voltage from the window's nearer edge, temperature moved | {{drift.temp_mv@tt:.1f}} | {{drift.temp_mv@ss:.1f}} | {{drift.temp_mv@ff:.1f}} | mV | ≥ 10 | schematic, drift bench |
| lock voltage from the window's nearer edge, both moved | {{drift.combined_mv@tt:.1f}} | {{drift.combined_mv@ss:.1f}} | {{drift.combined_mv@ff:.1f}} | mV | ≥ 10 (project row) | schematic, drift bench |
| trim codes left to the nearer end of 0 to 127, every move | {{drift.codes_left@tt:.0f}} | {{drift.codes_left@ss:.0f}} | {{drift.codes_left@ff:.0f}} | | ≥ 16 (project row) | schematic, drift bench |
| comparator's upper threshold less 46/70 of vdd | {{centre.upper_err_mv@tt:.2f}} | {{centre.upper_err_mv@ss:.2f}} | {{centre.upper_err_mv@ff:.2f}} | mV | ±3 (project row) | schematic, centre bench |
| comparator's lower threshold less 42/70 of vdd | {{centre.lower_err_mv@tt:.2f}} | {{centre.lower_err_mv@ss:.2f}} | {{centre.lower_err_mv@ff:.2f}} | mV | ±3 (project row) | schematic, centre bench |
| comparator's offset, rms over 4 seeds | {{centre.offset_sigma_mv@tt:.2f}} | {{centre.offset_sigma_mv@ss:.2f}} | {{centre.offset_sigma_mv@ff:.2f}} | mV | ≤ 7 (project row) | schematic, centre bench |
| trim step, code 0 to 1 / 63 to 64 / 126 to 127 | {{centre.step_low_pct@tt:.2f}} / {{centre.step_mid_pct@tt:.2f}} / {{centre.step_high_pct@tt:.2f}} | {{centre.step_low_pct@ss:.2f}} / {{centre.step_mid_pct@ss:.2f}} / {{centre.step_high_pct@ss:.2f}} | {{centre.step_low_pct@ff:.2f}} / {{centre.step_mid_pct@ff:.2f}} / {{centre.step_high_pct@ff:.2f}} | % of the preset reference | ≤ 3.5 (project rows) | schematic, centre bench |
| trim range over the drift plus 25 %, up / down, at the corner | {{centre.cover_up@tt:.2f}} / {{centre.cover_down@tt:.2f}} | {{centre.cover_up@ss:.2f}} / {{centre.cover_down@ss:.2f}} | {{centre.cover_up@ff:.2f}} / {{centre.cover_down@ff:.2f}} | | ≥ 1 (project rows) | schematic, centre bench |
| the same at the end that needs the most, up / down | {{centre.end_cover_up@tt:.2f}} / {{centre.end_cover_down@tt:.2f}} | {{centre.end_cover_up@ss:.2f}} / {{centre.end_cover_down@ss:.2f}} | {{centre.end_cover_up@ff:.2f}} / {{centre.end_cover_down@ff:.2f}} | | ≥ 1 (project rows) | schematic, centre bench |
| losses of lock over the supply and temperature ramps, with the path | {{model.ramp_losses@tt:.0f}} | {{model.ramp_losses@ss:.0f}} | {{model.ramp_losses@ff:.0f}} | | 0 (project row) | model |
| lock voltage from the window's edge over the ramps | {{model.ramp_distance_mv@tt:.1f}} | {{model.ramp_distance_mv@ss:.1f}} | {{model.ramp_distance_mv@ff:.1f}} | mV | ≥ 10 (project row) | model |
| slowest crossover over the trim's steps a second | {{model.centre_crossover_over_steps@tt:.0f}} | {{model.centre_crossover_over_steps@ss:.0f}} | {{model.centre_crossover_over_steps@ff:.0f}} | | ≥ 300 (project row) | model |

### What the dual-delay loads buy

The same ring with each stage's PMOS loads taken from the stage before, at the NMOS inputs'
polarity (the conventional voltage-clamped stage), beside the IP's ring, with the same V-to-I,
trim, band codes and `vctrl`, so equal band current (schematic, tt, `make dual-delay`, commit
e4bc490, whose circuits are those of the sign-off run of commit 59544b8, before the V-to-I reference's bleeds; the document "What the
dual-delay ring buys" has every band). The conventional ring oscillates in every band.

| point | skewed (IP) | conventional | speed-up |
|---|---|---|---|
| band 0 at Vmid | 2.195 GHz, 1.973 mW | 1.600 GHz, 1.969 mW | 1.37 |
| band 7 at Vmid | 6.119 GHz, 7.119 mW | 4.169 GHz, 6.859 mW | 1.47 |
| band 7 at the window's top | 6.705 GHz, 7.932 mW | 4.538 GHz, 7.535 mW | 1.48 |
| band 7 at the V-to-I's clamp | 7.334 GHz, 8.821 mW | 4.936 GHz, 8.247 mW | 1.49 |

Power is that of the ring, the V-to-I and the trim. The skewed loads give 1.37 to 1.49 times the
frequency at 0.2 to 7.0 % more power, 0.70 to 0.73 of the energy per cycle. The source paper ("A
Design of Differential Voltage Clamped VCO for Improved Characteristics of Operating Frequency",
section 2.2) reports 2.8 against 1.9 GHz, about 1.47, at 0.25 µm and 2.5 V, which the top band now
reaches. What the 0.7 V supply, the clamp and the head current source take from that was not
isolated.

## Control logic

`klockring_ctrl` (SystemVerilog in `logic/`) runs in the reference domain; fb edges are counted by
a 6-bit counter in fb's own domain and cross in Gray code through two flops. Its bench in Icarus
closes 50 cases around the model's plant with each corner's band curves, and its reset test fails
on any unknown output: {{logic.failures@tt:.0f}} failed checks and {{logic.reset_unknowns@tt:.0f}} unknown outputs after
reset (RTL).

The logic is taken to a routed layout by the ASAP7 kit's stock OpenROAD flow (`flow/run.sh`,
`flow/config.mk`, `flow/klockring_ctrl.sdc`; the document "Logic layout" has the settings and why).
`ref_clk` is constrained at 4000 ps; `fb_clk` at 839 ps with a 210 ps high time, the ring's clamped
maximum of 9.53 GHz at ff over N = 8, the smallest ratio the register block accepts, with the
divider's two-input-cycle pulse (the divider bench puts fb's high time at N = 8 at {{divider.fb_high_n8_ps@ff:.0f}} ps at
its {{divider.top_ghz@ff:.2f}} GHz test frequency at ff, schematic). The Gray count's crossing is bounded under one fb period; cells
and nets carry a 5 % derate, early and late.

| figure | value | from |
|---|---|---|
| worst setup slack, slow and fast corners | {{flow.setup_slack_ns@tt:.3f}} ns | layout, flow bench |
| worst hold slack, slow and fast corners | {{flow.hold_slack_ns@tt:.3f}} ns | layout, flow bench |
| detailed routing violations | {{flow.route_violations@tt:.0f}} | layout, flow bench |
| logic cells (fillers, decaps and taps left out) | {{flow.cells@tt:.0f}} | layout, flow bench |
| cell area | {{flow.area_um2@tt:.1f}} µm² | layout, flow bench |
| core area, utilisation | {{flow.core_area_um2@tt:.1f}} µm², {{flow.utilisation_pct@tt:.1f}} % | layout, flow bench |

## Plots

- `doc/plots/tuning.png`: the eight bands over the control window at tt (schematic, vco bench).
- `doc/plots/lock.png`: the settling run at tt (stand-in oscillator and divider, transistor
  PFD, pump and filter, the logic in Icarus), `vctrl` and the phase error at each reference edge.
- `doc/plots/phase_noise.png`: phase noise by source at the worst corner (model, an estimate from
  simulated sensitivities and device noise).
- `doc/plots/pushing.png`: supply pushing of every band at each corner (schematic).
- `doc/plots/layout.png`: the routed control logic (layout, stock OpenROAD flow).

## Wire loads and crossings

The document "The ring's wire loads, doubled" gives every margin with the ring's wire loads
doubled (every bench at every corner) and how much wire load the ring can take before a row fails.
The document "Crossings" gives each block's shortest bench at the crossings of the ranges that the
sign-off corners do not pair (slow and cold, fast and hot at the low supply, and the passives
against the transistors). Both are schematic results, each naming its runs.

## Unmet and open

Open items stand in the project's pending list, which CI prints; each is run and printed where a
bench gives it.

- **Kvco linearity (project row, at most 6 %): missed at every corner**, {{vco.kvco_linearity_pct@tt:.2f}} %
  at tt, {{vco.kvco_linearity_pct@ss:.2f}} % at ss and {{vco.kvco_linearity_pct@ff:.2f}} % at ff
  (schematic). Three attempts are recorded in the design failures; the next step is a change of the
  ladder's V1. Calibration measures the V1..V2 secant, so the gain at the lock point differs from
  the calibrated one by up to that figure; bandwidth and margin, judged with the local gain, are
  met at every corner.
- **Ring stage swing below the plan's 0.35 V**: {{vco.swing_min_v@tt:.3f}} V at tt, {{vco.swing_min_v@ss:.3f}} V at ss,
  {{vco.swing_min_v@ff:.3f}} V at ff, {{vco.swing_min_v@ff_temp_125:.3f}} V at ff, 125 °C, 0.735 V and
  {{vco.swing_min_v@ff_temp_125_vdd_0.665:.3f}} V at ff, 125 °C, 0.665 V (vco bench, schematic). No row of the
  specification binds it; the D2S is driven rail to rail and the duty-cycle row is met.
- **Edges dropped from `vctrl` at vdd (project row, at most 15): missed at ff**, {{spec.vdd_start_slips@ff|max:.0f}}
  at N = 12, where band 0 runs at {{model.f_b0_vdd_ghz@ff:.2f}} GHz with `vctrl` at vdd (model bench, schematic tuning). The limit is what the whole-transistor run from vdd slipped at tt, N = 18. The loop
  still locks within {{spec.vdd_start_lock_time@ff|max:.2f}} µs there, and no start from the preset
  drops an edge.
- **Not simulated or not run**: phase noise as a periodic analysis (ngspice has none; every noise
  figure is an estimate); the analog blocks' layout (nothing analog is drawn on ASAP7; wire loads
  are estimated and doubled in the wire-load report); the logic layout's DRC by the kit's deck, its
  LVS (the flow's `make lvs` fails as installed), gate-level simulation and power; the loop with
  every block in transistors over its whole lock on the present V-to-I (the recorded runs at N = 12,
  15 and 18 in the design document are of commit 2bcc1b7, before the reference's bleeds; the sign-off
  run's ten cycles in transistors are of the present circuits); supply pushing and the dual-delay comparison at the crossings.
