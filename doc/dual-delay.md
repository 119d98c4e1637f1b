# What the dual-delay ring buys

Each stage of klockring's ring drives its NMOS inputs from stage k−1 and its PMOS loads from stage
k−2, with the same polarity. The PMOS load on a node therefore turns on one stage ahead of the
rising edge and off one stage ahead of the falling edge, so the stage's delay is shorter than that
of a stage whose loads switch with its inputs. The source paper ("A Design of Differential Voltage
Clamped VCO for Improved Characteristics of Operating Frequency", D. G. Kim, R. Oh, Y. S. Woo and
M. Y. Sung, sections 2.1.2 and 2.2) reports 100 MHz to 2.8 GHz with the skewed loads against 80 MHz
to 1.9 GHz without them, at 0.25 µm and 2.5 V: 2.8/1.9 = 1.47 at the top, "50 % higher" in its
abstract. Here we measure the same comparison on our ring.

## The conventional ring

`benches/variants/ring_noskew.spice` is `analog/ring.spice` with one change: each stage's `skp`
and `skn` take the same stage k−1 outputs as its `inp` and `inn`. It is a bench file, not part of
the IP. Both rings use the same `ring_stage` cells, wire loads, V-to-I, band codes and vctrl, so
each band's bias current is the same in both.

The polarity was checked on one stage at tt, biased by the V-to-I in band 4 at Vmid, its inputs
held 0.394 V apart at the high and low levels of a node of the running ring. With the loads on the
inputs at the same polarity (`skp = inp`, `skn = inn`) the output is +0.473 V, following the input
as the ring's stages must: on each output the PMOS load is off while the NMOS input pulls it down,
and on while the NMOS is off, which is the conventional complementary stage. Crossed (`skp = inn`)
the output is −0.302 V: each output's PMOS load is on together with the NMOS input that pulls the
same node down, and the stage inverts.

## Results

`benches/dual_delay.py`, a command bench in `benches/datasheet_records.toml`, runs both rings in
the oscillator bench's deck (V-to-I, ring, D2S and its loads, vctrl through the filter's R and C2,
`uic`, 1 ps steps, 10 cycles measured after 1.5 ns) in every band at Vmid and at the window's top,
and in band 7 also at vctrl = vdd, where the V-to-I's tuning cascode clamps the band current.
`make dual-delay` runs it at tt (`signoff sim benches/datasheet_records.toml dual_delay --corner
tt`) and writes `records/dual-delay.toml`. All figures are schematic simulations in ngspice on
ASAP7 at tt (0.70 V, 25 °C), from commit e4bc490, whose circuits are those of the sign-off run of
commit 59544b8. The record says `tree_clean = false` because the wire-load configurations and the
pushing record were then uncommitted (committed as 5748577 and 62b1e59 while it ran), and this bench
reads neither. The run took 3.7 minutes with three ngspice runs at once, beside the wire-load
report's runs. Power is that of the ring, the V-to-I and the trim together, while the D2S and its
loads are on their own source and left out.

The conventional ring oscillates in every band at every point. The skewed ring runs 1.372 (band 0)
to 1.468 (band 7) times faster at Vmid, 1.378 to 1.478 at the window's top, and 1.486 at the clamp
(7.33 against 4.94 GHz). The speed-up grows with the band current. In the top band it now reaches
the published 1.47, where the earlier design (commit f6f9c32, before the six-fold ring, the junction
areas, the present V-to-I and the 167 fF delay capacitors) gave 1.29 to 1.39 and fell short of it.
We have not isolated which of those changes raised it, nor what the 0.7 V supply, the clamp and the
head current source take from the paper's comparison. Both rings draw the same current to within 7 %
(the skewed one 0.2 % more in band 0 at Vmid and 7.0 % more in band 7 at the clamp), so the skewed
ring spends 0.70 to 0.73 of the conventional ring's energy per cycle. Its differential amplitude is
11 to 15 % smaller (0.340 against 0.381 V in band 0 at Vmid, 0.439 against 0.518 V in band 7).

| band | where | vctrl (V) | f skewed (GHz) | f conventional (GHz) | speed-up | P skewed (mW) | P conventional (mW) | energy per cycle, skewed/conventional |
|---|---|---|---|---|---|---|---|---|
| 0 | mid | 0.440 | 2.195 | 1.600 | 1.372 | 1.973 | 1.969 | 0.730 |
| 1 | mid | 0.440 | 2.560 | 1.855 | 1.380 | 2.393 | 2.385 | 0.727 |
| 2 | mid | 0.440 | 2.970 | 2.139 | 1.389 | 2.885 | 2.875 | 0.723 |
| 3 | mid | 0.440 | 3.451 | 2.464 | 1.400 | 3.489 | 3.473 | 0.718 |
| 4 | mid | 0.440 | 4.017 | 2.840 | 1.414 | 4.233 | 4.202 | 0.712 |
| 5 | mid | 0.440 | 4.647 | 3.246 | 1.432 | 5.083 | 5.023 | 0.707 |
| 6 | mid | 0.440 | 5.353 | 3.690 | 1.451 | 6.055 | 5.926 | 0.704 |
| 7 | mid | 0.440 | 6.119 | 4.169 | 1.468 | 7.119 | 6.859 | 0.707 |
| 0 | top | 0.540 | 2.478 | 1.798 | 1.378 | 2.295 | 2.288 | 0.728 |
| 1 | top | 0.540 | 2.878 | 2.076 | 1.387 | 2.771 | 2.762 | 0.724 |
| 2 | top | 0.540 | 3.321 | 2.377 | 1.397 | 3.322 | 3.306 | 0.719 |
| 3 | top | 0.540 | 3.848 | 2.728 | 1.410 | 4.005 | 3.979 | 0.714 |
| 4 | top | 0.540 | 4.467 | 3.131 | 1.427 | 4.835 | 4.786 | 0.708 |
| 5 | top | 0.540 | 5.151 | 3.564 | 1.445 | 5.773 | 5.669 | 0.705 |
| 6 | top | 0.540 | 5.903 | 4.033 | 1.463 | 6.810 | 6.595 | 0.706 |
| 7 | top | 0.540 | 6.705 | 4.538 | 1.478 | 7.932 | 7.535 | 0.712 |
| 7 | clamp | 0.700 | 7.334 | 4.936 | 1.486 | 8.821 | 8.247 | 0.720 |

## What was not run

Only tt was run. The comparison at ss and ff, at the crossings and with doubled wire loads was not.
The two rings' phase noise was not compared.
