# Supply pushing of the ring

The ring's frequency follows its band current, and the band current follows the supply in two
ways. The V-to-I's fixed legs mirror a reference of (vdd − Vgs) times the conductance of Rref and
the trim DAC beside it, so their current moves by about 1/(vdd − Vgs) per volt. Their gate, vbf,
sits behind the 2 MΩ, 10 pF filter (8 kHz), so that path acts only on supply changes slower than
the filter. Everything else acts at once: the tuning legs see vctrl against vss, their cascode's
gate is the supply, and the supply sets the headroom of the vbp diode, the ring's heads and the
D2S. We therefore give two pushing figures at each point:

- **settled**, with vbf at its operating point at each supply (a supply that has moved for longer
  than about 20 µs, which the loop follows by moving vctrl);
- **held**, with vbf at its operating point at the corner's nominal supply (supply ripple well
  above 8 kHz, such as ripple at the 250 MHz reference, where the loop no longer corrects).

The spur that 1 mV of supply ripple at 250 MHz puts on the output is the narrow-band FM sideband
20·log10(Kvdd · 1 mV / (2 · 250 MHz)) with the held Kvdd. The settled figure is printed too, as a
bound, but ripple that vbf follows lies far inside the loop's 10 MHz bandwidth.

## Bench

`benches/pushing.py` is a command bench in `benches/datasheet_records.toml`, a configuration that
includes `signoff/klockring.toml` and is not run by CI. `make pushing` runs it once a corner
(`signoff sim benches/datasheet_records.toml pushing --corner X --out build/sim-pushing-X`) and
writes `records/pushing.toml` and `doc/plots/pushing.png`. Its deck is the oscillator bench's
oscillator: the V-to-I with the trim DAC at its preset code, the four-stage ring, the D2S with its
real loads (the output buffer's input stages and the divider's first clock gates), band bits, trim
bits and enable from sources through 1 kΩ, and vctrl from a source through the filter's R and C2.
Every one of these blocks is on the stepped supply, as the IP's vdd pin feeds them, and vctrl keeps
its absolute value. The D2S and its loads have their own source at the same voltage, so their power
reads apart from the ring's.

At each corner the bench first runs the oscillator bench's tuning curves, exactly as that bench
does, and picks the lock points of 4.5 and 3.0 GHz from them as that bench does (band search's
band, then vctrl on the curve). Then at each point (every band at its Vmid preset at the corner's
own supply, and the two lock points) it makes seven runs: the supply at −5 %, 0 and +5 % of the
corner's vdd with vbf settled, the two outer supplies with vbf held, and vctrl ±10 mV at the
nominal supply for the local Kvco. Each run starts with `uic` and measures 12 cycles after 1.5 ns
at 1 ps steps. Kvdd is the central difference over ±5 %, and the one-sided slopes below and above the
nominal supply show its curvature. "Drift to window" is the slow supply change that moves the lock
voltage, at Kvdd/Kvco per volt of supply, to the nearer edge of the control window at the corner's
supply, with the trim held at its preset.

## Results

