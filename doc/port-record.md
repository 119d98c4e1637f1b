# Port record: the dual-delay voltage-clamped ring, from 0.25 µm / 2.5 V to ASAP7 LVT / 0.7 V

Source (context only): D. G. Kim, R. Oh, Y. S. Woo and M. Y. Sung, "A Design of Differential Voltage
Clamped VCO for Improved Characteristics of Operating Frequency" (four differential stages, 100 MHz
to 2.8 GHz at 2.5 V, 4 mW at 2.8 GHz, about 500 mV swing). What is kept: four differential stages,
NMOS inputs from stage k-1, PMOS loads from stage k-2 with the same polarity (negative skew: a
rising output starts one stage early), a clamp that fixes the swing so that the frequency follows
the band current, and a V-to-I made of saturated NMOS devices and mirrors. What changed, and why,
is below. Every number is from a simulation run here (ngspice 45, ASAP7 BSIM-CMG models, schematic,
no extraction); the first-cut numbers are from scratch decks of the stage in a four-stage ring fed
by ideal bias currents, the final ones from the `vco` bench.

## What 0.7 V does to the published stage

The published stage stacks a tail source, the NMOS pair, the clamp and the PMOS loads between the
rails, with the outputs near vdd. On ASAP7 LVT a device at the stage's current needs 0.30 to 0.35 V
of Vgs (linearly extrapolated threshold 0.21 V at tt, 0.175 V at ss 125 °C, 0.23 V at ff −40 °C,
L = 40 nm, Vds = 0.3 V). With the pair's gate at the high level (vdd), the common source sits at
vdd − Vgs ≈ 0.33 V; a 0.35 V swing puts the clamped low output at 0.32 V, at or below that source.
The on device then has no drain-source voltage left, the swing collapses to about Vgs (under 0.35 V
at ss 125 °C, where Vgs is lowest), and the tail gets what is left. There is no room for a tail
source under the pair plus the clamp at 0.665 V.

## What changed in response

