v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: differential voltage-clamped delay stage with negative-skewed (dual-delay) PMOS loads. NMOS inputs take stage k-1, the PMOS loads take stage k-2 (same polarity), so a rising output starts one stage early. The band current enters from the top (head source, vbp) and is steered by the skewed PMOS pair; the NMOS pair discharges through the tail (vbn). An NMOS clamp across the outputs limits the differential swing, so each edge moves a fixed charge and the frequency follows the band current. A cross-coupled NMOS pair to vss sets the common mode (a diode for common mode) and regenerates the differential mode, which stops the four-stage common-mode oscillation.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=vbp}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 -260 0 0 {name=p6 lab=inn}
C {ipin.sym} -200 -240 0 0 {name=p7 lab=skp}
C {ipin.sym} -200 -220 0 0 {name=p8 lab=skn}
C {opin.sym} -200 -200 0 0 {name=p9 lab=outp}
C {opin.sym} -200 -180 0 0 {name=p10 lab=outn}
C {pmos_lvt.sym} 100 -200 0 0 {name=Nh l=40n nfin=2304}
C {lab_pin.sym} 120 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -170 0 0 {name=l2 lab=t}
C {lab_pin.sym} 80 -200 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 120 -200 0 0 {name=l4 lab=vdd}
T {Nh: head source: three times the V-to-I's 768-fin vbp diode; 2304 fins, six times the first ring's head, for the ring's own noise; 2L for flicker; its Vsd at band 7 at ss (0.665 V), where node t rises highest: band 7 still tunes to 4.809 GHz at the window's top (vco bench, ss)} 170 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 -80 0 0 {name=Npa l=20n nfin=384}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=t}
C {lab_pin.sym} 20 -50 0 0 {name=l6 lab=outn}
C {lab_pin.sym} -20 -80 0 0 {name=l7 lab=skp}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=vdd}
T {Npa: skewed load on outn, gated by stage k-2; L min for speed; 384 fins, half the six-fold 768: less diffusion on t, whose stored charge the load passes to the rising output, so the frequency follows the head current more closely and no longer falls with temperature (band 7 at the window's top 4.809 GHz at ss, 4.754 GHz at ss -40 C; band 0 at the bottom 2.840 GHz at ff, 2.671 GHz at ff 125 C 0.665 V; vco bench)} 70 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 -80 0 0 {name=Npb l=20n nfin=384}
C {lab_pin.sym} 420 -110 0 0 {name=l9 lab=t}
C {lab_pin.sym} 420 -50 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 380 -80 0 0 {name=l11 lab=skn}
C {lab_pin.sym} 420 -80 0 0 {name=l12 lab=vdd}
T {Npb: skewed load on outp, matched to Npa} 470 -100 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 80 0 0 {name=Nna l=40n nfin=384}
C {lab_pin.sym} 20 50 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 20 110 0 0 {name=l14 lab=s}
C {lab_pin.sym} -20 80 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=vss}
T {Nna: input from stage k-1; 2L for matching and flicker; 384 fins (six times the first ring) so that it takes the whole tail current at the clamped gate swing} 70 60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 400 80 0 0 {name=Nnb l=40n nfin=384}
C {lab_pin.sym} 420 50 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 420 110 0 0 {name=l18 lab=s}
C {lab_pin.sym} 380 80 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 420 80 0 0 {name=l20 lab=vss}
T {Nnb: input, matched to Nna} 470 60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 200 200 0 0 {name=Nt l=40n nfin=768}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=s}
C {lab_pin.sym} 220 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vss}
T {Nt: tail: 12 times the V-to-I's 64-fin vbn diode, which a quarter-size copy of the vbp diode feeds, so it carries the head's current and the falling edge also moves at the band current; 2L for flicker} 270 180 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 -80 0 0 {name=Nca l=40n nfin=96}
C {lab_pin.sym} 820 -110 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 820 -50 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 780 -80 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 820 -80 0 0 {name=l28 lab=vss}
T {Nca: clamp outn above outp: carries the head current at the swing's extreme, its Vgs sets the differential swing; 96 fins, six times the first ring (smallest swing 0.318 V at ss, 0.329 V at ff, 0.294 V at ff 125 C 0.665 V; vco bench; under the plan's 0.35 V, the D2S still driven rail to rail); 2L raises its Vgs} 870 -100 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 800 80 0 0 {name=Ncb l=40n nfin=96}
C {lab_pin.sym} 820 50 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 820 110 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 780 80 0 0 {name=l31 lab=outp}
C {lab_pin.sym} 820 80 0 0 {name=l32 lab=vss}
T {Ncb: clamp outp above outn, matched to Nca} 870 60 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 -80 0 0 {name=Nxa l=40n nfin=96}
C {lab_pin.sym} 1220 -110 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 1220 -50 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1180 -80 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1220 -80 0 0 {name=l36 lab=vss}
T {Nxa: cross-coupled pair: a diode load for common mode and a negative resistance for the differential, which damps the common-mode ring mode; 96 fins, the clamp's size: at 144 fins its regeneration held the charge of a kick on a node until the stage's next edge and doubled the ring's impulse sensitivity at ff (rms 1.07 at 144 fins, 0.55 at 96; model bench, ff, band 2 at 4.5 GHz); at 78 fins band 7 starts into the common-mode oscillation from the 90-degree patterns at ss, -40 C, 0.665 V, and at 84 it does not (start-up runs), so 96 keeps 14 % over that edge; the start-up runs from equal states at every corner are the check (vco bench, cm_start)} 1270 -100 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 80 0 0 {name=Nxb l=40n nfin=96}
C {lab_pin.sym} 1220 50 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1220 110 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1180 80 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1220 80 0 0 {name=l40 lab=vss}
T {Nxb: cross-coupled, matched to Nxa} 1270 60 0 0 0.15 0.15 {}
C {cap.sym} 1600 -80 0 0 {name=Cla value=\{167f*cscale\}}
C {lab_pin.sym} 1600 -110 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1600 -50 0 0 {name=l42 lab=vss}
T {Cla: delay capacitor: 167 fF, the 144 fF of the ring at six times its first size plus what the pair's 48 fewer fins took off each output, so band 0 starts at V1 at ff where it did (2.93 GHz against 2.92 at 144 fins; model bench ff)} 1620 -45 0 0 0.15 0.15 {}
C {cap.sym} 1600 80 0 0 {name=Clb value=\{167f*cscale\}}
C {lab_pin.sym} 1600 50 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1600 110 0 0 {name=l44 lab=vss}
T {Clb: delay capacitor, matched to Cla} 1620 115 0 0 0.15 0.15 {}
C {cap.sym} 1800 -80 0 0 {name=Cw1 value=\{cwire*wscale\}}
C {lab_pin.sym} 1800 -110 0 0 {name=l45 lab=t}
C {lab_pin.sym} 1800 -50 0 0 {name=l46 lab=vss}
T {Cw1: wire load of the local net t; a ring net, so it scales with wscale} 1820 -45 0 0 0.15 0.15 {}
C {cap.sym} 1800 80 0 0 {name=Cw2 value=\{cwire*wscale\}}
C {lab_pin.sym} 1800 50 0 0 {name=l47 lab=s}
C {lab_pin.sym} 1800 110 0 0 {name=l48 lab=vss}
T {Cw2: wire load of the local net s; a ring net, so it scales with wscale} 1820 115 0 0 0.15 0.15 {}
