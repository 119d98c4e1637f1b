# Supply pushing of the ring

The ring's frequency follows its band current, and the band current follows the supply in two
ways. The V-to-I's fixed legs, about 80 % of the current, mirror a reference of (vdd − Vgs)/Rref,
so their current moves by about 1/(vdd − Vgs), some 4 /V. Their gate, vbf, sits behind the 2 MΩ,
10 pF filter (8 kHz), so that path acts only on supply changes slower than the filter. Everything
else acts at once: the tuning legs see vctrl against vss, their cascode's gate is the supply, and
the supply sets the headroom of the vbp diode, the ring's heads and the D2S. We therefore give two
pushing figures at each point:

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
oscillator: the V-to-I, the four-stage ring, the D2S with its real loads (the output buffer's input
stages and the divider's first clock gates), band bits and enable from sources through 1 kΩ, and
vctrl from a source through the filter's R and C2. Every one of these blocks is on the stepped
supply, as the IP's vdd pin feeds them, and vctrl keeps its absolute value. The D2S and its loads
have their own source at the same voltage, so their power reads apart from the ring's.

At each corner the bench first runs the oscillator bench's tuning curves, exactly as that bench
does, and picks the lock points of 4.5 and 3.0 GHz from them as that bench does (band search's
band, then vctrl on the curve). Then at each point (every band at its Vmid preset at the corner's
own supply, and the two lock points) it makes seven runs: the supply at −5 %, 0 and +5 % of the
corner's vdd with vbf settled, the two outer supplies with vbf held, and vctrl ±10 mV at the
nominal supply for the local Kvco. Each run starts with `uic` and measures 12 cycles after 1.5 ns
at 1 ps steps. Kvdd is the central difference over ±5 %, and the one-sided slopes below and above the
nominal supply show its curvature. "Drift to window" is the slow supply change that moves the lock
voltage, at Kvdd/Kvco per volt of supply, to the nearer edge of the control window at the corner's
supply.

## Results

All figures are schematic simulations in ngspice on ASAP7 (V-to-I, ring, D2S and loads in
transistors, the ring's wire loads at 1×), from `make pushing` at commit f6f9c32 with a clean tree.
The three corners took 9, 12 and 8 minutes, 28.8 minutes for the target, with three ngspice runs
at once.

| corner | Kvdd settled, bands 0 to 7 (GHz/V) | settled (%/V) | Kvdd/Kvco | Kvdd held (%/V) | spur, held, 1 mV at 250 MHz (dBc) | spur, 1 mV on vctrl (dBc) |
|---|---|---|---|---|---|---|
| tt, 0.70 V, 25 °C | 3.63 to 8.63 | 151 to 185 | 1.20 to 1.58 | −20.9 to 27.0 | −118.8 to −52.5 (steepest side −50.2) | −46.7 to −36.9 |
| ss, 0.665 V, 125 °C | 2.86 to 7.30 | 162 to 180 | 1.26 to 1.54 | −12.8 to 20.9 | −81.5 to −58.8 (steepest side −57.9) | −48.5 to −38.7 |
| ff, 0.735 V, −40 °C | 4.83 to 10.95 | 142 to 179 | 1.31 to 1.65 | −8.4 to 32.4 | −57.7 to −52.6 (steepest side −51.1) | −44.5 to −35.5 |

At the lock points of the frequency plan's ends:

| corner | point | band | vctrl (V) | Kvdd settled (GHz/V) | (%/V) | Kvdd/Kvco | Kvdd held (%/V) | spur, held (dBc) | spur, vctrl (dBc) | drift to window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.5 GHz | 6 | 0.385 | 7.73 | 172 | 1.35 | −7.6 | −63.3 | −38.8 | 33 |
| tt | 3.0 GHz | 3 | 0.436 | 5.42 | 181 | 1.57 | 20.8 | −58.1 | −43.2 | 61 |
| ss | 4.5 GHz | 7 | 0.419 | 7.30 | 162 | 1.26 | −12.7 | −58.9 | −38.7 | 75 |
| ss | 3.0 GHz | 4 | 0.477 | 5.19 | 173 | 1.61 | 22.5 | −57.4 | −43.8 | 22 |
| ff | 4.5 GHz | 4 | 0.396 | 7.64 | 170 | 1.44 | 8.6 | −62.2 | −39.5 | 27 |
| ff | 3.0 GHz | 1 | 0.430 | 5.32 | 177 | 1.52 | 23.4 | −57.0 | −43.1 | 48 |

`doc/plots/pushing.png` shows Kvdd/f per band at the three corners, settled and held, against
Kvco/f.

The settled pushing is large, 1.4 to 1.85 of the frequency per volt and 1.2 to 1.65 times the
tuning gain, because the fixed current is referenced to the supply. The loop absorbs it by moving
vctrl, by Kvdd/Kvco times the supply's change. With the lock voltage near the window's middle that
leaves 60 mV or more of slow drift, but the lock points sit where calibration puts them, and at
4.5 GHz at tt and ff and at 3.0 GHz at ss a slow drift of 22 to 33 mV takes vctrl to the window's
edge, less than the specification's ±5 % (35 mV at 0.70 V). Past the edge the tuning leg runs
short of overdrive (bottom) or the pump leaves its matched range (top). No loop was run there. This
is listed in the design failures.

Held, the pushing is small, falls with the band and changes sign near band 6. We have not split
it into its sources. Near the sign change the central slope is close to zero and
so is its spur figure (−118.8 dBc at band 6, tt). The column "steepest side" takes the larger
one-sided slope instead, and is the figure to design with. Taken that way, 1 mV of supply ripple
at 250 MHz gives a sideband 9 to 36 dB below the one that 1 mV on vctrl gives at the same point,
and −50 dBc or better in every band at every corner.

Settled, the one-sided slopes differ by at most 3.6 % of the central one at tt, 1.5 % at ss and
5.2 % at ff, the slope falling as the supply rises. Held, where the slope is small, they differ by
up to 0.85 GHz/V (ff, band 7).

## Tables

Every figure of the runs, by corner. "below / above" are the one-sided slopes.

tt (0.7 V, 25 C), commit f6f9c32, 9 min

| point | band | vctrl (V) | f (GHz) | Kvdd (GHz/V) | below / above | Kvdd/f (%/V) | Kvco (GHz/V) | Kvco/f (%/V) | Kvdd/Kvco | drift to window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| b0 | 0 | 0.440 | 1.965 | 3.63 | 3.69 / 3.56 | 185 | 2.32 | 118 | 1.57 | 64 |
| b1 | 1 | 0.440 | 2.262 | 4.16 | 4.23 / 4.09 | 184 | 2.64 | 117 | 1.58 | 63 |
| b2 | 2 | 0.440 | 2.590 | 4.72 | 4.80 / 4.64 | 182 | 2.98 | 115 | 1.58 | 63 |
| b3 | 3 | 0.440 | 3.015 | 5.44 | 5.54 / 5.35 | 180 | 3.45 | 114 | 1.58 | 63 |
| b4 | 4 | 0.440 | 3.526 | 6.28 | 6.38 / 6.18 | 178 | 4.03 | 114 | 1.56 | 64 |
| b5 | 5 | 0.440 | 4.114 | 7.12 | 7.22 / 7.02 | 173 | 4.77 | 116 | 1.49 | 67 |
| b6 | 6 | 0.440 | 4.818 | 7.94 | 8.01 / 7.88 | 165 | 5.74 | 119 | 1.38 | 72 |
| b7 | 7 | 0.440 | 5.707 | 8.63 | 8.64 / 8.61 | 151 | 7.19 | 126 | 1.20 | 83 |
| 4g5 | 6 | 0.385 | 4.499 | 7.73 | 7.79 / 7.67 | 172 | 5.73 | 127 | 1.35 | 33 |
| 3g0 | 3 | 0.436 | 3.000 | 5.42 | 5.52 / 5.33 | 181 | 3.46 | 115 | 1.57 | 61 |

| point | Kvdd held (GHz/V) | below / above | held/f (%/V) | held/Kvco | spur, settled (dBc) | spur, held (dBc) | held, steepest side (dBc) | spur from 1 mV on vctrl (dBc) |
|---|---|---|---|---|---|---|---|---|
| b0 | 0.53 | 0.63 / 0.43 | 27.0 | 0.23 | -42.8 | -59.5 | -58.0 | -46.7 |
| b1 | 0.59 | 0.70 / 0.48 | 26.2 | 0.23 | -41.6 | -58.5 | -57.0 | -45.6 |
| b2 | 0.61 | 0.74 / 0.49 | 23.7 | 0.21 | -40.5 | -58.2 | -56.6 | -44.5 |
| b3 | 0.65 | 0.79 / 0.52 | 21.7 | 0.19 | -39.3 | -57.7 | -56.0 | -43.2 |
| b4 | 0.65 | 0.78 / 0.53 | 18.5 | 0.16 | -38.0 | -57.7 | -56.2 | -41.9 |
| b5 | 0.51 | 0.57 / 0.44 | 12.3 | 0.11 | -36.9 | -59.9 | -58.8 | -40.4 |
| b6 | -0.00 | -0.09 / 0.09 | -0.0 | -0.00 | -36.0 | -118.8 | -74.8 | -38.8 |
| b7 | -1.19 | -1.54 / -0.84 | -20.9 | -0.17 | -35.3 | -52.5 | -50.2 | -36.9 |
| 4g5 | -0.34 | -0.39 / -0.29 | -7.6 | -0.06 | -36.2 | -63.3 | -62.2 | -38.8 |
| 3g0 | 0.62 | 0.76 / 0.48 | 20.8 | 0.18 | -39.3 | -58.1 | -56.3 | -43.2 |

ss (0.665 V, 125 C), commit f6f9c32, 12 min

| point | band | vctrl (V) | f (GHz) | Kvdd (GHz/V) | below / above | Kvdd/f (%/V) | Kvco (GHz/V) | Kvco/f (%/V) | Kvdd/Kvco | drift to window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| b0 | 0 | 0.418 | 1.603 | 2.86 | 2.88 / 2.84 | 178 | 1.87 | 117 | 1.53 | 62 |
| b1 | 1 | 0.418 | 1.831 | 3.29 | 3.31 / 3.27 | 180 | 2.14 | 117 | 1.54 | 62 |
| b2 | 2 | 0.418 | 2.082 | 3.75 | 3.77 / 3.72 | 180 | 2.44 | 117 | 1.54 | 62 |
| b3 | 3 | 0.418 | 2.410 | 4.33 | 4.36 / 4.30 | 180 | 2.82 | 117 | 1.54 | 62 |
| b4 | 4 | 0.418 | 2.807 | 5.03 | 5.05 / 5.00 | 179 | 3.31 | 118 | 1.52 | 63 |
| b5 | 5 | 0.418 | 3.264 | 5.74 | 5.76 / 5.72 | 176 | 3.94 | 121 | 1.46 | 65 |
| b6 | 6 | 0.418 | 3.812 | 6.49 | 6.50 / 6.48 | 170 | 4.74 | 124 | 1.37 | 69 |
| b7 | 7 | 0.418 | 4.496 | 7.30 | 7.32 / 7.29 | 162 | 5.79 | 129 | 1.26 | 75 |
| 4g5 | 7 | 0.419 | 4.500 | 7.30 | 7.32 / 7.29 | 162 | 5.79 | 129 | 1.26 | 75 |
| 3g0 | 4 | 0.477 | 3.000 | 5.19 | 5.22 / 5.16 | 173 | 3.23 | 108 | 1.61 | 22 |

| point | Kvdd held (GHz/V) | below / above | held/f (%/V) | held/Kvco | spur, settled (dBc) | spur, held (dBc) | held, steepest side (dBc) | spur from 1 mV on vctrl (dBc) |
|---|---|---|---|---|---|---|---|---|
| b0 | 0.34 | 0.39 / 0.28 | 20.9 | 0.18 | -44.9 | -63.5 | -62.1 | -48.5 |
| b1 | 0.38 | 0.44 / 0.32 | 20.7 | 0.18 | -43.6 | -62.4 | -61.1 | -47.4 |
| b2 | 0.38 | 0.45 / 0.31 | 18.2 | 0.16 | -42.5 | -62.4 | -60.9 | -46.2 |
| b3 | 0.39 | 0.47 / 0.32 | 16.3 | 0.14 | -41.2 | -62.1 | -60.6 | -45.0 |
| b4 | 0.39 | 0.45 / 0.33 | 13.9 | 0.12 | -40.0 | -62.1 | -60.9 | -43.6 |
| b5 | 0.27 | 0.30 / 0.25 | 8.3 | 0.07 | -38.8 | -65.3 | -64.5 | -42.1 |
| b6 | -0.04 | -0.08 / -0.01 | -1.1 | -0.01 | -37.7 | -81.5 | -76.3 | -40.5 |
| b7 | -0.57 | -0.64 / -0.51 | -12.8 | -0.10 | -36.7 | -58.8 | -57.9 | -38.7 |
| 4g5 | -0.57 | -0.63 / -0.51 | -12.7 | -0.10 | -36.7 | -58.9 | -58.0 | -38.7 |
| 3g0 | 0.68 | 0.74 / 0.62 | 22.5 | 0.21 | -39.7 | -57.4 | -56.7 | -43.8 |

ff (0.735 V, -40 C), commit f6f9c32, 8 min

| point | band | vctrl (V) | f (GHz) | Kvdd (GHz/V) | below / above | Kvdd/f (%/V) | Kvco (GHz/V) | Kvco/f (%/V) | Kvdd/Kvco | drift to window (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| b0 | 0 | 0.462 | 2.698 | 4.83 | 4.94 / 4.72 | 179 | 2.96 | 110 | 1.63 | 64 |
| b1 | 1 | 0.462 | 3.110 | 5.51 | 5.63 / 5.38 | 177 | 3.36 | 108 | 1.64 | 64 |
| b2 | 2 | 0.462 | 3.563 | 6.23 | 6.39 / 6.07 | 175 | 3.77 | 106 | 1.65 | 64 |
| b3 | 3 | 0.462 | 4.147 | 7.13 | 7.32 / 6.94 | 172 | 4.32 | 104 | 1.65 | 64 |
| b4 | 4 | 0.462 | 4.841 | 8.15 | 8.35 / 7.94 | 168 | 4.99 | 103 | 1.63 | 64 |
| b5 | 5 | 0.462 | 5.629 | 9.17 | 9.39 / 8.95 | 163 | 5.82 | 103 | 1.58 | 67 |
| b6 | 6 | 0.462 | 6.554 | 10.19 | 10.38 / 9.99 | 155 | 6.84 | 104 | 1.49 | 71 |
| b7 | 7 | 0.462 | 7.696 | 10.95 | 11.04 / 10.86 | 142 | 8.38 | 109 | 1.31 | 80 |
| 4g5 | 4 | 0.396 | 4.500 | 7.64 | 7.81 / 7.48 | 170 | 5.31 | 118 | 1.44 | 27 |
| 3g0 | 1 | 0.430 | 3.000 | 5.32 | 5.45 / 5.19 | 177 | 3.50 | 117 | 1.52 | 48 |

| point | Kvdd held (GHz/V) | below / above | held/f (%/V) | held/Kvco | spur, settled (dBc) | spur, held (dBc) | held, steepest side (dBc) | spur from 1 mV on vctrl (dBc) |
|---|---|---|---|---|---|---|---|---|
| b0 | 0.88 | 1.03 / 0.72 | 32.4 | 0.30 | -40.3 | -55.1 | -53.7 | -44.5 |
| b1 | 0.97 | 1.14 / 0.80 | 31.2 | 0.29 | -39.2 | -54.2 | -52.8 | -43.4 |
| b2 | 1.02 | 1.22 / 0.82 | 28.7 | 0.27 | -38.1 | -53.8 | -52.2 | -42.4 |
| b3 | 1.10 | 1.32 / 0.88 | 26.6 | 0.26 | -36.9 | -53.1 | -51.5 | -41.3 |
| b4 | 1.17 | 1.39 / 0.95 | 24.1 | 0.23 | -35.8 | -52.6 | -51.1 | -40.0 |
| b5 | 1.09 | 1.27 / 0.91 | 19.4 | 0.19 | -34.7 | -53.2 | -51.9 | -38.7 |
| b6 | 0.67 | 0.70 / 0.65 | 10.3 | 0.10 | -33.8 | -57.4 | -57.1 | -37.3 |
| b7 | -0.65 | -1.07 / -0.22 | -8.4 | -0.08 | -33.2 | -57.7 | -53.4 | -35.5 |
| 4g5 | 0.39 | 0.59 / 0.18 | 8.6 | 0.07 | -36.3 | -62.2 | -58.6 | -39.5 |
| 3g0 | 0.70 | 0.88 / 0.53 | 23.4 | 0.20 | -39.5 | -57.0 | -55.1 | -43.1 |

## What was not run

Only the three sign-off corners were run. The crossings (ss at −40 °C, ff at 125 °C and 0.665 V)
and the ring with doubled wire loads were not. Ripple was not simulated as a transient: the held
figures are quasi-static, with vbf fixed, which assumes that the ring, the V-to-I's mirrors and
vctrl's filter follow 250 MHz as they follow a step. The pump, filter ladder, divider and output
buffer stay off the stepped supply except as loads on the D2S, so their own supply sensitivity is
not in these figures. No mismatch was drawn.
