v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: TSPC divide-by-2/3 cell (Vaucher), the two fast positions} 0 -300 0 0 0.3 0.3 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=modin}
C {ipin.sym} 0 -160 0 0 {name=p5 lab=p}
C {opin.sym} 0 -140 0 0 {name=p6 lab=modout}
C {opin.sym} 0 -120 0 0 {name=p7 lab=out}
T {div23: divide-by-2/3 cell of the Vaucher kind for cells 1 and 2 of the divider, clocked up to 11.8 GHz (the ring's clamped maximum at ff, 10.75 GHz with junction capacitance, plus 10 %).} 300 -240 0 0 0.2 0.2 {}
T {Logic, two flip-flops: FF-A Q1+ = NOT(Q1 + p modin Mb); FF-M Mb+ = NOT(modin Q1b Mb); out = Q1, modout = M = NOT Mb.} 300 -220 0 0 0.2 0.2 {}
T {This is the three-flip-flop form Q1+ = NOT(Q1 + Q2 modin p), Q2+ = Q1, M+ = modin Q2 with Q2 replaced by NOT Q1 AND NOT M,} 300 -200 0 0 0.2 0.2 {}
T {which equals Q2 on every state after the first clock edge; the third flip-flop is gone.} 300 -180 0 0 0.2 0.2 {}
T {Each flip-flop is a true single-phase clock (TSPC, J. Yuan and C. Svensson, IEEE JSSC, 1989) positive-edge flip-flop: a clocked} 300 -160 0 0 0.2 0.2 {}
T {static gate (stage 1), a precharged stage 2 and a clocked inverter (stage 3); the cell logic sits in stage 1.} 300 -140 0 0 0.2 0.2 {}
T {Hold: the stage-1 clock PMOS is 1 fin and next to the stage-1 node, so clock feedthrough into that node while it floats stays small;} 300 -120 0 0 0.2 0.2 {}
T {no precharged stack node shares charge into it. In a scratch run at 0.75 GHz at ff, 125 C, 0.665 V a floating-low stage-1 node rose at most 56 mV over a 1.33 ns phase.} 300 -100 0 0 0.2 0.2 {}
T {Every local net carries cwire; 32 devices.} 300 -80 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 100 0 0 {name=NpA1 l=20n nfin=2}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=out}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l4 lab=a1}
T {FF-A stage 1 (AOI31 pull-up, q1 input): 2 fins, three PMOS in series must raise xa within a 53 ps phase at 9.5 GHz, ss} 145 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 400 100 0 0 {name=NpA2 l=20n nfin=2}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=p}
C {lab_pin.sym} 420 100 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 130 0 0 {name=l8 lab=a2}
T {FF-A stage 1, p input of the swallow term: 2 fins as NpA1} 445 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 700 100 0 0 {name=NpA3 l=20n nfin=2}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=modin}
C {lab_pin.sym} 720 100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 130 0 0 {name=l12 lab=a2}
T {FF-A stage 1, modin input: 2 fins as NpA1} 745 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 100 0 0 {name=NpA4 l=20n nfin=2}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=mb}
C {lab_pin.sym} 1020 100 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 130 0 0 {name=l16 lab=a2}
T {FF-A stage 1, mb input: 2 fins as NpA1} 1045 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1300 100 0 0 {name=NpA5 l=20n nfin=1}
C {lab_pin.sym} 1320 70 0 0 {name=l17 lab=a2}
C {lab_pin.sym} 1280 100 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1320 100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1320 130 0 0 {name=l20 lab=xa}
T {FF-A stage 1 clock switch, next to xa so no precharged stack node shares charge into it; 1 fin keeps the clock feedthrough into the floating xa small (state loss at ff, 125 C, 0.665 V, see the failure notes)} 1345 140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 100 0 0 {name=NnA1 l=20n nfin=2}
C {lab_pin.sym} 1620 70 0 0 {name=l21 lab=xa}
C {lab_pin.sym} 1580 100 0 0 {name=l22 lab=out}
C {lab_pin.sym} 1620 100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 130 0 0 {name=l24 lab=vss}
T {FF-A stage 1 pull-down by q1: 2 fins, the toggle path at 11.8 GHz} 1645 140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 100 300 0 0 {name=NnA2 l=20n nfin=2}
C {lab_pin.sym} 120 270 0 0 {name=l25 lab=xa}
C {lab_pin.sym} 80 300 0 0 {name=l26 lab=p}
C {lab_pin.sym} 120 300 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 330 0 0 {name=l28 lab=a3}
T {FF-A swallow term p modin mb, three in series: 2 fins each} 145 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 300 0 0 {name=NnA3 l=20n nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=a3}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=modin}
C {lab_pin.sym} 420 300 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=a4}
T {FF-A swallow term, modin: 2 fins} 445 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 700 300 0 0 {name=NnA4 l=20n nfin=2}
C {lab_pin.sym} 720 270 0 0 {name=l33 lab=a4}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 720 300 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 720 330 0 0 {name=l36 lab=vss}
T {FF-A swallow term, mb: 2 fins} 745 340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 300 0 0 {name=NpA6 l=20n nfin=2}
C {lab_pin.sym} 1020 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1020 300 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=l40 lab=ya}
T {FF-A stage 2 precharge: 2 fins restore ya within half an 11.8 GHz period} 1045 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1300 300 0 0 {name=NnA5 l=20n nfin=2}
C {lab_pin.sym} 1320 270 0 0 {name=l41 lab=ya}
C {lab_pin.sym} 1280 300 0 0 {name=l42 lab=xa}
C {lab_pin.sym} 1320 300 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1320 330 0 0 {name=l44 lab=a5}
T {FF-A stage 2 evaluate by xa: 2 fins} 1345 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 300 0 0 {name=NnA6 l=20n nfin=2}
C {lab_pin.sym} 1620 270 0 0 {name=l45 lab=a5}
C {lab_pin.sym} 1580 300 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1620 300 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 330 0 0 {name=l48 lab=vss}
T {FF-A stage 2 evaluate clock foot: 2 fins} 1645 340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 500 0 0 {name=NpA7 l=20n nfin=2}
C {lab_pin.sym} 120 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l50 lab=ya}
C {lab_pin.sym} 120 500 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 120 530 0 0 {name=l52 lab=out}
T {FF-A stage 3 pull-up: 2 fins drive out (the next cell's clock, 4 cwire of route) and the own gates} 145 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 500 0 0 {name=NnA7 l=20n nfin=2}
C {lab_pin.sym} 420 470 0 0 {name=l53 lab=out}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 420 500 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l56 lab=a6}
T {FF-A stage 3 clocked pull-down: 2 fins, two in series} 445 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 700 500 0 0 {name=NnA8 l=20n nfin=2}
C {lab_pin.sym} 720 470 0 0 {name=l57 lab=a6}
C {lab_pin.sym} 680 500 0 0 {name=l58 lab=ya}
C {lab_pin.sym} 720 500 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 720 530 0 0 {name=l60 lab=vss}
T {FF-A stage 3 pull-down by ya: 2 fins} 745 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 500 0 0 {name=NpB1 l=20n nfin=1}
C {lab_pin.sym} 1020 470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l62 lab=out}
C {lab_pin.sym} 1020 500 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 530 0 0 {name=l64 lab=q1b}
T {q1b inverter: 1 fin, it drives only the three gates of FF-M's NAND} 1045 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1300 500 0 0 {name=NnB1 l=20n nfin=1}
C {lab_pin.sym} 1320 470 0 0 {name=l65 lab=q1b}
C {lab_pin.sym} 1280 500 0 0 {name=l66 lab=out}
C {lab_pin.sym} 1320 500 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 530 0 0 {name=l68 lab=vss}
T {as NpB1} 1345 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1600 500 0 0 {name=NpM1 l=20n nfin=1}
C {lab_pin.sym} 1620 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l70 lab=modin}
C {lab_pin.sym} 1620 500 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 530 0 0 {name=l72 lab=m1}
T {FF-M stage 1 (NAND3 pull-up, modin): 1 fin, a parallel pull-up is fast enough} 1645 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 700 0 0 {name=NpM2 l=20n nfin=1}
C {lab_pin.sym} 120 670 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l74 lab=q1b}
C {lab_pin.sym} 120 700 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 120 730 0 0 {name=l76 lab=m1}
T {FF-M stage 1 pull-up, q1b: 1 fin} 145 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 400 700 0 0 {name=NpM3 l=20n nfin=1}
C {lab_pin.sym} 420 670 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l78 lab=mb}
C {lab_pin.sym} 420 700 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 420 730 0 0 {name=l80 lab=m1}
T {FF-M stage 1 pull-up, mb: 1 fin} 445 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 700 700 0 0 {name=NpM4 l=20n nfin=1}
C {lab_pin.sym} 720 670 0 0 {name=l81 lab=m1}
C {lab_pin.sym} 680 700 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 720 700 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 720 730 0 0 {name=l84 lab=xm}
T {FF-M stage 1 clock switch next to xm, 1 fin for small feedthrough, as NpA5} 745 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1000 700 0 0 {name=NnM1 l=20n nfin=2}
C {lab_pin.sym} 1020 670 0 0 {name=l85 lab=xm}
C {lab_pin.sym} 980 700 0 0 {name=l86 lab=modin}
C {lab_pin.sym} 1020 700 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1020 730 0 0 {name=l88 lab=m2}
T {FF-M stage 1 pull-down, three in series: 2 fins each so that xm falls within a 9.5 GHz phase at ss} 1045 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1300 700 0 0 {name=NnM2 l=20n nfin=2}
C {lab_pin.sym} 1320 670 0 0 {name=l89 lab=m2}
C {lab_pin.sym} 1280 700 0 0 {name=l90 lab=q1b}
C {lab_pin.sym} 1320 700 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1320 730 0 0 {name=l92 lab=m3}
T {FF-M stage 1 pull-down, q1b: 2 fins} 1345 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 700 0 0 {name=NnM3 l=20n nfin=2}
C {lab_pin.sym} 1620 670 0 0 {name=l93 lab=m3}
C {lab_pin.sym} 1580 700 0 0 {name=l94 lab=mb}
C {lab_pin.sym} 1620 700 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1620 730 0 0 {name=l96 lab=vss}
T {FF-M stage 1 pull-down, mb: 2 fins} 1645 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 900 0 0 {name=NpM5 l=20n nfin=1}
C {lab_pin.sym} 120 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 80 900 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 120 900 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 120 930 0 0 {name=l100 lab=ym}
T {FF-M stage 2 precharge: 1 fin, ym loads only stage 3} 145 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 900 0 0 {name=NnM4 l=20n nfin=1}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=ym}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=xm}
C {lab_pin.sym} 420 900 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 930 0 0 {name=l104 lab=m4}
T {FF-M stage 2 evaluate by xm: 1 fin} 445 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 700 900 0 0 {name=NnM5 l=20n nfin=1}
C {lab_pin.sym} 720 870 0 0 {name=l105 lab=m4}
C {lab_pin.sym} 680 900 0 0 {name=l106 lab=clk}
C {lab_pin.sym} 720 900 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 720 930 0 0 {name=l108 lab=vss}
T {FF-M stage 2 clock foot: 1 fin} 745 940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 900 0 0 {name=NpM6 l=20n nfin=1}
C {lab_pin.sym} 1020 870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l110 lab=ym}
C {lab_pin.sym} 1020 900 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 930 0 0 {name=l112 lab=mb}
T {FF-M stage 3 pull-up: 1 fin, mb loads five gates and the modout inverter} 1045 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1300 900 0 0 {name=NnM6 l=20n nfin=1}
C {lab_pin.sym} 1320 870 0 0 {name=l113 lab=mb}
C {lab_pin.sym} 1280 900 0 0 {name=l114 lab=clk}
C {lab_pin.sym} 1320 900 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1320 930 0 0 {name=l116 lab=m5}
T {FF-M stage 3 clocked pull-down: 1 fin} 1345 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 900 0 0 {name=NnM7 l=20n nfin=1}
C {lab_pin.sym} 1620 870 0 0 {name=l117 lab=m5}
C {lab_pin.sym} 1580 900 0 0 {name=l118 lab=ym}
C {lab_pin.sym} 1620 900 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 930 0 0 {name=l120 lab=vss}
T {FF-M stage 3 pull-down by ym: 1 fin} 1645 940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 1100 0 0 {name=NpM7 l=20n nfin=1}
C {lab_pin.sym} 120 1070 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l122 lab=mb}
C {lab_pin.sym} 120 1100 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 120 1130 0 0 {name=l124 lab=modout}
T {modout inverter: 1 fin drives the previous cell's four modin gates and 4 cwire of route} 145 1140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 1100 0 0 {name=NnM8 l=20n nfin=1}
C {lab_pin.sym} 420 1070 0 0 {name=l125 lab=modout}
C {lab_pin.sym} 380 1100 0 0 {name=l126 lab=mb}
C {lab_pin.sym} 420 1100 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1130 0 0 {name=l128 lab=vss}
T {as NpM7} 445 1140 0 0 0.12 0.12 {}
C {cap.sym} 100 1400 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 100 1370 0 0 {name=l129 lab=a1}
C {lab_pin.sym} 100 1430 0 0 {name=l130 lab=vss}
T {Cw1: wire load of the local net a1} 120 1440 0 0 0.12 0.12 {}
C {cap.sym} 400 1400 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 400 1370 0 0 {name=l131 lab=a2}
C {lab_pin.sym} 400 1430 0 0 {name=l132 lab=vss}
T {Cw2: wire load of the local net a2} 420 1440 0 0 0.12 0.12 {}
C {cap.sym} 700 1400 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 700 1370 0 0 {name=l133 lab=xa}
C {lab_pin.sym} 700 1430 0 0 {name=l134 lab=vss}
T {Cw3: wire load of the local net xa} 720 1440 0 0 0.12 0.12 {}
C {cap.sym} 1000 1400 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 1000 1370 0 0 {name=l135 lab=a3}
C {lab_pin.sym} 1000 1430 0 0 {name=l136 lab=vss}
T {Cw4: wire load of the local net a3} 1020 1440 0 0 0.12 0.12 {}
C {cap.sym} 1300 1400 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 1300 1370 0 0 {name=l137 lab=a4}
C {lab_pin.sym} 1300 1430 0 0 {name=l138 lab=vss}
T {Cw5: wire load of the local net a4} 1320 1440 0 0 0.12 0.12 {}
C {cap.sym} 1600 1400 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 1600 1370 0 0 {name=l139 lab=ya}
C {lab_pin.sym} 1600 1430 0 0 {name=l140 lab=vss}
T {Cw6: wire load of the local net ya} 1620 1440 0 0 0.12 0.12 {}
C {cap.sym} 100 1600 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 100 1570 0 0 {name=l141 lab=a5}
C {lab_pin.sym} 100 1630 0 0 {name=l142 lab=vss}
T {Cw7: wire load of the local net a5} 120 1640 0 0 0.12 0.12 {}
C {cap.sym} 400 1600 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 400 1570 0 0 {name=l143 lab=a6}
C {lab_pin.sym} 400 1630 0 0 {name=l144 lab=vss}
T {Cw8: wire load of the local net a6} 420 1640 0 0 0.12 0.12 {}
C {cap.sym} 700 1600 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 700 1570 0 0 {name=l145 lab=q1b}
C {lab_pin.sym} 700 1630 0 0 {name=l146 lab=vss}
T {Cw9: wire load of the local net q1b} 720 1640 0 0 0.12 0.12 {}
C {cap.sym} 1000 1600 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 1000 1570 0 0 {name=l147 lab=m1}
C {lab_pin.sym} 1000 1630 0 0 {name=l148 lab=vss}
T {Cw10: wire load of the local net m1} 1020 1640 0 0 0.12 0.12 {}
C {cap.sym} 1300 1600 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1300 1570 0 0 {name=l149 lab=xm}
C {lab_pin.sym} 1300 1630 0 0 {name=l150 lab=vss}
T {Cw11: wire load of the local net xm} 1320 1640 0 0 0.12 0.12 {}
C {cap.sym} 1600 1600 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1600 1570 0 0 {name=l151 lab=m2}
C {lab_pin.sym} 1600 1630 0 0 {name=l152 lab=vss}
T {Cw12: wire load of the local net m2} 1620 1640 0 0 0.12 0.12 {}
C {cap.sym} 100 1800 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 100 1770 0 0 {name=l153 lab=m3}
C {lab_pin.sym} 100 1830 0 0 {name=l154 lab=vss}
T {Cw13: wire load of the local net m3} 120 1840 0 0 0.12 0.12 {}
C {cap.sym} 400 1800 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 400 1770 0 0 {name=l155 lab=ym}
C {lab_pin.sym} 400 1830 0 0 {name=l156 lab=vss}
T {Cw14: wire load of the local net ym} 420 1840 0 0 0.12 0.12 {}
C {cap.sym} 700 1800 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 700 1770 0 0 {name=l157 lab=m4}
C {lab_pin.sym} 700 1830 0 0 {name=l158 lab=vss}
T {Cw15: wire load of the local net m4} 720 1840 0 0 0.12 0.12 {}
C {cap.sym} 1000 1800 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 1000 1770 0 0 {name=l159 lab=mb}
C {lab_pin.sym} 1000 1830 0 0 {name=l160 lab=vss}
T {Cw16: wire load of the local net mb} 1020 1840 0 0 0.12 0.12 {}
C {cap.sym} 1300 1800 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 1300 1770 0 0 {name=l161 lab=m5}
C {lab_pin.sym} 1300 1830 0 0 {name=l162 lab=vss}
T {Cw17: wire load of the local net m5} 1320 1840 0 0 0.12 0.12 {}
