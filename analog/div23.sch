v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23: static divide-by-2/3 cell (Vaucher), every position} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 -300 0 0 {name=p4 lab=modin}
C {ipin.sym} 0 -280 0 0 {name=p5 lab=p}
C {opin.sym} 0 -260 0 0 {name=p6 lab=modout}
C {opin.sym} 0 -240 0 0 {name=p7 lab=out}
T {div23: static divide-by-2/3 cell of the Vaucher kind, used at all four positions of the divider.} 300 -360 0 0 0.2 0.2 {}
T {Logic: FF-A Q1+ = NOT(Q1 + Q2 modin p), FF-B Q2+ = Q1, FF-M M+ = modin Q2; out = Q1, modout = M.} 300 -340 0 0 0.2 0.2 {}
T {Each flip-flop is a clocked-CMOS master-slave pair with clocked keepers, so every node is held statically:} 300 -320 0 0 0.2 0.2 {}
T {cells 3 and 4 see clock phases of up to 7.5 input cycles (5 ns at 1.5 GHz), and a TSPC cell lost state at 3 GHz (see the failure notes).} 300 -300 0 0 0.2 0.2 {}
T {It divides by 3 at 9 GHz (tested to 11 GHz) at ss, 125 C, 0.665 V with 1- and 2-fin devices. Every local net carries cwire.} 300 -280 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 100 0 0 {name=Npc l=20n nfin=2}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l4 lab=clkb}
T {local clock inverter: clkb for the clocked inverters, 2 fins drive about 9 fins of gates} 145 140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 100 0 0 {name=Nnc l=20n nfin=2}
C {lab_pin.sym} 380 70 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 380 100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 130 0 0 {name=l8 lab=vss}
T {as Npc} 405 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 620 100 0 0 {name=Npa1 l=20n nfin=2}
C {lab_pin.sym} 640 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=qa}
C {lab_pin.sym} 640 100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 640 130 0 0 {name=l12 lab=a1}
T {FF-A master, clocked AOI Q1+ = NOT(Q1 + Q2 modin p): 2 fins (divides by 3 at 9 GHz at ss)} 665 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 880 100 0 0 {name=Npa2 l=20n nfin=2}
C {lab_pin.sym} 900 70 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=q2}
C {lab_pin.sym} 900 100 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 900 130 0 0 {name=l16 lab=a2}
T {FF-A master, q2 input of the swallow term} 925 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1140 100 0 0 {name=Npa3 l=20n nfin=2}
C {lab_pin.sym} 1160 70 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 1120 100 0 0 {name=l18 lab=modin}
C {lab_pin.sym} 1160 100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1160 130 0 0 {name=l20 lab=a2}
T {FF-A master, modin input} 1185 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1400 100 0 0 {name=Npa4 l=20n nfin=2}
C {lab_pin.sym} 1420 70 0 0 {name=l21 lab=a1}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=p}
C {lab_pin.sym} 1420 100 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 130 0 0 {name=l24 lab=a2}
T {FF-A master, p input} 1445 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 300 0 0 {name=Npa5 l=20n nfin=2}
C {lab_pin.sym} 120 270 0 0 {name=l25 lab=a2}
C {lab_pin.sym} 80 300 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 120 300 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 120 330 0 0 {name=l28 lab=xa}
T {FF-A master clock switch (open while clk is low)} 145 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 300 0 0 {name=Nna1 l=20n nfin=2}
C {lab_pin.sym} 380 270 0 0 {name=l29 lab=xa}
C {lab_pin.sym} 340 300 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 330 0 0 {name=l32 lab=a3}
T {FF-A master clock switch (clkb)} 405 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 620 300 0 0 {name=Nna2 l=20n nfin=2}
C {lab_pin.sym} 640 270 0 0 {name=l33 lab=a3}
C {lab_pin.sym} 600 300 0 0 {name=l34 lab=qa}
C {lab_pin.sym} 640 300 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 640 330 0 0 {name=l36 lab=vss}
T {FF-A master pull-down by Q1} 665 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 880 300 0 0 {name=Nna3 l=20n nfin=2}
C {lab_pin.sym} 900 270 0 0 {name=l37 lab=a3}
C {lab_pin.sym} 860 300 0 0 {name=l38 lab=q2}
C {lab_pin.sym} 900 300 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 900 330 0 0 {name=l40 lab=a4}
T {FF-A swallow term q2*modin*p, three in series} 925 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1140 300 0 0 {name=Nna4 l=20n nfin=2}
C {lab_pin.sym} 1160 270 0 0 {name=l41 lab=a4}
C {lab_pin.sym} 1120 300 0 0 {name=l42 lab=modin}
C {lab_pin.sym} 1160 300 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1160 330 0 0 {name=l44 lab=a5}
T {FF-A swallow term, modin} 1185 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 300 0 0 {name=Nna5 l=20n nfin=2}
C {lab_pin.sym} 1420 270 0 0 {name=l45 lab=a5}
C {lab_pin.sym} 1380 300 0 0 {name=l46 lab=p}
C {lab_pin.sym} 1420 300 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1420 330 0 0 {name=l48 lab=vss}
T {FF-A swallow term, p} 1445 340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 500 0 0 {name=Npa6 l=20n nfin=1}
C {lab_pin.sym} 120 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l50 lab=xa}
C {lab_pin.sym} 120 500 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 120 530 0 0 {name=l52 lab=xab}
T {FF-A master inverter: 1 fin, it drives only the keeper} 145 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 500 0 0 {name=Nna6 l=20n nfin=1}
C {lab_pin.sym} 380 470 0 0 {name=l53 lab=xab}
C {lab_pin.sym} 340 500 0 0 {name=l54 lab=xa}
C {lab_pin.sym} 380 500 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 380 530 0 0 {name=l56 lab=vss}
T {as Npa6} 405 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 620 500 0 0 {name=Npa7 l=20n nfin=1}
C {lab_pin.sym} 640 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 600 500 0 0 {name=l58 lab=xab}
C {lab_pin.sym} 640 500 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 640 530 0 0 {name=l60 lab=a6}
T {FF-A master keeper (clocked inverter, on while clk is high): 1 fin, weaker than the 2-fin input stage it yields to} 665 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 880 500 0 0 {name=Npa8 l=20n nfin=1}
C {lab_pin.sym} 900 470 0 0 {name=l61 lab=a6}
C {lab_pin.sym} 860 500 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 900 500 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 900 530 0 0 {name=l64 lab=xa}
T {FF-A master keeper clock switch} 925 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1140 500 0 0 {name=Nna7 l=20n nfin=1}
C {lab_pin.sym} 1160 470 0 0 {name=l65 lab=xa}
C {lab_pin.sym} 1120 500 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1160 500 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1160 530 0 0 {name=l68 lab=a7}
T {FF-A master keeper clock switch} 1185 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 500 0 0 {name=Nna8 l=20n nfin=1}
C {lab_pin.sym} 1420 470 0 0 {name=l69 lab=a7}
C {lab_pin.sym} 1380 500 0 0 {name=l70 lab=xab}
C {lab_pin.sym} 1420 500 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 530 0 0 {name=l72 lab=vss}
T {FF-A master keeper} 1445 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 700 0 0 {name=Npa9 l=20n nfin=2}
C {lab_pin.sym} 120 670 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l74 lab=xa}
C {lab_pin.sym} 120 700 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 120 730 0 0 {name=l76 lab=a8}
T {FF-A slave, clocked inverter (on while clk is high): 2 fins drive sa, the output inverter and the keeper} 145 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 360 700 0 0 {name=Npa10 l=20n nfin=2}
C {lab_pin.sym} 380 670 0 0 {name=l77 lab=a8}
C {lab_pin.sym} 340 700 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 380 700 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 380 730 0 0 {name=l80 lab=sa}
T {FF-A slave clock switch} 405 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 620 700 0 0 {name=Nna9 l=20n nfin=2}
C {lab_pin.sym} 640 670 0 0 {name=l81 lab=sa}
C {lab_pin.sym} 600 700 0 0 {name=l82 lab=clk}
C {lab_pin.sym} 640 700 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 640 730 0 0 {name=l84 lab=a9}
T {FF-A slave clock switch} 665 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 880 700 0 0 {name=Nna10 l=20n nfin=2}
C {lab_pin.sym} 900 670 0 0 {name=l85 lab=a9}
C {lab_pin.sym} 860 700 0 0 {name=l86 lab=xa}
C {lab_pin.sym} 900 700 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 900 730 0 0 {name=l88 lab=vss}
T {FF-A slave pull-down} 925 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1140 700 0 0 {name=Npa11 l=20n nfin=2}
C {lab_pin.sym} 1160 670 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1120 700 0 0 {name=l90 lab=sa}
C {lab_pin.sym} 1160 700 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1160 730 0 0 {name=l92 lab=qa}
T {Q1 inverter: 2 fins drive the loop, FF-B and the keeper} 1185 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 700 0 0 {name=Nna11 l=20n nfin=2}
C {lab_pin.sym} 1420 670 0 0 {name=l93 lab=qa}
C {lab_pin.sym} 1380 700 0 0 {name=l94 lab=sa}
C {lab_pin.sym} 1420 700 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 730 0 0 {name=l96 lab=vss}
T {as Npa11} 1445 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 900 0 0 {name=Npa12 l=20n nfin=1}
C {lab_pin.sym} 120 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 80 900 0 0 {name=l98 lab=qa}
C {lab_pin.sym} 120 900 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 120 930 0 0 {name=l100 lab=a10}
T {FF-A slave keeper (on while clk is low): holds Q1 statically through long clock phases, 1 fin} 145 940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 360 900 0 0 {name=Npa13 l=20n nfin=1}
C {lab_pin.sym} 380 870 0 0 {name=l101 lab=a10}
C {lab_pin.sym} 340 900 0 0 {name=l102 lab=clk}
C {lab_pin.sym} 380 900 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 380 930 0 0 {name=l104 lab=sa}
T {FF-A slave keeper clock switch} 405 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 620 900 0 0 {name=Nna12 l=20n nfin=1}
C {lab_pin.sym} 640 870 0 0 {name=l105 lab=sa}
C {lab_pin.sym} 600 900 0 0 {name=l106 lab=clkb}
C {lab_pin.sym} 640 900 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 640 930 0 0 {name=l108 lab=a11}
T {FF-A slave keeper clock switch} 665 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 880 900 0 0 {name=Nna13 l=20n nfin=1}
C {lab_pin.sym} 900 870 0 0 {name=l109 lab=a11}
C {lab_pin.sym} 860 900 0 0 {name=l110 lab=qa}
C {lab_pin.sym} 900 900 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 900 930 0 0 {name=l112 lab=vss}
T {FF-A slave keeper} 925 940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1140 900 0 0 {name=Npo l=20n nfin=2}
C {lab_pin.sym} 1160 870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1120 900 0 0 {name=l114 lab=sa}
C {lab_pin.sym} 1160 900 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1160 930 0 0 {name=l116 lab=out}
T {output driver: next cell clock input plus 4 cwire of route} 1185 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 900 0 0 {name=Nno l=20n nfin=2}
C {lab_pin.sym} 1420 870 0 0 {name=l117 lab=out}
C {lab_pin.sym} 1380 900 0 0 {name=l118 lab=sa}
C {lab_pin.sym} 1420 900 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1420 930 0 0 {name=l120 lab=vss}
T {as Npo} 1445 940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 1100 0 0 {name=Npb1 l=20n nfin=1}
C {lab_pin.sym} 120 1070 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l122 lab=sa}
C {lab_pin.sym} 120 1100 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 120 1130 0 0 {name=l124 lab=b1}
T {FF-B master (Q2+ = Q1), clocked inverter: 1 fin, its load is two gates} 145 1140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 360 1100 0 0 {name=Npb2 l=20n nfin=1}
C {lab_pin.sym} 380 1070 0 0 {name=l125 lab=b1}
C {lab_pin.sym} 340 1100 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 380 1100 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 380 1130 0 0 {name=l128 lab=xb}
T {FF-B master clock switch} 405 1140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 620 1100 0 0 {name=Nnb1 l=20n nfin=1}
C {lab_pin.sym} 640 1070 0 0 {name=l129 lab=xb}
C {lab_pin.sym} 600 1100 0 0 {name=l130 lab=clkb}
C {lab_pin.sym} 640 1100 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 640 1130 0 0 {name=l132 lab=b2}
T {FF-B master clock switch} 665 1140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 880 1100 0 0 {name=Nnb2 l=20n nfin=1}
C {lab_pin.sym} 900 1070 0 0 {name=l133 lab=b2}
C {lab_pin.sym} 860 1100 0 0 {name=l134 lab=sa}
C {lab_pin.sym} 900 1100 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 900 1130 0 0 {name=l136 lab=vss}
T {FF-B master pull-down} 925 1140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1140 1100 0 0 {name=Npb3 l=20n nfin=1}
C {lab_pin.sym} 1160 1070 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1120 1100 0 0 {name=l138 lab=xb}
C {lab_pin.sym} 1160 1100 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1160 1130 0 0 {name=l140 lab=xbb}
T {FF-B master inverter} 1185 1140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 1100 0 0 {name=Nnb3 l=20n nfin=1}
C {lab_pin.sym} 1420 1070 0 0 {name=l141 lab=xbb}
C {lab_pin.sym} 1380 1100 0 0 {name=l142 lab=xb}
C {lab_pin.sym} 1420 1100 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1420 1130 0 0 {name=l144 lab=vss}
T {as Npb3} 1445 1140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 1300 0 0 {name=Npb4 l=20n nfin=1}
C {lab_pin.sym} 120 1270 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l146 lab=xbb}
C {lab_pin.sym} 120 1300 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 120 1330 0 0 {name=l148 lab=b3}
T {FF-B master keeper} 145 1340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 360 1300 0 0 {name=Npb5 l=20n nfin=1}
C {lab_pin.sym} 380 1270 0 0 {name=l149 lab=b3}
C {lab_pin.sym} 340 1300 0 0 {name=l150 lab=clkb}
C {lab_pin.sym} 380 1300 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 380 1330 0 0 {name=l152 lab=xb}
T {FF-B master keeper clock switch} 405 1340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 620 1300 0 0 {name=Nnb4 l=20n nfin=1}
C {lab_pin.sym} 640 1270 0 0 {name=l153 lab=xb}
C {lab_pin.sym} 600 1300 0 0 {name=l154 lab=clk}
C {lab_pin.sym} 640 1300 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 640 1330 0 0 {name=l156 lab=b4}
T {FF-B master keeper clock switch} 665 1340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 880 1300 0 0 {name=Nnb5 l=20n nfin=1}
C {lab_pin.sym} 900 1270 0 0 {name=l157 lab=b4}
C {lab_pin.sym} 860 1300 0 0 {name=l158 lab=xbb}
C {lab_pin.sym} 900 1300 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 900 1330 0 0 {name=l160 lab=vss}
T {FF-B master keeper} 925 1340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1140 1300 0 0 {name=Npb6 l=20n nfin=1}
C {lab_pin.sym} 1160 1270 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1120 1300 0 0 {name=l162 lab=xb}
C {lab_pin.sym} 1160 1300 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1160 1330 0 0 {name=l164 lab=b5}
T {FF-B slave, clocked inverter} 1185 1340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1400 1300 0 0 {name=Npb7 l=20n nfin=1}
C {lab_pin.sym} 1420 1270 0 0 {name=l165 lab=b5}
C {lab_pin.sym} 1380 1300 0 0 {name=l166 lab=clkb}
C {lab_pin.sym} 1420 1300 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1420 1330 0 0 {name=l168 lab=sb}
T {FF-B slave clock switch} 1445 1340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 100 1500 0 0 {name=Nnb6 l=20n nfin=1}
C {lab_pin.sym} 120 1470 0 0 {name=l169 lab=sb}
C {lab_pin.sym} 80 1500 0 0 {name=l170 lab=clk}
C {lab_pin.sym} 120 1500 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 120 1530 0 0 {name=l172 lab=b6}
T {FF-B slave clock switch} 145 1540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 1500 0 0 {name=Nnb7 l=20n nfin=1}
C {lab_pin.sym} 380 1470 0 0 {name=l173 lab=b6}
C {lab_pin.sym} 340 1500 0 0 {name=l174 lab=xb}
C {lab_pin.sym} 380 1500 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 380 1530 0 0 {name=l176 lab=vss}
T {FF-B slave pull-down} 405 1540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 620 1500 0 0 {name=Npb8 l=20n nfin=1}
C {lab_pin.sym} 640 1470 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 600 1500 0 0 {name=l178 lab=sb}
C {lab_pin.sym} 640 1500 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 640 1530 0 0 {name=l180 lab=q2}
T {Q2 inverter: drives FF-A, FF-M and the keeper} 665 1540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 880 1500 0 0 {name=Nnb8 l=20n nfin=1}
C {lab_pin.sym} 900 1470 0 0 {name=l181 lab=q2}
C {lab_pin.sym} 860 1500 0 0 {name=l182 lab=sb}
C {lab_pin.sym} 900 1500 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 900 1530 0 0 {name=l184 lab=vss}
T {as Npb8} 925 1540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1140 1500 0 0 {name=Npb9 l=20n nfin=1}
C {lab_pin.sym} 1160 1470 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1120 1500 0 0 {name=l186 lab=q2}
C {lab_pin.sym} 1160 1500 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1160 1530 0 0 {name=l188 lab=b7}
T {FF-B slave keeper} 1185 1540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1400 1500 0 0 {name=Npb10 l=20n nfin=1}
C {lab_pin.sym} 1420 1470 0 0 {name=l189 lab=b7}
C {lab_pin.sym} 1380 1500 0 0 {name=l190 lab=clk}
C {lab_pin.sym} 1420 1500 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1420 1530 0 0 {name=l192 lab=sb}
T {FF-B slave keeper clock switch} 1445 1540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 100 1700 0 0 {name=Nnb9 l=20n nfin=1}
C {lab_pin.sym} 120 1670 0 0 {name=l193 lab=sb}
C {lab_pin.sym} 80 1700 0 0 {name=l194 lab=clkb}
C {lab_pin.sym} 120 1700 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 120 1730 0 0 {name=l196 lab=b8}
T {FF-B slave keeper clock switch} 145 1740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 1700 0 0 {name=Nnb10 l=20n nfin=1}
C {lab_pin.sym} 380 1670 0 0 {name=l197 lab=b8}
C {lab_pin.sym} 340 1700 0 0 {name=l198 lab=q2}
C {lab_pin.sym} 380 1700 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 380 1730 0 0 {name=l200 lab=vss}
T {FF-B slave keeper} 405 1740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 620 1700 0 0 {name=Npm1 l=20n nfin=1}
C {lab_pin.sym} 640 1670 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 600 1700 0 0 {name=l202 lab=modin}
C {lab_pin.sym} 640 1700 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 640 1730 0 0 {name=l204 lab=m1}
T {FF-M master, clocked NAND(modin, Q2): 1 fin, the end-of-cycle flag has a whole clock to settle} 665 1740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 880 1700 0 0 {name=Npm2 l=20n nfin=1}
C {lab_pin.sym} 900 1670 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 860 1700 0 0 {name=l206 lab=q2}
C {lab_pin.sym} 900 1700 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 900 1730 0 0 {name=l208 lab=m1}
T {FF-M master, Q2 input} 925 1740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1140 1700 0 0 {name=Npm3 l=20n nfin=1}
C {lab_pin.sym} 1160 1670 0 0 {name=l209 lab=m1}
C {lab_pin.sym} 1120 1700 0 0 {name=l210 lab=clk}
C {lab_pin.sym} 1160 1700 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1160 1730 0 0 {name=l212 lab=xm}
T {FF-M master clock switch} 1185 1740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 1700 0 0 {name=Nnm1 l=20n nfin=1}
C {lab_pin.sym} 1420 1670 0 0 {name=l213 lab=xm}
C {lab_pin.sym} 1380 1700 0 0 {name=l214 lab=clkb}
C {lab_pin.sym} 1420 1700 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1420 1730 0 0 {name=l216 lab=m2}
T {FF-M master clock switch} 1445 1740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 100 1900 0 0 {name=Nnm2 l=20n nfin=1}
C {lab_pin.sym} 120 1870 0 0 {name=l217 lab=m2}
C {lab_pin.sym} 80 1900 0 0 {name=l218 lab=modin}
C {lab_pin.sym} 120 1900 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 120 1930 0 0 {name=l220 lab=m3}
T {FF-M master pull-down, modin} 145 1940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 1900 0 0 {name=Nnm3 l=20n nfin=1}
C {lab_pin.sym} 380 1870 0 0 {name=l221 lab=m3}
C {lab_pin.sym} 340 1900 0 0 {name=l222 lab=q2}
C {lab_pin.sym} 380 1900 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 380 1930 0 0 {name=l224 lab=vss}
T {FF-M master pull-down, Q2} 405 1940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 620 1900 0 0 {name=Npm4 l=20n nfin=1}
C {lab_pin.sym} 640 1870 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 600 1900 0 0 {name=l226 lab=xm}
C {lab_pin.sym} 640 1900 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 640 1930 0 0 {name=l228 lab=xmb}
T {FF-M master inverter} 665 1940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 880 1900 0 0 {name=Nnm4 l=20n nfin=1}
C {lab_pin.sym} 900 1870 0 0 {name=l229 lab=xmb}
C {lab_pin.sym} 860 1900 0 0 {name=l230 lab=xm}
C {lab_pin.sym} 900 1900 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 900 1930 0 0 {name=l232 lab=vss}
T {as Npm4} 925 1940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1140 1900 0 0 {name=Npm5 l=20n nfin=1}
C {lab_pin.sym} 1160 1870 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1120 1900 0 0 {name=l234 lab=xmb}
C {lab_pin.sym} 1160 1900 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1160 1930 0 0 {name=l236 lab=m4}
T {FF-M master keeper} 1185 1940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1400 1900 0 0 {name=Npm6 l=20n nfin=1}
C {lab_pin.sym} 1420 1870 0 0 {name=l237 lab=m4}
C {lab_pin.sym} 1380 1900 0 0 {name=l238 lab=clkb}
C {lab_pin.sym} 1420 1900 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 1420 1930 0 0 {name=l240 lab=xm}
T {FF-M master keeper clock switch} 1445 1940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 100 2100 0 0 {name=Nnm5 l=20n nfin=1}
C {lab_pin.sym} 120 2070 0 0 {name=l241 lab=xm}
C {lab_pin.sym} 80 2100 0 0 {name=l242 lab=clk}
C {lab_pin.sym} 120 2100 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 120 2130 0 0 {name=l244 lab=m5}
T {FF-M master keeper clock switch} 145 2140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 2100 0 0 {name=Nnm6 l=20n nfin=1}
C {lab_pin.sym} 380 2070 0 0 {name=l245 lab=m5}
C {lab_pin.sym} 340 2100 0 0 {name=l246 lab=xmb}
C {lab_pin.sym} 380 2100 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 380 2130 0 0 {name=l248 lab=vss}
T {FF-M master keeper} 405 2140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 620 2100 0 0 {name=Npm7 l=20n nfin=1}
C {lab_pin.sym} 640 2070 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 600 2100 0 0 {name=l250 lab=xm}
C {lab_pin.sym} 640 2100 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 640 2130 0 0 {name=l252 lab=m6}
T {FF-M slave, clocked inverter} 665 2140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 880 2100 0 0 {name=Npm8 l=20n nfin=1}
C {lab_pin.sym} 900 2070 0 0 {name=l253 lab=m6}
C {lab_pin.sym} 860 2100 0 0 {name=l254 lab=clkb}
C {lab_pin.sym} 900 2100 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 900 2130 0 0 {name=l256 lab=sm}
T {FF-M slave clock switch} 925 2140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1140 2100 0 0 {name=Nnm7 l=20n nfin=1}
C {lab_pin.sym} 1160 2070 0 0 {name=l257 lab=sm}
C {lab_pin.sym} 1120 2100 0 0 {name=l258 lab=clk}
C {lab_pin.sym} 1160 2100 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1160 2130 0 0 {name=l260 lab=m7}
T {FF-M slave clock switch} 1185 2140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 2100 0 0 {name=Nnm8 l=20n nfin=1}
C {lab_pin.sym} 1420 2070 0 0 {name=l261 lab=m7}
C {lab_pin.sym} 1380 2100 0 0 {name=l262 lab=xm}
C {lab_pin.sym} 1420 2100 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 1420 2130 0 0 {name=l264 lab=vss}
T {FF-M slave pull-down} 1445 2140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 2300 0 0 {name=Npm9 l=20n nfin=1}
C {lab_pin.sym} 120 2270 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 80 2300 0 0 {name=l266 lab=sm}
C {lab_pin.sym} 120 2300 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 120 2330 0 0 {name=l268 lab=mq}
T {FF-M slave inverter} 145 2340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 2300 0 0 {name=Nnm9 l=20n nfin=1}
C {lab_pin.sym} 380 2270 0 0 {name=l269 lab=mq}
C {lab_pin.sym} 340 2300 0 0 {name=l270 lab=sm}
C {lab_pin.sym} 380 2300 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 380 2330 0 0 {name=l272 lab=vss}
T {as Npm9} 405 2340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 620 2300 0 0 {name=Npm10 l=20n nfin=1}
C {lab_pin.sym} 640 2270 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 600 2300 0 0 {name=l274 lab=mq}
C {lab_pin.sym} 640 2300 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 640 2330 0 0 {name=l276 lab=m8}
T {FF-M slave keeper} 665 2340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 880 2300 0 0 {name=Npm11 l=20n nfin=1}
C {lab_pin.sym} 900 2270 0 0 {name=l277 lab=m8}
C {lab_pin.sym} 860 2300 0 0 {name=l278 lab=clk}
C {lab_pin.sym} 900 2300 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 900 2330 0 0 {name=l280 lab=sm}
T {FF-M slave keeper clock switch} 925 2340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1140 2300 0 0 {name=Nnm10 l=20n nfin=1}
C {lab_pin.sym} 1160 2270 0 0 {name=l281 lab=sm}
C {lab_pin.sym} 1120 2300 0 0 {name=l282 lab=clkb}
C {lab_pin.sym} 1160 2300 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1160 2330 0 0 {name=l284 lab=m9}
T {FF-M slave keeper clock switch} 1185 2340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1400 2300 0 0 {name=Nnm11 l=20n nfin=1}
C {lab_pin.sym} 1420 2270 0 0 {name=l285 lab=m9}
C {lab_pin.sym} 1380 2300 0 0 {name=l286 lab=mq}
C {lab_pin.sym} 1420 2300 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1420 2330 0 0 {name=l288 lab=vss}
T {FF-M slave keeper} 1445 2340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 2500 0 0 {name=Npm12 l=20n nfin=2}
C {lab_pin.sym} 120 2470 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 80 2500 0 0 {name=l290 lab=mq}
C {lab_pin.sym} 120 2500 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 120 2530 0 0 {name=l292 lab=modout}
T {modout driver: previous cell modin plus 4 cwire of route} 145 2540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 360 2500 0 0 {name=Nnm12 l=20n nfin=2}
C {lab_pin.sym} 380 2470 0 0 {name=l293 lab=modout}
C {lab_pin.sym} 340 2500 0 0 {name=l294 lab=mq}
C {lab_pin.sym} 380 2500 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 380 2530 0 0 {name=l296 lab=vss}
T {as Npm12} 405 2540 0 0 0.12 0.12 {}
C {cap.sym} 100 2760 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 100 2730 0 0 {name=l297 lab=clkb}
C {lab_pin.sym} 100 2790 0 0 {name=l298 lab=vss}
T {wire load of the local net clkb} 115 2795 0 0 0.12 0.12 {}
C {cap.sym} 280 2760 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 280 2730 0 0 {name=l299 lab=xa}
C {lab_pin.sym} 280 2790 0 0 {name=l300 lab=vss}
T {wire load of the local net xa} 295 2795 0 0 0.12 0.12 {}
C {cap.sym} 460 2760 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 460 2730 0 0 {name=l301 lab=xab}
C {lab_pin.sym} 460 2790 0 0 {name=l302 lab=vss}
T {wire load of the local net xab} 475 2795 0 0 0.12 0.12 {}
C {cap.sym} 640 2760 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 640 2730 0 0 {name=l303 lab=sa}
C {lab_pin.sym} 640 2790 0 0 {name=l304 lab=vss}
T {wire load of the local net sa} 655 2795 0 0 0.12 0.12 {}
C {cap.sym} 820 2760 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 820 2730 0 0 {name=l305 lab=qa}
C {lab_pin.sym} 820 2790 0 0 {name=l306 lab=vss}
T {wire load of the local net qa} 835 2795 0 0 0.12 0.12 {}
C {cap.sym} 1000 2760 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 1000 2730 0 0 {name=l307 lab=xb}
C {lab_pin.sym} 1000 2790 0 0 {name=l308 lab=vss}
T {wire load of the local net xb} 1015 2795 0 0 0.12 0.12 {}
C {cap.sym} 1180 2760 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 1180 2730 0 0 {name=l309 lab=xbb}
C {lab_pin.sym} 1180 2790 0 0 {name=l310 lab=vss}
T {wire load of the local net xbb} 1195 2795 0 0 0.12 0.12 {}
C {cap.sym} 1360 2760 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 1360 2730 0 0 {name=l311 lab=sb}
C {lab_pin.sym} 1360 2790 0 0 {name=l312 lab=vss}
T {wire load of the local net sb} 1375 2795 0 0 0.12 0.12 {}
C {cap.sym} 100 2960 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 100 2930 0 0 {name=l313 lab=q2}
C {lab_pin.sym} 100 2990 0 0 {name=l314 lab=vss}
T {wire load of the local net q2} 115 2995 0 0 0.12 0.12 {}
C {cap.sym} 280 2960 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 280 2930 0 0 {name=l315 lab=xm}
C {lab_pin.sym} 280 2990 0 0 {name=l316 lab=vss}
T {wire load of the local net xm} 295 2995 0 0 0.12 0.12 {}
C {cap.sym} 460 2960 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 460 2930 0 0 {name=l317 lab=xmb}
C {lab_pin.sym} 460 2990 0 0 {name=l318 lab=vss}
T {wire load of the local net xmb} 475 2995 0 0 0.12 0.12 {}
C {cap.sym} 640 2960 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 640 2930 0 0 {name=l319 lab=sm}
C {lab_pin.sym} 640 2990 0 0 {name=l320 lab=vss}
T {wire load of the local net sm} 655 2995 0 0 0.12 0.12 {}
C {cap.sym} 820 2960 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 820 2930 0 0 {name=l321 lab=mq}
C {lab_pin.sym} 820 2990 0 0 {name=l322 lab=vss}
T {wire load of the local net mq} 835 2995 0 0 0.12 0.12 {}
