v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: NAND-reset tri-state phase-frequency detector (two compact resettable D=1 flip-flops, a reset NAND and its delay)} 0 -260 0 0 0.3 0.3 {}
T {Each side is a true single-phase flip-flop with D = 1: x precharges while its clock is low, the clock's rising edge pulls y low and sets it.} 0 -230 0 0 0.15 0.15 {}
T {rst (the NAND of both states, through two inverters and a NAND with en) pulls x low, which lifts y and clears the state 42 to 77 ps after both are set: no dead zone.} 0 -214 0 0 0.15 0.15 {}
T {en low holds rst high, so neither flip-flop can be set: up = dn = 0 until en rises, and the first edge of each input after that starts the first comparison.} 0 -166 0 0 0.15 0.15 {}
T {up comes through a transmission gate and upb through an inverter from the same node, so each pair crosses mid-rail together.} 0 -198 0 0 0.15 0.15 {}
T {Dynamic nodes hold at most half a reference cycle in lock (2 ns); leakage moves them far less than a threshold in that time.} 0 -182 0 0 0.15 0.15 {}
C {ipin.sym} 0 -460 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=ref}
C {ipin.sym} 0 -400 0 0 {name=p4 lab=fb}
C {opin.sym} 0 -380 0 0 {name=p5 lab=up}
C {opin.sym} 0 -360 0 0 {name=p6 lab=upb}
C {opin.sym} 0 -340 0 0 {name=p7 lab=dn}
C {opin.sym} 0 -320 0 0 {name=p8 lab=dnb}
C {ipin.sym} 0 -300 0 0 {name=p9 lab=en}
C {pmos_lvt.sym} 0 0 0 0 {name=Np1r l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=ar}
T {Np1r: reference flip-flop (D = 1, true single-phase): rst off opens the precharge of xr; 2 fins} -30 45 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 250 0 0 0 {name=Np2r l=20n nfin=2}
C {lab_pin.sym} 270 -30 0 0 {name=l5 lab=ar}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 270 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 270 30 0 0 {name=l8 lab=xr}
T {Np2r: precharges xr while ref is low; 2 fins, stacked with Np1r} 220 45 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 500 0 0 0 {name=Nn1r l=20n nfin=2}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=xr}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=vss}
T {Nn1r: reset: pulls xr low, which releases yr; 2 fins for a short reset} 470 45 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 750 0 0 0 {name=Np3r l=20n nfin=2}
C {lab_pin.sym} 770 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=xr}
C {lab_pin.sym} 770 0 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 770 30 0 0 {name=l16 lab=yr}
T {Np3r: pulls yr high (state 0) while xr is low; 2 fins} 720 45 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1000 0 0 0 {name=Nn2r l=20n nfin=3}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=yr}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=ref}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1020 30 0 0 {name=l20 lab=br}
T {Nn2r: ref rising with xr high pulls yr low (set): clock on top of the 3-fin stack, the edge that times the pulse} 970 45 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1250 0 0 0 {name=Nn3r l=20n nfin=3}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 lab=br}
C {lab_pin.sym} 1230 0 0 0 {name=l22 lab=xr}
C {lab_pin.sym} 1270 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1270 30 0 0 {name=l24 lab=vss}
T {Nn3r: stack bottom, 3 fins like Nn2r} 1220 45 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 0 200 0 0 {name=Np4r l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=yr}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=upi}
T {Np4r: upi = not yr: 3+2 fins, drives the reset NAND and both output stages} -30 245 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 250 200 0 0 {name=Nn4r l=20n nfin=2}
C {lab_pin.sym} 270 170 0 0 {name=l29 lab=upi}
C {lab_pin.sym} 230 200 0 0 {name=l30 lab=yr}
C {lab_pin.sym} 270 200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 270 230 0 0 {name=l32 lab=vss}
T {Nn4r: pull-down of upi, 2 fins} 220 245 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 500 200 0 0 {name=Np5r l=20n nfin=2}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l34 lab=upi}
C {lab_pin.sym} 520 200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 520 230 0 0 {name=l36 lab=upb}
T {Np5r: upb: one inverter from upi, 2+2 fins for the pump switch gates and 4 cwire} 470 245 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 750 200 0 0 {name=Nn5r l=20n nfin=2}
C {lab_pin.sym} 770 170 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 730 200 0 0 {name=l38 lab=upi}
C {lab_pin.sym} 770 200 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 770 230 0 0 {name=l40 lab=vss}
T {Nn5r: pull-down of upb, 2 fins} 720 245 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1000 200 0 0 {name=Nn6r l=20n nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=up}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1020 230 0 0 {name=l44 lab=upi}
T {Nn6r: up: always-on transmission gate from upi, 1+1 fins: one inverter's delay without inversion, so up and upb cross together} 970 245 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1250 200 0 0 {name=Np6r l=20n nfin=1}
C {lab_pin.sym} 1270 170 0 0 {name=l45 lab=upi}
C {lab_pin.sym} 1230 200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1270 200 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1270 230 0 0 {name=l48 lab=up}
T {Np6r: PMOS half of the up transmission gate, 1 fin} 1220 245 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 0 400 0 0 {name=Np1f l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 20 400 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l52 lab=af}
T {Np1f: feedback flip-flop (D = 1, true single-phase): rst off opens the precharge of xf; 2 fins} -30 445 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 250 400 0 0 {name=Np2f l=20n nfin=2}
C {lab_pin.sym} 270 370 0 0 {name=l53 lab=af}
C {lab_pin.sym} 230 400 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 270 400 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 270 430 0 0 {name=l56 lab=xf}
T {Np2f: precharges xf while fb is low; 2 fins, stacked with Np1f} 220 445 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 500 400 0 0 {name=Nn1f l=20n nfin=2}
C {lab_pin.sym} 520 370 0 0 {name=l57 lab=xf}
C {lab_pin.sym} 480 400 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 520 400 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 520 430 0 0 {name=l60 lab=vss}
T {Nn1f: reset: pulls xf low, which releases yf; 2 fins for a short reset} 470 445 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 750 400 0 0 {name=Np3f l=20n nfin=2}
C {lab_pin.sym} 770 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 730 400 0 0 {name=l62 lab=xf}
C {lab_pin.sym} 770 400 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 770 430 0 0 {name=l64 lab=yf}
T {Np3f: pulls yf high (state 0) while xf is low; 2 fins} 720 445 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1000 400 0 0 {name=Nn2f l=20n nfin=3}
C {lab_pin.sym} 1020 370 0 0 {name=l65 lab=yf}
C {lab_pin.sym} 980 400 0 0 {name=l66 lab=fb}
C {lab_pin.sym} 1020 400 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 430 0 0 {name=l68 lab=bf}
T {Nn2f: fb rising with xf high pulls yf low (set): clock on top of the 3-fin stack, the edge that times the pulse} 970 445 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1250 400 0 0 {name=Nn3f l=20n nfin=3}
C {lab_pin.sym} 1270 370 0 0 {name=l69 lab=bf}
C {lab_pin.sym} 1230 400 0 0 {name=l70 lab=xf}
C {lab_pin.sym} 1270 400 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1270 430 0 0 {name=l72 lab=vss}
T {Nn3f: stack bottom, 3 fins like Nn2f} 1220 445 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 0 600 0 0 {name=Np4f l=20n nfin=3}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=yf}
C {lab_pin.sym} 20 600 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l76 lab=dni}
T {Np4f: dni = not yf: 3+2 fins, drives the reset NAND and both output stages} -30 645 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 250 600 0 0 {name=Nn4f l=20n nfin=2}
C {lab_pin.sym} 270 570 0 0 {name=l77 lab=dni}
C {lab_pin.sym} 230 600 0 0 {name=l78 lab=yf}
C {lab_pin.sym} 270 600 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 270 630 0 0 {name=l80 lab=vss}
T {Nn4f: pull-down of dni, 2 fins} 220 645 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 500 600 0 0 {name=Np5f l=20n nfin=2}
C {lab_pin.sym} 520 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l82 lab=dni}
C {lab_pin.sym} 520 600 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 520 630 0 0 {name=l84 lab=dnb}
T {Np5f: dnb: one inverter from dni, 2+2 fins for the pump switch gates and 4 cwire} 470 645 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 750 600 0 0 {name=Nn5f l=20n nfin=2}
C {lab_pin.sym} 770 570 0 0 {name=l85 lab=dnb}
C {lab_pin.sym} 730 600 0 0 {name=l86 lab=dni}
C {lab_pin.sym} 770 600 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 770 630 0 0 {name=l88 lab=vss}
T {Nn5f: pull-down of dnb, 2 fins} 720 645 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1000 600 0 0 {name=Nn6f l=20n nfin=1}
C {lab_pin.sym} 1020 570 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 980 600 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1020 600 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1020 630 0 0 {name=l92 lab=dni}
T {Nn6f: dn: always-on transmission gate from dni, 1+1 fins: one inverter's delay without inversion, so dn and dnb cross together} 970 645 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1250 600 0 0 {name=Np6f l=20n nfin=1}
C {lab_pin.sym} 1270 570 0 0 {name=l93 lab=dni}
C {lab_pin.sym} 1230 600 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1270 600 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1270 630 0 0 {name=l96 lab=dn}
T {Np6f: PMOS half of the dn transmission gate, 1 fin} 1220 645 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 0 800 0 0 {name=Npra l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=upi}
C {lab_pin.sym} 20 800 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l100 lab=r0}
T {Npra: reset NAND of up and dn, 2-fin gate} -30 845 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 250 800 0 0 {name=Nprb l=20n nfin=2}
C {lab_pin.sym} 270 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 230 800 0 0 {name=l102 lab=dni}
C {lab_pin.sym} 270 800 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 270 830 0 0 {name=l104 lab=r0}
T {Nprb: reset NAND, second input} 220 845 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 500 800 0 0 {name=Nnra l=20n nfin=2}
C {lab_pin.sym} 520 770 0 0 {name=l105 lab=r0}
C {lab_pin.sym} 480 800 0 0 {name=l106 lab=upi}
C {lab_pin.sym} 520 800 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 520 830 0 0 {name=l108 lab=r0s}
T {Nnra: reset NAND pull-down stack, 2 fins} 470 845 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 750 800 0 0 {name=Nnrb l=20n nfin=2}
C {lab_pin.sym} 770 770 0 0 {name=l109 lab=r0s}
C {lab_pin.sym} 730 800 0 0 {name=l110 lab=dni}
C {lab_pin.sym} 770 800 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 770 830 0 0 {name=l112 lab=vss}
T {Nnrb: reset NAND pull-down stack, 2 fins} 720 845 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 800 0 0 {name=Npd1 l=20n nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l114 lab=r0}
C {lab_pin.sym} 1020 800 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1020 830 0 0 {name=l116 lab=r1}
T {Npd1: reset delay inverter, 1 fin at L = 20n: with the junctions the pulse spreads 1.8 times from ff to ss, so the delay is kept short to fit 40 to 80 ps (42 ps at ff, 56 ps at tt, 77 ps at ss); at L = 80n ss gave 102 ps} 970 845 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1250 800 0 0 {name=Nnd1 l=20n nfin=1}
C {lab_pin.sym} 1270 770 0 0 {name=l117 lab=r1}
C {lab_pin.sym} 1230 800 0 0 {name=l118 lab=r0}
C {lab_pin.sym} 1270 800 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1270 830 0 0 {name=l120 lab=vss}
T {Nnd1: reset delay inverter, 1 fin at L = 20n (as Npd1)} 1220 845 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 0 1000 0 0 {name=Npd2 l=40n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=r1}
C {lab_pin.sym} 20 1000 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l124 lab=r2}
T {Npd2: reset delay, 1+1 fin at L = 40n: the pulse's trim (42 ps at ff with it, 40 ps with 20n)} -30 1045 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 250 1000 0 0 {name=Nnd2 l=40n nfin=1}
C {lab_pin.sym} 270 970 0 0 {name=l125 lab=r2}
C {lab_pin.sym} 230 1000 0 0 {name=l126 lab=r1}
C {lab_pin.sym} 270 1000 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 270 1030 0 0 {name=l128 lab=vss}
T {Nnd2: reset delay, 1 fin at L = 40n (as Npd2)} 220 1045 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 500 1000 0 0 {name=Npd3 l=20n nfin=2}
C {lab_pin.sym} 520 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 480 1000 0 0 {name=l130 lab=r2}
C {lab_pin.sym} 520 1000 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 520 1030 0 0 {name=l132 lab=rst}
T {Npd3: rst = NAND(r2, en), active high into four gates, 2+2 fins} 470 1045 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 750 1000 0 0 {name=Nnd3 l=20n nfin=2}
C {lab_pin.sym} 770 970 0 0 {name=l133 lab=rst}
C {lab_pin.sym} 730 1000 0 0 {name=l134 lab=r2}
C {lab_pin.sym} 770 1000 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 770 1030 0 0 {name=l136 lab=rsn}
T {Nnd3: rst pull-down, 2 fins, stacked on Nnd4} 720 1045 0 0 0.12 0.12 {}
C {cap.sym} 1000 1000 0 0 {name=Cw_ar value=\{cwire\}}
C {lab_pin.sym} 1000 970 0 0 {name=l137 lab=ar}
C {lab_pin.sym} 1000 1030 0 0 {name=l138 lab=vss}
T {Cw_ar: wire load of the local net ar} 970 1045 0 0 0.12 0.12 {}
C {cap.sym} 1250 1000 0 0 {name=Cw_xr value=\{cwire\}}
C {lab_pin.sym} 1250 970 0 0 {name=l139 lab=xr}
C {lab_pin.sym} 1250 1030 0 0 {name=l140 lab=vss}
T {Cw_xr: wire load of the local net xr} 1220 1045 0 0 0.12 0.12 {}
C {cap.sym} 0 1200 0 0 {name=Cw_yr value=\{cwire\}}
C {lab_pin.sym} 0 1170 0 0 {name=l141 lab=yr}
C {lab_pin.sym} 0 1230 0 0 {name=l142 lab=vss}
T {Cw_yr: wire load of the local net yr} -30 1245 0 0 0.12 0.12 {}
C {cap.sym} 250 1200 0 0 {name=Cw_br value=\{cwire\}}
C {lab_pin.sym} 250 1170 0 0 {name=l143 lab=br}
C {lab_pin.sym} 250 1230 0 0 {name=l144 lab=vss}
T {Cw_br: wire load of the local net br} 220 1245 0 0 0.12 0.12 {}
C {cap.sym} 500 1200 0 0 {name=Cw_upi value=\{cwire\}}
C {lab_pin.sym} 500 1170 0 0 {name=l145 lab=upi}
C {lab_pin.sym} 500 1230 0 0 {name=l146 lab=vss}
T {Cw_upi: wire load of the local net upi} 470 1245 0 0 0.12 0.12 {}
C {cap.sym} 750 1200 0 0 {name=Cw_af value=\{cwire\}}
C {lab_pin.sym} 750 1170 0 0 {name=l147 lab=af}
C {lab_pin.sym} 750 1230 0 0 {name=l148 lab=vss}
T {Cw_af: wire load of the local net af} 720 1245 0 0 0.12 0.12 {}
C {cap.sym} 1000 1200 0 0 {name=Cw_xf value=\{cwire\}}
C {lab_pin.sym} 1000 1170 0 0 {name=l149 lab=xf}
C {lab_pin.sym} 1000 1230 0 0 {name=l150 lab=vss}
T {Cw_xf: wire load of the local net xf} 970 1245 0 0 0.12 0.12 {}
C {cap.sym} 1250 1200 0 0 {name=Cw_yf value=\{cwire\}}
C {lab_pin.sym} 1250 1170 0 0 {name=l151 lab=yf}
C {lab_pin.sym} 1250 1230 0 0 {name=l152 lab=vss}
T {Cw_yf: wire load of the local net yf} 1220 1245 0 0 0.12 0.12 {}
C {cap.sym} 0 1400 0 0 {name=Cw_bf value=\{cwire\}}
C {lab_pin.sym} 0 1370 0 0 {name=l153 lab=bf}
C {lab_pin.sym} 0 1430 0 0 {name=l154 lab=vss}
T {Cw_bf: wire load of the local net bf} -30 1445 0 0 0.12 0.12 {}
C {cap.sym} 250 1400 0 0 {name=Cw_dni value=\{cwire\}}
C {lab_pin.sym} 250 1370 0 0 {name=l155 lab=dni}
C {lab_pin.sym} 250 1430 0 0 {name=l156 lab=vss}
T {Cw_dni: wire load of the local net dni} 220 1445 0 0 0.12 0.12 {}
C {cap.sym} 500 1400 0 0 {name=Cw_r0 value=\{cwire\}}
C {lab_pin.sym} 500 1370 0 0 {name=l157 lab=r0}
C {lab_pin.sym} 500 1430 0 0 {name=l158 lab=vss}
T {Cw_r0: wire load of the local net r0} 470 1445 0 0 0.12 0.12 {}
C {cap.sym} 750 1400 0 0 {name=Cw_r0s value=\{cwire\}}
C {lab_pin.sym} 750 1370 0 0 {name=l159 lab=r0s}
C {lab_pin.sym} 750 1430 0 0 {name=l160 lab=vss}
T {Cw_r0s: wire load of the local net r0s} 720 1445 0 0 0.12 0.12 {}
C {cap.sym} 1000 1400 0 0 {name=Cw_r1 value=\{cwire\}}
C {lab_pin.sym} 1000 1370 0 0 {name=l161 lab=r1}
C {lab_pin.sym} 1000 1430 0 0 {name=l162 lab=vss}
T {Cw_r1: wire load of the local net r1} 970 1445 0 0 0.12 0.12 {}
C {cap.sym} 1250 1400 0 0 {name=Cw_r2 value=\{cwire\}}
C {lab_pin.sym} 1250 1370 0 0 {name=l163 lab=r2}
C {lab_pin.sym} 1250 1430 0 0 {name=l164 lab=vss}
T {Cw_r2: wire load of the local net r2} 1220 1445 0 0 0.12 0.12 {}
C {cap.sym} 0 1600 0 0 {name=Cw_rst value=\{cwire\}}
C {lab_pin.sym} 0 1570 0 0 {name=l165 lab=rst}
C {lab_pin.sym} 0 1630 0 0 {name=l166 lab=vss}
T {Cw_rst: wire load of the local net rst} -30 1645 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 250 1600 0 0 {name=Npd4 l=20n nfin=2}
C {lab_pin.sym} 270 1570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 230 1600 0 0 {name=l168 lab=en}
C {lab_pin.sym} 270 1600 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 270 1630 0 0 {name=l170 lab=rst}
T {Npd4: en low: holds rst high (PFD in reset); 2 fins} 220 1645 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 500 1600 0 0 {name=Nnd4 l=20n nfin=2}
C {lab_pin.sym} 520 1570 0 0 {name=l171 lab=rsn}
C {lab_pin.sym} 480 1600 0 0 {name=l172 lab=en}
C {lab_pin.sym} 520 1600 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 520 1630 0 0 {name=l174 lab=vss}
T {Nnd4: en high: the NAND's lower pull-down, 2 fins; it slows only the fall of rst, which re-arms the flip-flops} 470 1645 0 0 0.12 0.12 {}
C {cap.sym} 750 1600 0 0 {name=Cw_rsn value=\{cwire\}}
C {lab_pin.sym} 750 1570 0 0 {name=l175 lab=rsn}
C {lab_pin.sym} 750 1630 0 0 {name=l176 lab=vss}
T {Cw_rsn: wire load of the local net rsn} 720 1645 0 0 0.12 0.12 {}
