* klockring: the whole analog top of the clock generator, for the loop and power benches.
* Leaves (xschem schematics, netlisted by `make netlists`) and the SPICE levels ring and divider.
* Every net between blocks carries a wire load of 4*cwire; the ring's own nets carry theirs in ring.spice.
*
* Ports: supply; the 250 MHz reference in; the output clock; the divide ratio n4..n0 (binary, 8..31);
* the band b2..b0; the pump code c2..c0; pump enable; the filter's preset enable and select;
* the divided clock fb (for the logic's counter) and the control voltage (for test); the centring
* trim t6..t0 (binary, preset 64) and the window comparator's outputs hi and lo.

.subckt klockring vdd vss ref clk_out n0 n1 n2 n3 n4 b0 b1 b2 c0 c1 c2 cp_en pre_en s0 s1 fb vctrl t0 t1 t2 t3 t4 t5 t6 hi lo
Xrefbuf vdd vss ref refi refbuf
Xpfd    vdd vss refi fb up upb dn dnb cp_en pfd
Xcp     vdd vss up upb dn dnb c0 c1 c2 cp_en vctrl cp
Xlpf    vdd vss vctrl pre_en s0 s1 lpf
Xvtoi   vdd vss vctrl b0 b1 b2 vdd vr vbn vbp vtoi
Xtrim   vdd vss vdd t0 t1 t2 t3 t4 t5 t6 vr trim
Xcentre vdd vss vctrl vdd hi lo centre
Xring   vdd vss vbn vbp o0p o0n o1p o1n o2p o2n o3p o3n ring
Xd2s    vdd vss o3p o3n ck d2s
Xdiv    vdd vss ck n0 n1 n2 n3 n4 fb divider
Xout    vdd vss ck clk_out outbuf
* wire loads of the nets between blocks
Cw_refi  refi  vss {4*cwire}
Cw_up    up    vss {4*cwire}
Cw_upb   upb   vss {4*cwire}
Cw_dn    dn    vss {4*cwire}
Cw_dnb   dnb   vss {4*cwire}
Cw_vctrl vctrl vss {4*cwire}
Cw_vbn   vbn   vss {4*cwire}
Cw_vbp   vbp   vss {4*cwire}
Cw_vr    vr    vss {4*cwire}
Cw_ck    ck    vss {4*cwire}
Cw_fb    fb    vss {4*cwire}
Cw_out   clk_out vss {4*cwire}
* the ports' nets, which run to the logic and the reference pin
Cw_ref ref vss {4*cwire}
Cw_n0 n0 vss {4*cwire}
Cw_n1 n1 vss {4*cwire}
Cw_n2 n2 vss {4*cwire}
Cw_n3 n3 vss {4*cwire}
Cw_n4 n4 vss {4*cwire}
Cw_b0 b0 vss {4*cwire}
Cw_b1 b1 vss {4*cwire}
Cw_b2 b2 vss {4*cwire}
Cw_c0 c0 vss {4*cwire}
Cw_c1 c1 vss {4*cwire}
Cw_c2 c2 vss {4*cwire}
Cw_cpen cp_en vss {4*cwire}
Cw_pre pre_en vss {4*cwire}
Cw_s0 s0 vss {4*cwire}
Cw_s1 s1 vss {4*cwire}
Cw_t0 t0 vss {4*cwire}
Cw_t1 t1 vss {4*cwire}
Cw_t2 t2 vss {4*cwire}
Cw_t3 t3 vss {4*cwire}
Cw_t4 t4 vss {4*cwire}
Cw_t5 t5 vss {4*cwire}
Cw_t6 t6 vss {4*cwire}
Cw_hi hi vss {4*cwire}
Cw_lo lo vss {4*cwire}
.ends klockring