1. **The band current enters from the top.** A PMOS head source (`Nh`, 192 fins, L = 40 nm, a
   quarter of the V-to-I's 768-fin vbp diode) feeds the two skewed PMOS loads (64 fins), which
   now steer the head current to whichever output rises; the NMOS pair discharges the other output through the tail
   (`Nt`, vbn, 64 fins, L = 40 nm), which only carries the edge's charge and sits near 0 V between
   edges. The outputs are referenced to vss and swing from about 0.03 V to at most about 0.53 V
   (band 7). This is where 0.7 V still bites: with a 64-fin head and 32-fin skewed loads, the
   head's drain (node t) rose to 0.584 V at ss (0.665 V) in band 7, leaving 0.08 V of Vsd at the
   peaks; the head left saturation, the band's current stopped following vctrl at the top, and
   its local gain at V2 fell to 12 % under the secant. Three times the head (192 fins) and twice
   the skewed loads (64 fins) bring that band back under 6 % at ss.
2. **The clamp sits across the pair.** An NMOS diode pair (`Nca`, `Ncb`, 8 fins, L = 40 nm) limits
   outp − outn to the Vgs that carries the head current: differential amplitude 0.37 V in band 0
   and 0.47 V in band 7 (tt). Because that Vgs grows with the current, the frequency follows the
   band current as about I^0.76 rather than I, so the band DAC's legs step the current by about
   1.19 for 1.14 in frequency.
3. **A cross-coupled NMOS pair to vss sets the common mode and damps the common-mode ring mode.**
   Without it the outputs' common mode is set by nothing (head and tail are both current sources).
   The pair (`Nxa`, `Nxb`, 12 fins, 1.5 × the clamp) is a diode for common mode and a negative
   resistance for the differential. Its current follows the clamp's Vgs; at 1.5 × the clamp's fins
   it can carry 1.5 × the head current, so one stage alone could latch, and the ring's start-up
   runs from equal states are what show that the ring does not.
4. **Delay capacitors.** Device capacitance alone is about 1 fF a node (a 20 nm NMOS gate is
   0.05 fF a fin): the first-cut stage ran at 23 GHz with 30 µA. A 10 fF capacitor on each output
   (scaled by cscale) brings 4.5 GHz to about 150 µA a stage. It also makes the ring's wire load
   (0.15 fF) a small part of the node, so doubling it moves the frequency little.
5. **Mirrors at 2·L.** Every mirror in the V-to-I and the ring's head and tail use L = 40 nm
   (flicker, output resistance); only the skewed PMOS loads stay at 20 nm, for speed.
6. **The V-to-I carries the ring's current, with its fixed part filtered (design review L1, L5).**
   The first V-to-I made the band current at 10 to 35 µA and mirrored it 11.4 times into the
   heads: 143 nV/√Hz referred to vctrl at tt, about 19 ps of jitter. Now eight NMOS legs
   (fixed fins 24, 5, 6, 8, 10, 12, 15, 19 at L = 80 nm, 1.21 to 1.24 in current per band) pull their
   sum straight out of a 768-fin vbp diode, the four heads together, and a 192-fin copy feeds a
   64-fin vbn diode, one tail. Each leg is a fixed NMOS, a tuning NMOS on vctrl with a small source
   resistor, and a degenerated PMOS compensator on vctrl that feeds vbp (its current falls as vctrl
   rises, so it adds slope at the window bottom, where the tuning NMOS is weakest); one switch in
   each leg's source and one in each compensator's supply select the band. The fixed legs' gate
   is (vdd − Vgs)/Rref from an NMOS diode at its zero-temperature-coefficient density (Vgs 0.448 to
   0.470 V over the corners), filtered by 2 MΩ and 10 pF (8 kHz), so the band current keeps about
   the resistor's TC. A wide cascode over the tuning drains, its gate at the supply, levels the
   band current off above the window. The filter settles in about 20 µs, so every bench that
   starts with `uic` sets its node by `.ic` from the V-to-I's operating point.
7. **The control window moved from 0.28–0.48 V to 0.34–0.54 V** (at 0.70 V; it scales with vdd).
   With its source near 0.04 V, the first tuning device's 50 mV of overdrive over the extrapolated
   threshold needed a window bottom of at least 0.32 V; the ss −40 °C crossing binds (threshold
   0.243 V against 0.232 V at ff −40 °C, square-root extrapolation at Vds = 0.3 V, L = 40 nm).

8. **The ring at twice its size, for its own noise.** With the quieter V-to-I the ring's own
   devices set the jitter: 4.1 ps at tt and 4.6 ps at ff (model bench, an estimate from simulated
   sensitivities and device noise), the clamp devices and skewed loads putting about 6 pA/√Hz
   into each node with a charge swing of 4.3 fC. Every device of the stage now has twice the fins
   given above (head 384, skewed loads 128, inputs 64, tail 128, clamp 16, cross-coupled pair 24)
   and the delay capacitors are 20 fF, so the ring runs at the same frequency with twice the
   current (about 310 µA a stage at 4.5 GHz), mirrored at 1:2 from the V-to-I's diodes. Its
   devices now give 3.2 ps at tt (3.83 ps for the whole loop) in the sign-off run's model bench.

9. **Junction areas on every device, and the ring at six times its size.** Every device carries
   asej, adej from nfin × 7 nm × 34 nm and psej, pdej from nfin × 82 nm. The capacitance at the
   head's drain `t` then reaches the rising output through the skewed load and makes the frequency
   fall with temperature, which made the nominal ss and ff corners the ends of the range; and the
   ring's impulse sensitivity doubled, against the jitter row. The ring's every device and delay
   capacitor are now six times the sizes above (head 2304, inputs 384, tail 768, clamp 96,
   cross-coupled pair 144 fins, 144 fF), except the skewed loads at 384 fins, which cuts `t`'s
   diffusion; each head mirrors the 768-fin vbp diode at 3:1. The V-to-I's reference diode is at 6
   fins, under its zero-temperature-coefficient density, with Rref 197 kΩ and the fixed legs' fins
   tripled (69, 16, 20, 24, 30, 36, 45, 54), so the band current rises with temperature. The results
   below are of this ring.

## First-cut findings that shaped it (scratch decks, tt unless stated)

| first cut | what the ring did | cause |
|---|---|---|
| diode loads to vss as the clamp | stayed in its balanced DC state at 30 to 70 µA a stage | the diode loads keep each stage's gain under the √2 that four stages at 45° need |
| clamp across the pair alone | common-mode oscillation: both outputs of every stage equal, −0.1 to 0.69 V | nothing sets or damps the common mode; the skewed PMOS loads cut the head current when both their gates are high |
| diode plus cross-coupled loads to vss | oscillated, but f ∝ I^0.45 (23 GHz at 30 µA, 49 GHz at 200 µA) | the diode loads make the delay an RC set by gm, not a slew set by current |
| PMOS clamp with an 8-fin cross-coupled pair | latched at 20 µA; common-mode oscillation from the 90-degree patterns at 190 µA | the pair's current does not follow the band current: above the head current at the bottom, too weak at the top |
| NMOS clamp, cross-coupled pair at 1.25 to 2 × the clamp, tail at 1 × the head | starts from every pattern at 20 and 190 µA | the pair tracks the clamp's Vgs, so its strength follows the band current |

## Results (vco bench, schematic)

`signoff sim signoff/klockring.toml vco --corner C`, which also runs the slow-and-cold crossing
(`temp=-40`) and the fast-and-hot one (`temp=125`, `vdd=0.665`) at the corner's models; commit
3f30b08, every device with its junction areas, the ring at six times its first size:

| figure | tt | ss | ff | ss -40 C | ff 125 C 0.665 V |
|---|---|---|---|---|---|
| fmin_ghz (band 0, window bottom) | 1.789 | 1.387 | 2.835 | 1.183 | 2.545 |
| band 0 at V1 (GHz) | 1.841 | 1.419 | 2.923 | 1.217 | 2.603 |
| band 7 at V2 (GHz) | 6.512 | 4.774 | 9.352 | 4.713 | 8.024 |
| fmax_ghz (band 7, window top) | 6.632 | 4.849 | 9.523 | 4.813 | 8.144 |
| overlap_pct (worst, window) | 9.22 | 6.47 | 9.32 | 10.70 | 6.17 |
| span_overlap_pct (worst, V1..V2) | 4.12 | 2.10 | 4.41 | 4.99 | 2.10 |
| kvco_linearity_pct (worst band) | 13.14 | 12.05 | 12.86 | 8.54 | 12.90 |
| band holding 4.5 GHz | 5 | 7 | 2 | 7 | 3 |
| Kvco at 4.5 GHz (GHz/V) | 5.44 | 4.60 | 4.51 | 5.49 | 4.61 |
| Kvco/f at 4.5 GHz (/V) | 1.209 | 1.022 | 1.002 | 1.221 | 1.024 |
| ring + V-to-I current at 4.5 GHz (µA) | 7513 | 8109 | 5781 | 7513 | 6431 |
| ring + V-to-I power at 4.5 GHz (mW) | 5.26 | 5.39 | 4.25 | 5.00 | 4.28 |
| smallest differential amplitude (V) | 0.334 | 0.322 | 0.328 | 0.348 | 0.297 |
| cm_start_failures | 0 | 0 | 0 | 0 | 0 |
| Kvco/f, V1..V2 secant over f at Vmid, bands 0..7 (/V) | 1.18 to 1.29 | 1.04 to 1.21 | 1.08 to 1.20 | 1.31 to 1.47 | 1.00 to 1.14 |

Wall times: 357 s at tt, 548 s at ss, 321 s at ff, each with its two crossings. Every range,
overlap and start-up row is met at the three corners and at both crossings. The linearity row is
missed everywhere, worst in band 7 at the window top (13.1 % at tt; 3.6 to 7.4 % in bands 0 to 5
at tt, -40 C): the local gain at V2 falls under the secant as band 7's head current nears its
headroom. The tt run's own crossings: 6.817 GHz at tt, -40 C and 1.884 GHz at tt, 125 C, 0.665 V.
The ff run's `temp=-40` column is its corner itself.

## What the skew still buys at 0.7 V

The paper's rings differ by 2.8/1.9 = 1.47 in their highest frequency. Our ring against the same
ring with its PMOS loads on its inputs (`make dual-delay`, tt, commit e4bc490, schematic) runs
1.37 to 1.47 times faster at Vmid over the eight bands, 1.48 at the top band's window top and 1.49
at the V-to-I's clamp, for the same bias current. The document "What the dual-delay ring buys"
gives the table.