All figures are schematic simulations in ngspice on ASAP7 (V-to-I, trim, ring, D2S and loads in
transistors, the ring's wire loads at 1×), from `make pushing` at commit e4bc490, whose circuits
are those of the sign-off run of commit 59544b8. The record says `tree_clean = false` because the
only uncommitted change then was the two wire-load configurations, which this bench does not read
(committed next, 5748577). The three corners took 14, 34 and 10 minutes, 58 minutes for the
target, with three ngspice runs at once, beside the wire-load report's runs (`make -j3 wires`).

| corner | Kvdd settled, bands 0 to 7 (GHz/V) | settled (%/V) | Kvdd/Kvco | Kvdd held (%/V) | spur, held, 1 mV at 250 MHz (dBc) | spur, 1 mV on vctrl (dBc) |
|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 °C | 3.27 to 9.79 | 148 to 160 | 1.11 to 1.51 | 13.6 to 47.6 | −64.4 to −44.7 (steepest side −42.6) | −44.6 to −37.7 |
| ss, 0.665 V, 125 °C | 2.48 to 7.47 | 152 to 168 | 1.21 to 1.77 | 14.1 to 58.9 | −66.7 to −45.6 (steepest side −44.0) | −47.8 to −41.5 |
| ff, 0.735 V, −40 °C | 4.66 to 13.02 | 137 to 146 | 1.09 to 1.43 | 17.3 to 43.3 | −58.6 to −42.2 (steepest side −39.8) | −41.4 to −34.8 |

At the lock points of the frequency plan's ends:

| corner | point | band | vctrl (V) | Kvdd settled (GHz/V) | (%/V) | Kvdd/Kvco | Kvdd held (%/V) | spur, held (dBc) | spur, held, steepest side (dBc) | spur, vctrl (dBc) | drift to window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.5 GHz | 5 | 0.413 | 6.75 | 150 | 1.22 | 16.5 | −56.6 | −53.0 | −39.1 | 60 |
| tt | 3.0 GHz | 2 | 0.448 | 4.46 | 149 | 1.21 | 15.7 | −60.5 | −57.9 | −42.7 | 76 |
| ss | 4.5 GHz | 7 | 0.433 | 7.60 | 169 | 1.84 | 63.8 | −44.8 | −43.3 | −41.7 | 43 |
| ss | 3.0 GHz | 4 | 0.430 | 4.59 | 153 | 1.38 | 21.9 | −57.6 | −55.9 | −43.6 | 60 |
| ff | 4.5 GHz | 2 | 0.476 | 6.29 | 140 | 1.22 | 20.6 | −54.6 | −52.4 | −39.8 | 75 |
| ff | 3.0 GHz | 0 | 0.396 | 4.24 | 141 | 0.93 | −1.0 | −84.6 | −67.8 | −40.8 | 42 |

`doc/plots/pushing.png` shows Kvdd/f per band at the three corners, settled and held, against
Kvco/f.

The settled pushing is large, 1.37 to 1.69 of the frequency per volt and 0.93 to 1.84 times the
tuning gain, because the fixed current is referenced to the supply. Settled less held, the filtered
bias alone accounts for 102 to 142 %/V. The loop absorbs it by moving vctrl, by Kvdd/Kvco times the
supply's change. With the trim at its preset, the slow drift that takes vctrl from a lock point to
the window's edge is now 42 mV or more (3.0 GHz at ff, and 43 mV at 4.5 GHz at ss), above the
specification's ±5 % (33 to 37 mV) at every lock point, where the earlier design's 4.5 GHz points
at tt and ff and 3.0 GHz point at ss reached the edge after 22 to 33 mV. These drift figures are a
linear estimate at a fixed trim. The question they asked, whether the lock voltage stays inside the
window over the whole supply and temperature ranges, is now answered by the drift bench with the
centring path settled: its rows `drift_supply` and `drift_temperature` (at least 10 mV from the
nearer edge) were met at every corner in the sign-off run of commit 59544b8, 57.3 mV at worst for
both, at ss. The design review ("Review of the drift hold and the junction areas", G2) notes that
those distances are where the path's walk stops inside the window comparator's thresholds, so they
show that the path holds, not how much of the trim's range is left.

Held, the pushing is positive in every band at every corner and rises with the band, from 14 to
18 %/V in band 0 to 43 to 59 %/V in band 7 (0.10 to 0.62 of the tuning gain). The earlier design's
sign change near band 6 is gone. The one point near zero is the 3.0 GHz lock point at ff (band 0 below
Vmid), whose one-sided slopes have opposite signs, so its central spur figure (−84.6 dBc) means
little. The column "steepest side" takes the larger one-sided slope instead, and is the figure to
design with. Taken that way, 1 mV of supply ripple at 250 MHz gives −42.6 dBc at worst at tt, −44.0
at ss and −39.8 at ff, all in band 7, which at ff runs at 8.9 GHz, far above the plan. At the plan's
lock points it gives −43.3 dBc (4.5 GHz at ss) to −67.8 dBc. That is 5 to 17 dB below the sideband
of 1 mV on vctrl in the bands at tt, but only 1.7 dB below it at the 4.5 GHz lock point at ss, where
the held pushing is 0.70 of the tuning gain. The earlier design's "−50 dBc or better in every band"
no longer holds. We have not split the held pushing into its sources.

Settled, the one-sided slopes differ by at most 9.2 % of the central one at tt, 5.9 % at ss and
12.9 % at ff, the slope falling as the supply rises. Held they differ by up to 2.47 GHz/V (ff,
band 7).

## Tables

Every figure of the runs, by corner. "below / above" are the one-sided slopes.

tt (0.7 V, 25 C), commit e4bc490, 14 min

| point | band | vctrl (V) | f (GHz) | Kvdd (GHz/V) | below / above | Kvdd/f (%/V) | Kvco (GHz/V) | Kvco/f (%/V) | Kvdd/Kvco | drift to window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| b0 | 0 | 0.440 | 2.195 | 3.27 | 3.36 / 3.18 | 149 | 2.96 | 135 | 1.11 | 90 |
| b1 | 1 | 0.440 | 2.560 | 3.82 | 3.92 / 3.71 | 149 | 3.33 | 130 | 1.14 | 87 |
| b2 | 2 | 0.440 | 2.970 | 4.42 | 4.54 / 4.29 | 149 | 3.71 | 125 | 1.19 | 84 |
| b3 | 3 | 0.440 | 3.450 | 5.11 | 5.27 / 4.95 | 148 | 4.21 | 122 | 1.21 | 82 |
| b4 | 4 | 0.440 | 4.017 | 5.96 | 6.15 / 5.77 | 148 | 4.79 | 119 | 1.25 | 80 |
| b5 | 5 | 0.440 | 4.647 | 6.98 | 7.23 / 6.74 | 150 | 5.40 | 116 | 1.29 | 77 |
| b6 | 6 | 0.440 | 5.353 | 8.23 | 8.58 / 7.89 | 154 | 5.99 | 112 | 1.37 | 73 |
| b7 | 7 | 0.440 | 6.118 | 9.79 | 10.24 / 9.34 | 160 | 6.51 | 106 | 1.51 | 66 |
| 4g5 | 5 | 0.413 | 4.500 | 6.75 | 7.00 / 6.51 | 150 | 5.53 | 123 | 1.22 | 60 |
| 3g0 | 2 | 0.448 | 2.999 | 4.46 | 4.59 / 4.33 | 149 | 3.68 | 123 | 1.21 | 76 |

| point | Kvdd held (GHz/V) | below / above | held/f (%/V) | held/Kvco | spur, settled (dBc) | spur, held (dBc) | held, steepest side (dBc) | spur from 1 mV on vctrl (dBc) |
|---|---|---|---|---|---|---|---|---|
| b0 | 0.30 | 0.41 / 0.19 | 13.6 | 0.10 | -43.7 | -64.4 | -61.7 | -44.6 |
| b1 | 0.37 | 0.50 / 0.24 | 14.3 | 0.11 | -42.3 | -62.7 | -60.1 | -43.5 |
| b2 | 0.41 | 0.57 / 0.25 | 13.8 | 0.11 | -41.1 | -61.7 | -58.9 | -42.6 |
| b3 | 0.51 | 0.71 / 0.32 | 14.8 | 0.12 | -39.8 | -59.8 | -57.0 | -41.5 |
| b4 | 0.73 | 1.00 / 0.47 | 18.2 | 0.15 | -38.5 | -56.7 | -54.0 | -40.4 |
| b5 | 1.13 | 1.50 / 0.75 | 24.2 | 0.21 | -37.1 | -53.0 | -50.4 | -39.3 |
| b6 | 1.78 | 2.36 / 1.21 | 33.3 | 0.30 | -35.7 | -49.0 | -46.5 | -38.4 |
| b7 | 2.91 | 3.72 / 2.11 | 47.6 | 0.45 | -34.2 | -44.7 | -42.6 | -37.7 |
| 4g5 | 0.74 | 1.12 / 0.36 | 16.5 | 0.13 | -37.4 | -56.6 | -53.0 | -39.1 |
| 3g0 | 0.47 | 0.63 / 0.31 | 15.7 | 0.13 | -41.0 | -60.5 | -57.9 | -42.7 |

ss (0.665 V, 125 C), commit e4bc490, 34 min

| point | band | vctrl (V) | f (GHz) | Kvdd (GHz/V) | below / above | Kvdd/f (%/V) | Kvco (GHz/V) | Kvco/f (%/V) | Kvdd/Kvco | drift to window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| b0 | 0 | 0.418 | 1.634 | 2.48 | 2.52 / 2.45 | 152 | 2.05 | 125 | 1.21 | 78 |
| b1 | 1 | 0.418 | 1.900 | 2.90 | 2.94 / 2.86 | 153 | 2.30 | 121 | 1.26 | 75 |
| b2 | 2 | 0.418 | 2.198 | 3.37 | 3.42 / 3.32 | 153 | 2.58 | 118 | 1.30 | 73 |
| b3 | 3 | 0.418 | 2.547 | 3.90 | 3.96 / 3.84 | 153 | 2.94 | 115 | 1.33 | 72 |
| b4 | 4 | 0.418 | 2.960 | 4.55 | 4.62 / 4.47 | 154 | 3.33 | 112 | 1.37 | 70 |
| b5 | 5 | 0.418 | 3.414 | 5.32 | 5.44 / 5.21 | 156 | 3.70 | 108 | 1.44 | 66 |
| b6 | 6 | 0.418 | 3.912 | 6.28 | 6.44 / 6.12 | 161 | 4.02 | 103 | 1.56 | 61 |
| b7 | 7 | 0.418 | 4.437 | 7.47 | 7.68 / 7.25 | 168 | 4.22 | 95 | 1.77 | 54 |
| 4g5 | 7 | 0.433 | 4.501 | 7.60 | 7.83 / 7.38 | 169 | 4.13 | 92 | 1.84 | 43 |
| 3g0 | 4 | 0.430 | 3.001 | 4.59 | 4.67 / 4.51 | 153 | 3.32 | 111 | 1.38 | 60 |

| point | Kvdd held (GHz/V) | below / above | held/f (%/V) | held/Kvco | spur, settled (dBc) | spur, held (dBc) | held, steepest side (dBc) | spur from 1 mV on vctrl (dBc) |
|---|---|---|---|---|---|---|---|---|
| b0 | 0.23 | 0.29 / 0.18 | 14.1 | 0.11 | -46.1 | -66.7 | -64.9 | -47.8 |
| b1 | 0.28 | 0.35 / 0.22 | 14.9 | 0.12 | -44.7 | -64.9 | -63.1 | -46.7 |
| b2 | 0.32 | 0.40 / 0.24 | 14.6 | 0.12 | -43.4 | -63.9 | -61.9 | -45.7 |
| b3 | 0.40 | 0.50 / 0.30 | 15.8 | 0.14 | -42.2 | -61.9 | -59.9 | -44.6 |
| b4 | 0.58 | 0.72 / 0.44 | 19.5 | 0.17 | -40.8 | -58.7 | -56.9 | -43.5 |
| b5 | 0.96 | 1.22 / 0.70 | 28.0 | 0.26 | -39.5 | -54.4 | -52.3 | -42.6 |
| b6 | 1.58 | 1.94 / 1.21 | 40.3 | 0.39 | -38.0 | -50.0 | -48.2 | -41.9 |
| b7 | 2.61 | 3.14 / 2.08 | 58.9 | 0.62 | -36.5 | -45.6 | -44.0 | -41.5 |
| 4g5 | 2.87 | 3.41 / 2.33 | 63.8 | 0.70 | -36.4 | -44.8 | -43.3 | -41.7 |
| 3g0 | 0.66 | 0.80 / 0.51 | 21.9 | 0.20 | -40.7 | -57.6 | -55.9 | -43.6 |

ff (0.735 V, -40 C), commit e4bc490, 10 min

| point | band | vctrl (V) | f (GHz) | Kvdd (GHz/V) | below / above | Kvdd/f (%/V) | Kvco (GHz/V) | Kvco/f (%/V) | Kvdd/Kvco | drift to window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| b0 | 0 | 0.462 | 3.291 | 4.66 | 4.84 / 4.48 | 142 | 4.28 | 130 | 1.09 | 96 |
| b1 | 1 | 0.462 | 3.827 | 5.38 | 5.59 / 5.16 | 140 | 4.79 | 125 | 1.12 | 94 |
| b2 | 2 | 0.462 | 4.425 | 6.18 | 6.43 / 5.92 | 140 | 5.27 | 119 | 1.17 | 90 |
| b3 | 3 | 0.462 | 5.122 | 7.07 | 7.39 / 6.76 | 138 | 5.93 | 116 | 1.19 | 88 |
| b4 | 4 | 0.462 | 5.937 | 8.15 | 8.52 / 7.79 | 137 | 6.70 | 113 | 1.22 | 86 |
| b5 | 5 | 0.462 | 6.838 | 9.44 | 9.92 / 8.95 | 138 | 7.50 | 110 | 1.26 | 83 |
| b6 | 6 | 0.462 | 7.845 | 11.04 | 11.69 / 10.39 | 141 | 8.34 | 106 | 1.32 | 79 |
| b7 | 7 | 0.462 | 8.942 | 13.02 | 13.86 / 12.19 | 146 | 9.14 | 102 | 1.43 | 74 |
| 4g5 | 2 | 0.476 | 4.498 | 6.29 | 6.53 / 6.04 | 140 | 5.14 | 114 | 1.22 | 75 |
| 3g0 | 0 | 0.396 | 2.998 | 4.24 | 4.39 / 4.09 | 141 | 4.57 | 152 | 0.93 | 42 |

| point | Kvdd held (GHz/V) | below / above | held/f (%/V) | held/Kvco | spur, settled (dBc) | spur, held (dBc) | held, steepest side (dBc) | spur from 1 mV on vctrl (dBc) |
|---|---|---|---|---|---|---|---|---|
| b0 | 0.59 | 0.79 / 0.39 | 17.9 | 0.14 | -40.6 | -58.6 | -56.1 | -41.4 |
| b1 | 0.68 | 0.92 / 0.45 | 17.9 | 0.14 | -39.4 | -57.3 | -54.7 | -40.4 |
| b2 | 0.76 | 1.05 / 0.48 | 17.3 | 0.14 | -38.2 | -56.3 | -53.6 | -39.5 |
| b3 | 0.92 | 1.27 / 0.56 | 17.9 | 0.15 | -37.0 | -54.7 | -51.9 | -38.5 |
| b4 | 1.21 | 1.67 / 0.76 | 20.4 | 0.18 | -35.8 | -52.3 | -49.5 | -37.5 |
| b5 | 1.69 | 2.32 / 1.06 | 24.7 | 0.23 | -34.5 | -49.4 | -46.7 | -36.5 |
| b6 | 2.52 | 3.42 / 1.61 | 32.1 | 0.30 | -33.1 | -46.0 | -43.3 | -35.6 |
| b7 | 3.87 | 5.11 / 2.64 | 43.3 | 0.42 | -31.7 | -42.2 | -39.8 | -34.8 |
| 4g5 | 0.93 | 1.20 / 0.66 | 20.6 | 0.18 | -38.0 | -54.6 | -52.4 | -39.8 |
| 3g0 | -0.03 | 0.14 / -0.20 | -1.0 | -0.01 | -41.4 | -84.6 | -67.8 | -40.8 |

## What was not run

Only the three sign-off corners were run. The crossings (ss at −40 °C, ff at 125 °C and 0.665 V)
and the ring with doubled wire loads were not. The trim stays at its preset code, so the pushing at
a trim code that the centring path has walked to is not in these figures. Ripple was not simulated
as a transient: the held figures are quasi-static, with vbf fixed, which assumes that the ring, the
V-to-I's mirrors and vctrl's filter follow 250 MHz as they follow a step. The pump, filter ladder,
divider and output buffer stay off the stepped supply except as loads on the D2S, so their own
supply sensitivity is not in these figures. No mismatch was drawn.
