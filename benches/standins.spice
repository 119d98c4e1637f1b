* Behavioural stand-ins for klockring's blocks, used by the loop bench: the oscillator and divider
* in the settling run of the two-run form, fitted to the corner's calibration, and any block while
* the loop is brought up (`python3 benches/loop.py --standins ...`). Each has the ports of the block
* it replaces and a name ending in _standin. None of them is part of the IP.
* Their figures are plan values (architecture, "Design point and budgets"), overridable by .param.

.param sb_f0 = 2.36e9        $ band 0 at mid-window, Hz; each band up by sb_ratio
.param sb_ratio = 1.14
.param sb_kf = 1.1           $ Kvco / f, per volt
.param sb_kq = 0             $ curvature: d2f/dv2 / (2 f), per volt squared
.param sb_vmid = 0.44        $ volts: preset levels V1, Vmid, V2
.param sb_v1 = 0.36
.param sb_v2 = 0.52
.param sb_iu = 3.5e-6        $ pump unit current, A
.param sb_ndiv = 18

* V-to-I: carries the oscillator's frequency on vbn, in units of 10 GHz.
.subckt vtoi_standin vdd vss vctrl b0 b1 b2 en vr vbn vbp
Bf vbn vss V = sb_f0 * pow(sb_ratio, (v(b0) > 0.5*vdd) + 2*(v(b1) > 0.5*vdd) + 4*(v(b2) > 0.5*vdd))
+ * (1 + (v(vctrl) - sb_vmid) * (sb_kf + sb_kq * (v(vctrl) - sb_vmid))) / 1e10
Rbp vbp vss 1k
.ends vtoi_standin

* Window comparator: its two input devices' gates on vctrl (the load the loop sees); hi and lo held low.
.subckt centre_standin vdd vss vctrl en hi lo
Nh2 vss vctrl vss vss nmos_lvt l=160n nfin=32 asej={ 32 *2.38e-16} adej={ 32 *2.38e-16} psej={ 32 *8.2e-8} pdej={ 32 *8.2e-8}
Nl1 vss vctrl vss vss nmos_lvt l=160n nfin=32 asej={ 32 *2.38e-16} adej={ 32 *2.38e-16} psej={ 32 *8.2e-8} pdej={ 32 *8.2e-8}
Rhi hi vss 1k
Rlo lo vss 1k
.ends centre_standin

* Ring: integrates the frequency on vbn into phase (cycles) and puts out eight phases as sines.
.subckt ring_standin vdd vss vbn vbp o0p o0n o1p o1n o2p o2n o3p o3n
Aint vbn ph integ
.model integ int(gain=1e10 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)
B0p o0p vss V = 0.55 + 0.12 * sin(2 * pi * v(ph))
B0n o0n vss V = 0.55 - 0.12 * sin(2 * pi * v(ph))
B1p o1p vss V = 0.55 + 0.12 * sin(2 * pi * (v(ph) - 0.125))
B1n o1n vss V = 0.55 - 0.12 * sin(2 * pi * (v(ph) - 0.125))
B2p o2p vss V = 0.55 + 0.12 * sin(2 * pi * (v(ph) - 0.25))
B2n o2n vss V = 0.55 - 0.12 * sin(2 * pi * (v(ph) - 0.25))
B3p o3p vss V = 0.55 + 0.12 * sin(2 * pi * (v(ph) - 0.375))
B3n o3n vss V = 0.55 - 0.12 * sin(2 * pi * (v(ph) - 0.375))
.ends ring_standin

* Phase-domain oscillator for the settling run. o3p carries the ring's phase in cycles as volts, so
* no node switches at the ring's frequency and the time step follows the loop.
.subckt ring_phase_standin vdd vss vbn vbp o0p o0n o1p o1n o2p o2n o3p o3n
Aint vbn ph integ
.model integ int(gain=1e10 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6)
B3p o3p vss V = v(ph) - 0.125
B3n o3n vss V = 0
R0p o0p vss 1k
R0n o0n vss 1k
R1p o1p vss 1k
R1n o1n vss 1k
R2p o2p vss 1k
R2n o2n vss 1k
.ends ring_phase_standin

