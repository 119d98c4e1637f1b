v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf: second-order loop filter (R in series with C1, C2 across) with a preset to V1, Vmid or V2} 0 -260 0 0 0.3 0.3 {}
T {R, C1 and C2 are ideal, scaled by rscale and cscale; the preset drives C1's node z and vctrl together, each through its own switch pair.} 0 -230 0 0 0.15 0.15 {}
T {The ladder's taps are the fractions V1/vdd, Vmid/vdd, V2/vdd of the design constants (window 0.34 to 0.54 V).} 0 -214 0 0 0.15 0.15 {}
T {Tap select is a two-level tree of single pass devices, no logic: s1 s0 = 00 Vmid, 01 V1, 10 V2, 11 Vmid; every tree node always has one path to a tap.} 0 -198 0 0 0.15 0.15 {}
T {A follower (current-mirror amplifier, output 8 x its half tail) drives z through the switches; pre_en low turns it off, opens the switches and pulls their inner nodes to the far rail, so they leak with reverse gate bias.} 0 -182 0 0 0.15 0.15 {}
C {ipin.sym} 0 -420 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -400 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -380 0 0 {name=p3 lab=vctrl}
C {ipin.sym} 0 -360 0 0 {name=p4 lab=pre_en}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=s0}
C {ipin.sym} 0 -320 0 0 {name=p6 lab=s1}
C {pmos_lvt.sym} 0 0 0 0 {name=Nmc1 l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tm}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=ca}
T {Nmc1: tap select, first level by s1: Vmid when s1 is low (PMOS passes 0.44 V with 0.44 V of Vsg); 1 fin, it drives only a gate} -30 45 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 250 0 0 0 {name=Nmc2 l=20n nfin=1}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=ca}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=s1}
C {lab_pin.sym} 270 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 30 0 0 {name=l8 lab=t2}
T {Nmc2: V2 when s1 is high; 1 fin, static, drives only a gate} 220 45 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 500 0 0 0 {name=Nmd1 l=20n nfin=1}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=t1}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=cb}
T {Nmd1: V1 when s1 is low; 1 fin} 470 45 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 750 0 0 0 {name=Nmd2 l=20n nfin=1}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=cb}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 770 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 770 30 0 0 {name=l16 lab=tm}
T {Nmd2: Vmid when s1 is high; 1 fin} 720 45 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 0 0 0 {name=Nms1 l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=ca}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=s0}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l20 lab=sel}
T {Nms1: second level by s0: ca (Vmid or V2) when s0 is low; 1 fin} 970 45 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1250 0 0 0 {name=Nms2 l=20n nfin=1}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=sel}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=s0}
C {lab_pin.sym} 1270 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1270 30 0 0 {name=l24 lab=cb}
T {Nms2: cb (V1 or Vmid) when s0 is high: the NMOS passes the lower taps; 1 fin} 1220 45 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 0 200 0 0 {name=Nppe l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=pre_en}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=peb}
T {Nppe: pre_en inverter, 1+1 fin (static)} -30 245 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 250 200 0 0 {name=Nnpe l=20n nfin=1}
C {lab_pin.sym} 270 170 0 0 {name=l29 lab=peb}
C {lab_pin.sym} 230 200 0 0 {name=l30 lab=pre_en}
C {lab_pin.sym} 270 200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 270 230 0 0 {name=l32 lab=vss}
T {Nnpe: pre_en inverter pull-down, 1 fin} 220 245 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 500 200 0 0 {name=Npb l=40n nfin=2}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l34 lab=peb}
C {lab_pin.sym} 520 200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 520 230 0 0 {name=l36 lab=bb_r}
T {Npb: pre_en switch of the bias, 2*L against leakage} 470 245 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 750 200 0 0 {name=Nnb l=20n nfin=2}
C {lab_pin.sym} 770 170 0 0 {name=l37 lab=vbb}
C {lab_pin.sym} 730 200 0 0 {name=l38 lab=vbb}
C {lab_pin.sym} 770 200 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 770 230 0 0 {name=l40 lab=vss}
T {Nnb: bias diode, 2 fins} 720 245 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1000 200 0 0 {name=Nnbo l=40n nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=vbb}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=peb}
C {lab_pin.sym} 1020 200 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 230 0 0 {name=l44 lab=vss}
T {Nnbo: pre_en low: amplifier off; 2*L against leakage} 970 245 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1250 200 0 0 {name=Nnt l=20n nfin=8}
C {lab_pin.sym} 1270 170 0 0 {name=l45 lab=ta}
C {lab_pin.sym} 1230 200 0 0 {name=l46 lab=vbb}
C {lab_pin.sym} 1270 200 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1270 230 0 0 {name=l48 lab=vss}
T {Nnt: amplifier tail, 4 x the diode: about 100 uA, so the output slews 8 x half of it into C1} 1220 245 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 0 400 0 0 {name=Nni l=20n nfin=16}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=oa}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=sel}
C {lab_pin.sym} 20 400 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l52 lab=ta}
T {Nni: input pair, 16 fins each: weak inversion, so the common mode reaches V1 with the tail saturated} -30 445 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 250 400 0 0 {name=Nnf l=20n nfin=16}
C {lab_pin.sym} 270 370 0 0 {name=l53 lab=ob}
C {lab_pin.sym} 230 400 0 0 {name=l54 lab=z}
C {lab_pin.sym} 270 400 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 270 430 0 0 {name=l56 lab=ta}
T {Nnf: input pair, feedback side (C1's node z)} 220 445 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 500 400 0 0 {name=Npla l=40n nfin=32}
C {lab_pin.sym} 520 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l58 lab=oa}
C {lab_pin.sym} 520 400 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 520 430 0 0 {name=l60 lab=oa}
T {Npla: diode load, 32 fins at 2*L (mirror): weak inversion, low Vsg keeps the input pair saturated at V2} 470 445 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 750 400 0 0 {name=Nplb l=40n nfin=32}
C {lab_pin.sym} 770 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 730 400 0 0 {name=l62 lab=ob}
C {lab_pin.sym} 770 400 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 770 430 0 0 {name=l64 lab=ob}
T {Nplb: diode load of the feedback side, as Npla} 720 445 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 400 0 0 {name=Npc l=40n nfin=32}
C {lab_pin.sym} 1020 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=ob}
C {lab_pin.sym} 1020 400 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l68 lab=nc}
T {Npc: copies the z-side current to the NMOS diode} 970 445 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1250 400 0 0 {name=Nnc l=80n nfin=4}
C {lab_pin.sym} 1270 370 0 0 {name=l69 lab=nc}
C {lab_pin.sym} 1230 400 0 0 {name=l70 lab=nc}
C {lab_pin.sym} 1270 400 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1270 430 0 0 {name=l72 lab=vss}
T {Nnc: NMOS diode at 4*L: with Nno at 4*L the sink copies without the short-channel gain error that set the preset's offset} 1220 445 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 0 600 0 0 {name=Npo l=40n nfin=256}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=oa}
C {lab_pin.sym} 20 600 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l76 lab=po}
T {Npo: output source, 8 x Npla at 2*L (mirror): 256 fins keep it saturated at V2 with 0.665 V (preset offset under 5 mV)} -30 645 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 250 600 0 0 {name=Nno l=80n nfin=32}
C {lab_pin.sym} 270 570 0 0 {name=l77 lab=no}
C {lab_pin.sym} 230 600 0 0 {name=l78 lab=nc}
C {lab_pin.sym} 270 600 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 270 630 0 0 {name=l80 lab=vss}
T {Nno: output sink, 8 x Nnc at 4*L (mirror; long for a matched copy at V2)} 220 645 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 500 600 0 0 {name=Nps l=20n nfin=128}
C {lab_pin.sym} 520 570 0 0 {name=l81 lab=z}
C {lab_pin.sym} 480 600 0 0 {name=l82 lab=peb}
C {lab_pin.sym} 520 600 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l84 lab=po}
T {Nps: preset switch from the source to z, 128 fins: its drop at 0.4 mA standing would starve Npo at V2; off, stacked with Npo (gated off) against leakage} 470 645 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 750 600 0 0 {name=Nns l=20n nfin=32}
C {lab_pin.sym} 770 570 0 0 {name=l85 lab=z}
C {lab_pin.sym} 730 600 0 0 {name=l86 lab=pre_en}
C {lab_pin.sym} 770 600 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 770 630 0 0 {name=l88 lab=no}
T {Nns: preset switch from z to the sink, 32 fins, stacked with Nno} 720 645 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 600 0 0 {name=Npsv l=20n nfin=32}
C {lab_pin.sym} 1020 570 0 0 {name=l89 lab=vctrl}
C {lab_pin.sym} 980 600 0 0 {name=l90 lab=peb}
C {lab_pin.sym} 1020 600 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l92 lab=po}
T {Npsv: preset switch from the source to vctrl, 32 fins: drives C2 directly, so vctrl does not lag z by R*C2} 970 645 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1250 600 0 0 {name=Nnsv l=20n nfin=8}
C {lab_pin.sym} 1270 570 0 0 {name=l93 lab=vctrl}
C {lab_pin.sym} 1230 600 0 0 {name=l94 lab=pre_en}
C {lab_pin.sym} 1270 600 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1270 630 0 0 {name=l96 lab=no}
T {Nnsv: preset switch from vctrl to the sink, 8 fins (the sink side has headroom), stacked with Nno} 1220 645 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 0 800 0 0 {name=Nppd l=20n nfin=1}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=po}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=peb}
C {lab_pin.sym} 20 800 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l100 lab=vss}
T {Nppd: pre_en low: pulls po to vss, so both PMOS preset switches see their gate 0.3 V above their source (reverse bias) and leak far less; 1 fin} -30 845 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 250 800 0 0 {name=Nnpu l=20n nfin=1}
C {lab_pin.sym} 270 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 230 800 0 0 {name=l102 lab=pre_en}
C {lab_pin.sym} 270 800 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 270 830 0 0 {name=l104 lab=no}
T {Nnpu: pre_en low: pulls no to vdd, so both NMOS preset switches are reverse biased off; 1 fin} 220 845 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 500 800 0 0 {name=Npoff l=40n nfin=1}
C {lab_pin.sym} 520 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l106 lab=pre_en}
C {lab_pin.sym} 520 800 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 520 830 0 0 {name=l108 lab=oa}
T {Npoff: pre_en low: output source gate to vdd; 2*L against leakage} 470 845 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 750 800 0 0 {name=Nnoff l=40n nfin=1}
C {lab_pin.sym} 770 770 0 0 {name=l109 lab=nc}
C {lab_pin.sym} 730 800 0 0 {name=l110 lab=peb}
C {lab_pin.sym} 770 800 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 770 830 0 0 {name=l112 lab=vss}
T {Nnoff: pre_en low: output sink gate to vss; 2*L against leakage} 720 845 0 0 0.12 0.12 {}
C {res.sym} 1000 800 0 0 {name=Rz value=\{3.6k*rscale\}}
C {lab_pin.sym} 1000 770 0 0 {name=l113 lab=vctrl}
C {lab_pin.sym} 1000 830 0 0 {name=l114 lab=z}
T {Rz: zero resistor R, sized from the oscillator gain (architecture, Design point and budgets)} 970 845 0 0 0.12 0.12 {}
C {cap.sym} 1250 800 0 0 {name=C1 value=\{30p*cscale\}}
C {lab_pin.sym} 1250 770 0 0 {name=l115 lab=z}
C {lab_pin.sym} 1250 830 0 0 {name=l116 lab=vss}
T {C1: integrating capacitor, C1/C2 = 16} 1220 845 0 0 0.12 0.12 {}
C {cap.sym} 0 1000 0 0 {name=C2 value=\{1.9p*cscale\}}
C {lab_pin.sym} 0 970 0 0 {name=l117 lab=vctrl}
C {lab_pin.sym} 0 1030 0 0 {name=l118 lab=vss}
T {C2: ripple capacitor} -30 1045 0 0 0.12 0.12 {}
C {res.sym} 250 1000 0 0 {name=Rl1 value=\{36k*rscale\}}
C {lab_pin.sym} 250 970 0 0 {name=l119 lab=t1}
C {lab_pin.sym} 250 1030 0 0 {name=l120 lab=vss}
T {Rl1: ladder 36k+8k+8k+18k = 70k, 10 uA: t1 = 36/70 vdd = V1 (0.36 V at 0.70 V)} 220 1045 0 0 0.12 0.12 {}
C {res.sym} 500 1000 0 0 {name=Rl2 value=\{8k*rscale\}}
C {lab_pin.sym} 500 970 0 0 {name=l121 lab=tm}
C {lab_pin.sym} 500 1030 0 0 {name=l122 lab=t1}
T {Rl2: tm = 44/70 vdd = Vmid (0.44 V)} 470 1045 0 0 0.12 0.12 {}
C {res.sym} 750 1000 0 0 {name=Rl3 value=\{8k*rscale\}}
C {lab_pin.sym} 750 970 0 0 {name=l123 lab=t2}
C {lab_pin.sym} 750 1030 0 0 {name=l124 lab=tm}
T {Rl3: t2 = 52/70 vdd = V2 (0.52 V)} 720 1045 0 0 0.12 0.12 {}
C {res.sym} 1000 1000 0 0 {name=Rl4 value=\{18k*rscale\}}
C {lab_pin.sym} 1000 970 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1000 1030 0 0 {name=l126 lab=t2}
T {Rl4: ladder top} 970 1045 0 0 0.12 0.12 {}
C {res.sym} 1250 1000 0 0 {name=Rb value=\{14k*rscale\}}
C {lab_pin.sym} 1250 970 0 0 {name=l127 lab=bb_r}
C {lab_pin.sym} 1250 1030 0 0 {name=l128 lab=vbb}
T {Rb: bias resistor: about 25 uA into the diode (slew into C1 at ss)} 1220 1045 0 0 0.12 0.12 {}
C {cap.sym} 0 1200 0 0 {name=Cw_z value=\{cwire\}}
C {lab_pin.sym} 0 1170 0 0 {name=l129 lab=z}
C {lab_pin.sym} 0 1230 0 0 {name=l130 lab=vss}
T {Cw_z: wire load of the local net z} -30 1245 0 0 0.12 0.12 {}
C {cap.sym} 250 1200 0 0 {name=Cw_t1 value=\{cwire\}}
C {lab_pin.sym} 250 1170 0 0 {name=l131 lab=t1}
C {lab_pin.sym} 250 1230 0 0 {name=l132 lab=vss}
T {Cw_t1: wire load of the local net t1} 220 1245 0 0 0.12 0.12 {}
C {cap.sym} 500 1200 0 0 {name=Cw_tm value=\{cwire\}}
C {lab_pin.sym} 500 1170 0 0 {name=l133 lab=tm}
C {lab_pin.sym} 500 1230 0 0 {name=l134 lab=vss}
T {Cw_tm: wire load of the local net tm} 470 1245 0 0 0.12 0.12 {}
C {cap.sym} 750 1200 0 0 {name=Cw_t2 value=\{cwire\}}
C {lab_pin.sym} 750 1170 0 0 {name=l135 lab=t2}
C {lab_pin.sym} 750 1230 0 0 {name=l136 lab=vss}
T {Cw_t2: wire load of the local net t2} 720 1245 0 0 0.12 0.12 {}
C {cap.sym} 1000 1200 0 0 {name=Cw_ca value=\{cwire\}}
C {lab_pin.sym} 1000 1170 0 0 {name=l137 lab=ca}
C {lab_pin.sym} 1000 1230 0 0 {name=l138 lab=vss}
T {Cw_ca: wire load of the local net ca} 970 1245 0 0 0.12 0.12 {}
C {cap.sym} 1250 1200 0 0 {name=Cw_cb value=\{cwire\}}
C {lab_pin.sym} 1250 1170 0 0 {name=l139 lab=cb}
C {lab_pin.sym} 1250 1230 0 0 {name=l140 lab=vss}
T {Cw_cb: wire load of the local net cb} 1220 1245 0 0 0.12 0.12 {}
C {cap.sym} 0 1400 0 0 {name=Cw_sel value=\{cwire\}}
C {lab_pin.sym} 0 1370 0 0 {name=l141 lab=sel}
C {lab_pin.sym} 0 1430 0 0 {name=l142 lab=vss}
T {Cw_sel: wire load of the local net sel} -30 1445 0 0 0.12 0.12 {}
C {cap.sym} 250 1400 0 0 {name=Cw_peb value=\{cwire\}}
C {lab_pin.sym} 250 1370 0 0 {name=l143 lab=peb}
C {lab_pin.sym} 250 1430 0 0 {name=l144 lab=vss}
T {Cw_peb: wire load of the local net peb} 220 1445 0 0 0.12 0.12 {}
C {cap.sym} 500 1400 0 0 {name=Cw_bb_r value=\{cwire\}}
C {lab_pin.sym} 500 1370 0 0 {name=l145 lab=bb_r}
C {lab_pin.sym} 500 1430 0 0 {name=l146 lab=vss}
T {Cw_bb_r: wire load of the local net bb_r} 470 1445 0 0 0.12 0.12 {}
C {cap.sym} 750 1400 0 0 {name=Cw_vbb value=\{cwire\}}
C {lab_pin.sym} 750 1370 0 0 {name=l147 lab=vbb}
C {lab_pin.sym} 750 1430 0 0 {name=l148 lab=vss}
T {Cw_vbb: wire load of the local net vbb} 720 1445 0 0 0.12 0.12 {}
C {cap.sym} 1000 1400 0 0 {name=Cw_ta value=\{cwire\}}
C {lab_pin.sym} 1000 1370 0 0 {name=l149 lab=ta}
C {lab_pin.sym} 1000 1430 0 0 {name=l150 lab=vss}
T {Cw_ta: wire load of the local net ta} 970 1445 0 0 0.12 0.12 {}
C {cap.sym} 1250 1400 0 0 {name=Cw_oa value=\{cwire\}}
C {lab_pin.sym} 1250 1370 0 0 {name=l151 lab=oa}
C {lab_pin.sym} 1250 1430 0 0 {name=l152 lab=vss}
T {Cw_oa: wire load of the local net oa} 1220 1445 0 0 0.12 0.12 {}
C {cap.sym} 0 1600 0 0 {name=Cw_ob value=\{cwire\}}
C {lab_pin.sym} 0 1570 0 0 {name=l153 lab=ob}
C {lab_pin.sym} 0 1630 0 0 {name=l154 lab=vss}
T {Cw_ob: wire load of the local net ob} -30 1645 0 0 0.12 0.12 {}
C {cap.sym} 250 1600 0 0 {name=Cw_nc value=\{cwire\}}
C {lab_pin.sym} 250 1570 0 0 {name=l155 lab=nc}
C {lab_pin.sym} 250 1630 0 0 {name=l156 lab=vss}
T {Cw_nc: wire load of the local net nc} 220 1645 0 0 0.12 0.12 {}
C {cap.sym} 500 1600 0 0 {name=Cw_po value=\{cwire\}}
C {lab_pin.sym} 500 1570 0 0 {name=l157 lab=po}
C {lab_pin.sym} 500 1630 0 0 {name=l158 lab=vss}
T {Cw_po: wire load of the local net po} 470 1645 0 0 0.12 0.12 {}
C {cap.sym} 750 1600 0 0 {name=Cw_no value=\{cwire\}}
C {lab_pin.sym} 750 1570 0 0 {name=l159 lab=no}
C {lab_pin.sym} 750 1630 0 0 {name=l160 lab=vss}
T {Cw_no: wire load of the local net no} 720 1645 0 0 0.12 0.12 {}
