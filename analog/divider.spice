* divider: klockring's feedback divider, ratio = p (p4..p0 as binary) from 8 to 31.
* A chain of four divide-by-2/3 cells of the Vaucher kind (C. S. Vaucher et al., "A family of
* low-power truly modular programmable dividers in standard 0.35-um CMOS technology", IEEE JSSC,
* 2000): ratio = 16 + 8 p3 + 4 p2 + 2 p1 + p0 with all four cells. The range extension ORs NOT p4
* into the third cell's modulus input, so with p4 low the first three cells form the whole chain
* (ratio = 8 + 4 p2 + 2 p1 + p0, p3 high) while the fourth keeps toggling unheard.
* Cells 1 and 2 are div23, true single-phase clock cells (32 devices each): the first toggles at up
* to 11.8 GHz, the ring's clamped maximum at ff (10.75 GHz) plus 10 %. Cells 3 and 4 are div23s, static transmission-gate cells with keepers (38 devices each):
* they hold their state through clock phases of up to 7.5 input cycles. Both cells have the same
* logic, so every cell position behaves alike at the level of clock cycles.
* fb is the second cell's modulus output, buffered: one rising edge per divider cycle, set by a
* clock edge of the first cell, high for two or three input cycles.
* Devices: 2 x 32 + 2 x 38 + 8 (extension) + 4 (fb buffer) = 152.
* Ports: vdd vss clk p0 p1 p2 p3 p4 fb. Nets between cells carry 4 cwire, local nets cwire.
* Junction areas and perimeters a fin as in the device symbols: 2.38e-16 m2, 8.2e-8 m.
.subckt divider vdd vss clk p0 p1 p2 p3 p4 fb
Xc1 vdd vss clk mod2 p0 mod1 o1 div23
Xc2 vdd vss o1 mod3 p1 mod2 o2 div23
Xc3 vdd vss o2 mod4x p2 mod3 o3 div23s
Xc4 vdd vss o3 vdd p3 mod4 o4 div23s
* range extension: mod4x = mod4 OR NOT p4 (inverter, NOR2, inverter); it settles within one of
* the third cell's clock periods, so minimum devices serve.
Npe1 p4b p4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*2.38e-16} adej={1*2.38e-16} psej={1*8.2e-8} pdej={1*8.2e-8}
Nne1 p4b p4 vss vss nmos_lvt l=20n nfin=1 asej={1*2.38e-16} adej={1*2.38e-16} psej={1*8.2e-8} pdej={1*8.2e-8}
* NOR2: 2-fin series PMOS to match the pull-up of a 1-fin inverter
Npe2 e1 mod4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*2.38e-16} adej={2*2.38e-16} psej={2*8.2e-8} pdej={2*8.2e-8}
Npe3 nx p4b e1 vdd pmos_lvt l=20n nfin=2 asej={2*2.38e-16} adej={2*2.38e-16} psej={2*8.2e-8} pdej={2*8.2e-8}
Nne2 nx mod4 vss vss nmos_lvt l=20n nfin=1 asej={1*2.38e-16} adej={1*2.38e-16} psej={1*8.2e-8} pdej={1*8.2e-8}
Nne3 nx p4b vss vss nmos_lvt l=20n nfin=1 asej={1*2.38e-16} adej={1*2.38e-16} psej={1*8.2e-8} pdej={1*8.2e-8}
* output inverter of the OR: drives the third cell's modin and 4 cwire of route
Npe4 mod4x nx vdd vdd pmos_lvt l=20n nfin=1 asej={1*2.38e-16} adej={1*2.38e-16} psej={1*8.2e-8} pdej={1*8.2e-8}
Nne4 mod4x nx vss vss nmos_lvt l=20n nfin=1 asej={1*2.38e-16} adej={1*2.38e-16} psej={1*8.2e-8} pdej={1*8.2e-8}
* fb buffer: a 1-fin inverter loads mod2 lightly; the 4-fin inverter drives the PFD input,
* the logic's counter and 4 cwire of route with edges of about 15 ps
Npf1 fbi mod2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*2.38e-16} adej={1*2.38e-16} psej={1*8.2e-8} pdej={1*8.2e-8}
Nnf1 fbi mod2 vss vss nmos_lvt l=20n nfin=1 asej={1*2.38e-16} adej={1*2.38e-16} psej={1*8.2e-8} pdej={1*8.2e-8}
Npf2 fb fbi vdd vdd pmos_lvt l=20n nfin=4 asej={4*2.38e-16} adej={4*2.38e-16} psej={4*8.2e-8} pdej={4*8.2e-8}
Nnf2 fb fbi vss vss nmos_lvt l=20n nfin=4 asej={4*2.38e-16} adej={4*2.38e-16} psej={4*8.2e-8} pdej={4*8.2e-8}
* wire loads: nets between cells
Cw1 o1 vss {4*cwire}
Cw2 o2 vss {4*cwire}
Cw3 o3 vss {4*cwire}
Cw4 mod2 vss {4*cwire}
Cw5 mod3 vss {4*cwire}
Cw6 mod4 vss {4*cwire}
Cw7 mod4x vss {4*cwire}
* wire loads: local nets and the unused outputs (first cell's modout, last cell's out)
Cw8 mod1 vss {cwire}
Cw9 o4 vss {cwire}
Cw10 p4b vss {cwire}
Cw11 nx vss {cwire}
Cw12 e1 vss {cwire}
Cw13 fbi vss {cwire}
.ends divider