.subckt d2s_phase_standin vdd vss inp inn out
B1 out vss V = v(inp) - v(inn)
.ends d2s_phase_standin

* fb low at phase 0; the edge takes about 35 ps (10 to 90 %) at 250 MHz
.subckt divider_phase_standin vdd vss clk p0 p1 p2 p3 p4 fb
B1 fb vss V = 0.5 * v(vdd) * (1 - tanh(40 * cos(2 * pi * v(clk) / sb_ndiv)))
* step-control observer, read by nothing: 1 at each fb edge, 0 between; its charge lets the step
* control see an edge coming, which fb's femtofarads do not
Bseen seen vss V = 1 - pow(tanh(40 * cos(2 * pi * v(clk) / sb_ndiv)), 2)
Cseen seen vss 1p
.ends divider_phase_standin

* Comparators and buffers with a finite gain, so their edges take a few picoseconds.
.subckt d2s_standin vdd vss inp inn out
B1 out vss V = 0.5 * v(vdd) * (1 + tanh(40 * (v(inp) - v(inn))))
.ends d2s_standin

.subckt refbuf_standin vdd vss in out
B1 out vss V = 0.5 * v(vdd) * (1 + tanh(30 * (v(in) - 0.5 * v(vdd))))
.ends refbuf_standin

.subckt outbuf_standin vdd vss in out
B1 x vss V = 0.5 * v(vdd) * (1 + tanh(30 * (v(in) - 0.5 * v(vdd))))
R1 x out 200
.ends outbuf_standin

* Divider: counts the clock with XSPICE's d_fdiv by sb_ndiv; the ratio pins are not read.
.subckt divider_standin vdd vss clk p0 p1 p2 p3 p4 fb
Aadc [clk] [dclk] adc
Adiv dclk dfb fdiv
Adac [dfb] [fb] dac
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model fdiv d_fdiv(div_factor=sb_ndiv high_cycles={sb_ndiv/2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
.ends divider_standin

* Tri-state PFD: two flip-flops reset together 50 ps after both are set.
.subckt pfd_standin vdd vss ref fb up upb dn dnb
Aadc [ref fb] [dref dfb] adc
Ahi one pullup
Alo zero pulldown
Aup one dref zero rst up_d upb_d dff
Adn one dfb zero rst dn_d dnb_d dff
Aand [up_d dn_d] rst and
Adac [up_d upb_d dn_d dnb_d] [up upb dn dnb] dac
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1e-12 fall_delay=1e-12)
.model pullup d_pullup(load=1e-15)
.model pulldown d_pulldown(load=1e-15)
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and d_and(rise_delay=50e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd_standin

* Pump: sb_iu*(8 + code) into vctrl while up, out while dn, nothing unless en.
.subckt cp_standin vdd vss up upb dn dnb c0 c1 c2 en vctrl
B1 vss vctrl I = sb_iu * (8 + (v(c0) > 0.5*vdd) + 2*(v(c1) > 0.5*vdd) + 4*(v(c2) > 0.5*vdd))
+ * (v(en) > 0.5*vdd) * (v(up) - v(dn)) / v(vdd)
.ends cp_standin

* Filter: the plan's first values (C1 on node z, as in lpf), and a preset through a 2 kOhm switch to V1, Vmid or V2.
.subckt lpf_standin vdd vss vctrl pre_en s0 s1
R1 vctrl z {3.6k*rscale}
C1 z vss {30p*cscale}
C2 vctrl vss {1.9p*cscale}
Bpre vp vss V = (v(s0) > 0.5*vdd) * (v(s1) < 0.5*vdd) ? sb_v1 : ((v(s1) > 0.5*vdd) * (v(s0) < 0.5*vdd) ? sb_v2 : sb_vmid)
Spre vp vctrl pre_en vss presw
.model presw sw(vt=0.35 vh=0.05 ron=2k roff=1e12)
.ends lpf_standin
