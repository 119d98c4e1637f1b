# Logic layout

`klockring_ctrl` is taken from its SystemVerilog to a routed layout by the ASAP7 kit's stock
OpenROAD flow (OpenROAD-flow-scripts as installed, with OpenROAD 26Q2 and Yosys 0.69 reading the
RTL through its built-in slang front end). `flow/run.sh` runs the flow's own Makefile on
`flow/config.mk`, and everything it writes lands in `build/flow`. Nothing in the flow is our own
beyond its settings, the constraints in `flow/klockring_ctrl.sdc` and a four-line hook that repairs
timing once the clock tree is built. `make flow` runs it and `make layout-png` draws
`doc/plots/layout.png` from its GDS (the flow bench's run on commit 1d5d4d6).

## Settings

| setting | value | why |
|---|---|---|
| standard cells | ASAP7 7.5-track RVT (the kit's default) | |
| synthesis corner | WC (SS Liberty) | the flow's default is the fast one |
| timing corners | slow (SS Liberty), fast (FF Liberty) | repaired and judged at both |
| core utilisation | 40 %, placement density 0.55, 2 µm margin | 30 % and 55 % ran no faster (below) |
| timing repair | after the tree, with the constraints read again | the port budgets count from the built tree |
| hold margin | 20 ps | the flow repairs hold with some margin over what it will be judged on |
| derate | 5 % early and late, on cells and nets | |

## Clocks and constraints

The constraints are in ps and fF. Each port budget counts from the mean clock arrival at our
registers, so after the tree it is referred to a register near that mean.

| clock | period | high time | source of the figure |
|---|---|---|---|
| `ref_clk` | 4000 ps | 2000 ps | the 250 MHz reference |
| `fb_clk` | 740 ps | 185 ps | the ring's clamped maximum of 10.803 GHz with the junction areas (divider bench at ff, band 7 with `vctrl` at the rail, 0.735 V, -40 °C, commit c39a189, schematic, on the ring before its skewed loads were halved) over N = 8, the smallest ratio the register block accepts, rounded down |

The fb high time is that of the divider. fb is the second cell's modulus output, which stays high
for two input cycles at N = 8. The divider bench at ff (commit c39a189, schematic, 11.884 GHz
input) gave 171.9 ps for it, and at 10.803 GHz that is 188.8 ps, rounded down to 185 ps.
In the same run the output stays high for two input cycles at every even ratio and three at every
odd one, so no ratio gives a shorter pulse than N = 8 at the top frequency.

| port | constraint | why |
|---|---|---|
| `reg_addr`, `reg_wdata`, `reg_we`, `rst_n` | input delay 1600 ps max, 0 min, on `ref_clk` | launched by the SoC's registers, whose clock-to-output, tree and route may take 40 % of the cycle; no credit on hold |
| `reg_rdata` | output delay 1600 ps max, 0 min | back to the SoC's registers, the same 40 % |
| `ndiv`, `band`, `icp`, `cp_en`, `pre_en`, `pre_sel`, flags | output delay 2000 ps max, 0 min | the analog blocks take levels, and half a cycle is left for them to settle before the PFD's next comparison |
| every input | driven by `BUFx2_ASAP7_75t_R` | a small kit buffer, like the SoC's and the analog top's drivers |
| every output | 4 fF | route and input gates, with margin over the 0.6 fF wire load of a net between blocks |

Two crossings carry a bound with `set_max_delay -ignore_clock_latency` and lose their hold check.
The Gray count goes from every fb_clk register into the reference domain's first synchronizer stage
within one fb period (740 ps). Synthesis merges the Gray count's top bit with the binary count's,
so the bound starts at the clock rather than at named registers. The reset's release reaches fb's
reset synchronizer within the SoC's 1600 ps plus one fb period, since a bound from an input port
includes its input delay.

## Results

Layout: routed, from the stock flow. All figures come from the flow bench (`benches/flow.py`) run
by `signoff sim signoff/klockring.toml flow` on commit 1d5d4d6, two cores. The bench builds from
an empty `build/flow`, then times the final database with its extracted parasitics in one
OpenROAD session per corner, with the constraints read after the tree as in the flow.

At fb_clk's period of 740 ps the flow bench on commit 9dc21de gave a worst setup slack of 0.326 ns
(fb_clk's counter), a worst hold slack of 0.020 ns and no routing violation. The tables below are
from the run at 839 ps.

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.427 ns (fb counter, `count[0]` to `count[5]`) | 0.642 ns |
| worst hold slack | 0.052 ns (`reg_wdata[1]` to `registers.lol`) | 0.023 ns (`meta[5]` to `gray_ref[5]`) |
| Gray crossing, longest data path against its 839 ps bound | 134 ps | 61 ps |
| reset crossing, slack against its 2439 ps bound | 599 ps | 715 ps |

| figure | value |
|---|---|
| detailed routing violations | 0 |
| logic cells (fillers, decaps and taps left out) | 3774 |
| cell area | 443.7 µm² |
| core area, die area | 1053.3 µm², 1340.0 µm² (36.6 µm square) |
| utilisation | 42.1 % |
| flow run time | 6.6 minutes on two cores; the whole bench 6.8 minutes |

Detailed routing takes most of the run time (3.8 of 6.6 minutes). The flow now runs on four threads
(`FLOW_CORES`, default 4): on commit 54ab9bb the flow bench alone took 17.1 minutes on two and 12.0 on
four (1736 and 1810 CPU-seconds), and both wrote the same final DEF (equal checksums), with 0.2526 ns
of setup slack, 0.0199 ns of hold slack and no routing violation. One-off runs of the flow alone
with the inputs of commit 1067e05 at 30 % and 55 % utilisation (two cores) took 6.7 and 7.5
minutes, against 6.6 at 40 %, so 40 % stays.

The planted fault leaves the Gray crossing's bound out of the constraints. The flow then finishes
with the crossing timed between the two clocks' closest edges (5 ps apart, as the timer finds
them), and the bench reads -0.081 ns of setup slack and -0.031 ns of hold slack at slow (-0.030 and
-0.019 ns at fast), with no routing violation. The run was the flow bench on commit e0210a8 with
the patch applied in a scratch copy.

## Not run

The configuration is of kind `models`, so sign-off runs no layout checks of its own on this block.
Its rows read the flow bench's figures. The following were not run on the layout: the kit's
KLayout DRC deck on the GDS (the count above is the detailed router's), LVS (the flow's `make lvs`
fails as installed), a typical-corner timing, a gate-level simulation of the routed netlist, and
power or IR-drop analysis. OpenSTA leaves fb_clk out of its pulse-width report, because an exception
starts from that clock. The flip-flops' widest requirement in the same report is 47 ps at slow
(on `ref_clk`), against fb's high time (210 ps then, 185 ps now), but fb_clk's own pins were not checked.
