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
held 0.440 V apart at the high and low levels of a node of the running ring. With the loads on the
inputs at the same polarity (`skp = inp`, `skn = inn`) the output is +0.475 V, following the input
as the ring's stages must: on each output the PMOS load is off while the NMOS input pulls it down,
and on while the NMOS is off, which is the conventional complementary stage. Crossed (`skp = inn`)
the output is −0.289 V: each output's PMOS load is on together with the NMOS input that pulls the
same node down, and the stage inverts.

## Results

`benches/dual_delay.py`, a command bench in `benches/datasheet_records.toml`, runs both rings in
the oscillator bench's deck (V-to-I, ring, D2S and its loads, vctrl through the filter's R and C2,
`uic`, 1 ps steps, 10 cycles measured after 1.5 ns) in every band at Vmid and at the window's top,
and in band 7 also at vctrl = vdd, where the V-to-I's tuning cascode clamps the band current.
`make dual-delay` runs it at tt (`signoff sim benches/datasheet_records.toml dual_delay --corner
tt`) and writes `records/dual-delay.toml`. All figures are schematic simulations in ngspice on
ASAP7 at tt (0.70 V, 25 °C), from commit f6f9c32 with a clean tree. The run took 2.6 minutes with
three ngspice runs at once. Power is that of the ring and the V-to-I together, while the D2S and its
loads are on their own source and left out.

The conventional ring oscillates in every band at every point. The skewed ring runs 1.29 (band 0)
to 1.36 (band 7) times faster at Vmid, 1.30 to 1.37 at the window's top, 1.371 at the top band's
top (6.40 against 4.67 GHz) and 1.388 at the clamp (7.23 against 5.21 GHz). The speed-up grows
slowly with the band current. It falls short of the published 1.47. The paper compares the two
rings' highest frequencies with a 2.5 V supply, and we have not isolated what the 0.7 V supply,
the clamp and the head current source take from it. Both rings draw the same current to within
5.5 % (the skewed one 0.5 % more in band 0 and 5.5 % more in band 7 at the clamp), so the skewed ring spends 0.76 to 0.78 of
the conventional ring's energy per cycle. Its differential amplitude is 5 to 10 % smaller (0.372
against 0.393 V in band 0 at Vmid, 0.493 against 0.546 V in band 7).

| band | where | vctrl (V) | f skewed (GHz) | f conventional (GHz) | speed-up | P skewed (mW) | P conventional (mW) | energy per cycle, skewed/conventional |
|---|---|---|---|---|---|---|---|---|
| 0 | mid | 0.440 | 1.965 | 1.522 | 1.291 | 0.504 | 0.501 | 0.778 |
| 1 | mid | 0.440 | 2.262 | 1.743 | 1.298 | 0.603 | 0.599 | 0.775 |
| 2 | mid | 0.440 | 2.590 | 1.983 | 1.306 | 0.716 | 0.712 | 0.771 |
| 3 | mid | 0.440 | 3.015 | 2.290 | 1.316 | 0.869 | 0.863 | 0.765 |
| 4 | mid | 0.440 | 3.526 | 2.655 | 1.328 | 1.061 | 1.050 | 0.760 |
| 5 | mid | 0.440 | 4.114 | 3.071 | 1.340 | 1.287 | 1.270 | 0.757 |
| 6 | mid | 0.440 | 4.818 | 3.569 | 1.350 | 1.561 | 1.529 | 0.756 |
| 7 | mid | 0.440 | 5.707 | 4.195 | 1.361 | 1.894 | 1.832 | 0.760 |
| 0 | top | 0.540 | 2.187 | 1.687 | 1.296 | 0.576 | 0.572 | 0.776 |
| 1 | top | 0.540 | 2.515 | 1.928 | 1.304 | 0.688 | 0.684 | 0.772 |
| 2 | top | 0.540 | 2.874 | 2.189 | 1.313 | 0.815 | 0.809 | 0.767 |
| 3 | top | 0.540 | 3.342 | 2.524 | 1.324 | 0.988 | 0.980 | 0.762 |
| 4 | top | 0.540 | 3.910 | 2.927 | 1.336 | 1.204 | 1.190 | 0.757 |
| 5 | top | 0.540 | 4.570 | 3.394 | 1.347 | 1.459 | 1.434 | 0.756 |
| 6 | top | 0.540 | 5.369 | 3.958 | 1.356 | 1.763 | 1.714 | 0.758 |
| 7 | top | 0.540 | 6.398 | 4.666 | 1.371 | 2.129 | 2.040 | 0.761 |
| 7 | clamp | 0.700 | 7.228 | 5.206 | 1.388 | 2.401 | 2.277 | 0.760 |

## What was not run

Only tt was run. The comparison at ss and ff, at the crossings and with doubled wire loads was not.
The two rings' phase noise was not compared.
