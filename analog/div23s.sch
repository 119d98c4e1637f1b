v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div23s: static divide-by-2/3 cell (Vaucher), the two slow positions} 0 -300 0 0 0.3 0.3 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=modin}
C {ipin.sym} 0 -160 0 0 {name=p5 lab=p}
C {opin.sym} 0 -140 0 0 {name=p6 lab=modout}
C {opin.sym} 0 -120 0 0 {name=p7 lab=out}
T {div23s: divide-by-2/3 cell for cells 3 and 4 of the divider, with the logic of div23 and every node held statically,} 300 -240 0 0 0.2 0.2 {}
T {since these cells see clock phases of up to 7.5 ring cycles (about 5 ns at 1.5 GHz).} 300 -220 0 0 0.2 0.2 {}
T {Logic: FF-A Q1+ = NOT(Q1 + p M+), where M+ is FF-M master inverter output amb; FF-M Mb+ = NOT(modin Q1b Mb); out = Q1, modout = M.} 300 -200 0 0 0.2 0.2 {}
T {Each flip-flop is a transmission-gate master-slave pair; each latch holds its node with a keeper inverter of 1 fin at 5 L (100 nm),} 300 -180 0 0 0.2 0.2 {}
T {which the writer through the open transmission gate overpowers (keepers of 1 fin at 1, 3 L lost to 1-fin writers). modout and q1b are the slave nodes.} 300 -160 0 0 0.2 0.2 {}
T {Every local net carries cwire; 38 devices.} 300 -140 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 100 100 0 0 {name=Npc l=20n nfin=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 120 100 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 130 0 0 {name=l4 lab=clkb}
T {clock inverter: 1 fin, clocks at most 2.25 GHz and loads 4 TG gates} 145 140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 100 0 0 {name=Nnc l=20n nfin=1}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 100 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 130 0 0 {name=l8 lab=vss}
T {as Npc} 445 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 700 100 0 0 {name=NpM1 l=20n nfin=1}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 680 100 0 0 {name=l10 lab=modin}
C {lab_pin.sym} 720 100 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 720 130 0 0 {name=l12 lab=gm}
T {FF-M master gate gm = NOT(modin q1b mb), parallel pull-up: 1 fin} 745 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 100 0 0 {name=NpM2 l=20n nfin=1}
C {lab_pin.sym} 1020 70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 100 0 0 {name=l14 lab=q1b}
C {lab_pin.sym} 1020 100 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 130 0 0 {name=l16 lab=gm}
T {as NpM1} 1045 140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1300 100 0 0 {name=NpM3 l=20n nfin=1}
C {lab_pin.sym} 1320 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l18 lab=mb}
C {lab_pin.sym} 1320 100 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1320 130 0 0 {name=l20 lab=gm}
T {as NpM1} 1345 140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 100 0 0 {name=NnM1 l=20n nfin=2}
C {lab_pin.sym} 1620 70 0 0 {name=l21 lab=gm}
C {lab_pin.sym} 1580 100 0 0 {name=l22 lab=modin}
C {lab_pin.sym} 1620 100 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 130 0 0 {name=l24 lab=m1}
T {three in series: 2 fins each so that the stack overdrives the master keeper through the TG} 1645 140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 100 300 0 0 {name=NnM2 l=20n nfin=2}
C {lab_pin.sym} 120 270 0 0 {name=l25 lab=m1}
C {lab_pin.sym} 80 300 0 0 {name=l26 lab=q1b}
C {lab_pin.sym} 120 300 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 120 330 0 0 {name=l28 lab=m2}
T {as NnM1} 145 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 300 0 0 {name=NnM3 l=20n nfin=2}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=m2}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 420 300 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
T {as NnM1} 445 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 700 300 0 0 {name=NnM4 l=20n nfin=1}
C {lab_pin.sym} 720 270 0 0 {name=l33 lab=am}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 720 300 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 720 330 0 0 {name=l36 lab=gm}
T {FF-M master TG, on while clk is low: 1 fin each, writes am against the 5-L keeper} 745 340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 300 0 0 {name=NpM4 l=20n nfin=1}
C {lab_pin.sym} 1020 270 0 0 {name=l37 lab=gm}
C {lab_pin.sym} 980 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1020 300 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=l40 lab=am}
T {as NnM4} 1045 340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1300 300 0 0 {name=NpM5 l=20n nfin=2}
C {lab_pin.sym} 1320 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1280 300 0 0 {name=l42 lab=am}
C {lab_pin.sym} 1320 300 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 330 0 0 {name=l44 lab=amb}
T {FF-M master inverter: 2 fins, it writes modout (4 cwire and seven fins of the next cell's gates) through the slave TG against the keeper} 1345 340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 300 0 0 {name=NnM5 l=20n nfin=2}
C {lab_pin.sym} 1620 270 0 0 {name=l45 lab=amb}
C {lab_pin.sym} 1580 300 0 0 {name=l46 lab=am}
C {lab_pin.sym} 1620 300 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 330 0 0 {name=l48 lab=vss}
T {as NpM5} 1645 340 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 500 0 0 {name=NpM6 l=100n nfin=1}
C {lab_pin.sym} 120 470 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l50 lab=amb}
C {lab_pin.sym} 120 500 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 120 530 0 0 {name=l52 lab=am}
T {master keeper: 1 fin at L = 100 nm (5 L) so that the writer wins; holds am statically through 7.5-cycle phases} 145 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 500 0 0 {name=NnM6 l=100n nfin=1}
C {lab_pin.sym} 420 470 0 0 {name=l53 lab=am}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=amb}
C {lab_pin.sym} 420 500 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l56 lab=vss}
T {as NpM6} 445 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 700 500 0 0 {name=NnM7 l=20n nfin=2}
C {lab_pin.sym} 720 470 0 0 {name=l57 lab=modout}
C {lab_pin.sym} 680 500 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 720 500 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 720 530 0 0 {name=l60 lab=amb}
T {FF-M slave TG, on while clk is high: 2 fins each for the heavy modout net (1 fin left modout at 0.3 V, see the failure notes)} 745 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 500 0 0 {name=NpM7 l=20n nfin=2}
C {lab_pin.sym} 1020 470 0 0 {name=l61 lab=amb}
C {lab_pin.sym} 980 500 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1020 500 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 530 0 0 {name=l64 lab=modout}
T {as NnM7} 1045 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1300 500 0 0 {name=NpM8 l=20n nfin=1}
C {lab_pin.sym} 1320 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l66 lab=modout}
C {lab_pin.sym} 1320 500 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 530 0 0 {name=l68 lab=mb}
T {slave inverter: 1 fin, drives mb (four gates)} 1345 540 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 500 0 0 {name=NnM8 l=20n nfin=1}
C {lab_pin.sym} 1620 470 0 0 {name=l69 lab=mb}
C {lab_pin.sym} 1580 500 0 0 {name=l70 lab=modout}
C {lab_pin.sym} 1620 500 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1620 530 0 0 {name=l72 lab=vss}
T {as NpM8} 1645 540 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 700 0 0 {name=NpM9 l=100n nfin=1}
C {lab_pin.sym} 120 670 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l74 lab=mb}
C {lab_pin.sym} 120 700 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 120 730 0 0 {name=l76 lab=modout}
T {slave keeper: 1 fin at L = 100 nm (5 L), overpowered by the TG; holds modout statically} 145 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 700 0 0 {name=NnM9 l=100n nfin=1}
C {lab_pin.sym} 420 670 0 0 {name=l77 lab=modout}
C {lab_pin.sym} 380 700 0 0 {name=l78 lab=mb}
C {lab_pin.sym} 420 700 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 730 0 0 {name=l80 lab=vss}
T {as NpM9} 445 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 700 700 0 0 {name=NpA1 l=20n nfin=2}
C {lab_pin.sym} 720 670 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 680 700 0 0 {name=l82 lab=out}
C {lab_pin.sym} 720 700 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 720 730 0 0 {name=l84 lab=g1}
T {FF-A master gate ga = NOT(q1 + p amb), series pull-up: 2 fins} 745 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 700 0 0 {name=NpA2 l=20n nfin=2}
C {lab_pin.sym} 1020 670 0 0 {name=l85 lab=g1}
C {lab_pin.sym} 980 700 0 0 {name=l86 lab=p}
C {lab_pin.sym} 1020 700 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1020 730 0 0 {name=l88 lab=ga}
T {as NpA1} 1045 740 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1300 700 0 0 {name=NpA3 l=20n nfin=2}
C {lab_pin.sym} 1320 670 0 0 {name=l89 lab=g1}
C {lab_pin.sym} 1280 700 0 0 {name=l90 lab=amb}
C {lab_pin.sym} 1320 700 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1320 730 0 0 {name=l92 lab=ga}
T {as NpA1} 1345 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 700 0 0 {name=NnA1 l=20n nfin=1}
C {lab_pin.sym} 1620 670 0 0 {name=l93 lab=ga}
C {lab_pin.sym} 1580 700 0 0 {name=l94 lab=out}
C {lab_pin.sym} 1620 700 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1620 730 0 0 {name=l96 lab=vss}
T {pull-down by q1: 1 fin, a single device} 1645 740 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 100 900 0 0 {name=NnA2 l=20n nfin=2}
C {lab_pin.sym} 120 870 0 0 {name=l97 lab=ga}
C {lab_pin.sym} 80 900 0 0 {name=l98 lab=p}
C {lab_pin.sym} 120 900 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 120 930 0 0 {name=l100 lab=g2}
T {swallow pull-down, two in series: 2 fins each} 145 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 900 0 0 {name=NnA3 l=20n nfin=2}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=g2}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=amb}
C {lab_pin.sym} 420 900 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 930 0 0 {name=l104 lab=vss}
T {as NnA2} 445 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 700 900 0 0 {name=NnA4 l=20n nfin=1}
C {lab_pin.sym} 720 870 0 0 {name=l105 lab=aa}
C {lab_pin.sym} 680 900 0 0 {name=l106 lab=clkb}
C {lab_pin.sym} 720 900 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 720 930 0 0 {name=l108 lab=ga}
T {FF-A master TG, on while clk is low: 1 fin each} 745 940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 900 0 0 {name=NpA4 l=20n nfin=1}
C {lab_pin.sym} 1020 870 0 0 {name=l109 lab=ga}
C {lab_pin.sym} 980 900 0 0 {name=l110 lab=clk}
C {lab_pin.sym} 1020 900 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 930 0 0 {name=l112 lab=aa}
T {as NnA4} 1045 940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1300 900 0 0 {name=NpA5 l=20n nfin=2}
C {lab_pin.sym} 1320 870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1280 900 0 0 {name=l114 lab=aa}
C {lab_pin.sym} 1320 900 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1320 930 0 0 {name=l116 lab=aab}
T {FF-A master inverter: 2 fins, it writes q1b through the slave TG against the keeper} 1345 940 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 900 0 0 {name=NnA5 l=20n nfin=2}
C {lab_pin.sym} 1620 870 0 0 {name=l117 lab=aab}
C {lab_pin.sym} 1580 900 0 0 {name=l118 lab=aa}
C {lab_pin.sym} 1620 900 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 930 0 0 {name=l120 lab=vss}
T {as NpA5} 1645 940 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 1100 0 0 {name=NpA6 l=100n nfin=1}
C {lab_pin.sym} 120 1070 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l122 lab=aab}
C {lab_pin.sym} 120 1100 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 120 1130 0 0 {name=l124 lab=aa}
T {master keeper: 1 fin at L = 100 nm (5 L), as NpM6} 145 1140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 1100 0 0 {name=NnA6 l=100n nfin=1}
C {lab_pin.sym} 420 1070 0 0 {name=l125 lab=aa}
C {lab_pin.sym} 380 1100 0 0 {name=l126 lab=aab}
C {lab_pin.sym} 420 1100 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 420 1130 0 0 {name=l128 lab=vss}
T {as NpA6} 445 1140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 700 1100 0 0 {name=NnA7 l=20n nfin=2}
C {lab_pin.sym} 720 1070 0 0 {name=l129 lab=q1b}
C {lab_pin.sym} 680 1100 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 720 1100 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 720 1130 0 0 {name=l132 lab=aab}
T {FF-A slave TG, on while clk is high: 2 fins each, as NnM7} 745 1140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1000 1100 0 0 {name=NpA7 l=20n nfin=2}
C {lab_pin.sym} 1020 1070 0 0 {name=l133 lab=aab}
C {lab_pin.sym} 980 1100 0 0 {name=l134 lab=clkb}
C {lab_pin.sym} 1020 1100 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1020 1130 0 0 {name=l136 lab=q1b}
T {as NnA7} 1045 1140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 1300 1100 0 0 {name=NpA8 l=20n nfin=2}
C {lab_pin.sym} 1320 1070 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1280 1100 0 0 {name=l138 lab=q1b}
C {lab_pin.sym} 1320 1100 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1320 1130 0 0 {name=l140 lab=out}
T {output inverter: 2 fins drive out (the next cell's clock and 4 cwire) and the own gates} 1345 1140 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 1600 1100 0 0 {name=NnA8 l=20n nfin=2}
C {lab_pin.sym} 1620 1070 0 0 {name=l141 lab=out}
C {lab_pin.sym} 1580 1100 0 0 {name=l142 lab=q1b}
C {lab_pin.sym} 1620 1100 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1620 1130 0 0 {name=l144 lab=vss}
T {as NpA8} 1645 1140 0 0 0.12 0.12 {}
C {pmos_lvt.sym} 100 1300 0 0 {name=NpA9 l=100n nfin=1}
C {lab_pin.sym} 120 1270 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l146 lab=out}
C {lab_pin.sym} 120 1300 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 120 1330 0 0 {name=l148 lab=q1b}
T {slave keeper: 1 fin at L = 100 nm (5 L), overpowered by the TG; holds q1b statically} 145 1340 0 0 0.12 0.12 {}
C {nmos_lvt.sym} 400 1300 0 0 {name=NnA9 l=100n nfin=1}
C {lab_pin.sym} 420 1270 0 0 {name=l149 lab=q1b}
C {lab_pin.sym} 380 1300 0 0 {name=l150 lab=out}
C {lab_pin.sym} 420 1300 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 420 1330 0 0 {name=l152 lab=vss}
T {as NpA9} 445 1340 0 0 0.12 0.12 {}
C {cap.sym} 100 1600 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 100 1570 0 0 {name=l153 lab=clkb}
C {lab_pin.sym} 100 1630 0 0 {name=l154 lab=vss}
T {Cw1: wire load of the local net clkb} 120 1640 0 0 0.12 0.12 {}
C {cap.sym} 400 1600 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 400 1570 0 0 {name=l155 lab=gm}
C {lab_pin.sym} 400 1630 0 0 {name=l156 lab=vss}
T {Cw2: wire load of the local net gm} 420 1640 0 0 0.12 0.12 {}
C {cap.sym} 700 1600 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 700 1570 0 0 {name=l157 lab=m1}
C {lab_pin.sym} 700 1630 0 0 {name=l158 lab=vss}
T {Cw3: wire load of the local net m1} 720 1640 0 0 0.12 0.12 {}
C {cap.sym} 1000 1600 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 1000 1570 0 0 {name=l159 lab=m2}
C {lab_pin.sym} 1000 1630 0 0 {name=l160 lab=vss}
T {Cw4: wire load of the local net m2} 1020 1640 0 0 0.12 0.12 {}
C {cap.sym} 1300 1600 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 1300 1570 0 0 {name=l161 lab=am}
C {lab_pin.sym} 1300 1630 0 0 {name=l162 lab=vss}
T {Cw5: wire load of the local net am} 1320 1640 0 0 0.12 0.12 {}
C {cap.sym} 1600 1600 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 1600 1570 0 0 {name=l163 lab=amb}
C {lab_pin.sym} 1600 1630 0 0 {name=l164 lab=vss}
T {Cw6: wire load of the local net amb} 1620 1640 0 0 0.12 0.12 {}
C {cap.sym} 100 1800 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 100 1770 0 0 {name=l165 lab=mb}
C {lab_pin.sym} 100 1830 0 0 {name=l166 lab=vss}
T {Cw7: wire load of the local net mb} 120 1840 0 0 0.12 0.12 {}
C {cap.sym} 400 1800 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 400 1770 0 0 {name=l167 lab=g1}
C {lab_pin.sym} 400 1830 0 0 {name=l168 lab=vss}
T {Cw8: wire load of the local net g1} 420 1840 0 0 0.12 0.12 {}
C {cap.sym} 700 1800 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 700 1770 0 0 {name=l169 lab=ga}
C {lab_pin.sym} 700 1830 0 0 {name=l170 lab=vss}
T {Cw9: wire load of the local net ga} 720 1840 0 0 0.12 0.12 {}
C {cap.sym} 1000 1800 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 1000 1770 0 0 {name=l171 lab=g2}
C {lab_pin.sym} 1000 1830 0 0 {name=l172 lab=vss}
T {Cw10: wire load of the local net g2} 1020 1840 0 0 0.12 0.12 {}
C {cap.sym} 1300 1800 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1300 1770 0 0 {name=l173 lab=aa}
C {lab_pin.sym} 1300 1830 0 0 {name=l174 lab=vss}
T {Cw11: wire load of the local net aa} 1320 1840 0 0 0.12 0.12 {}
C {cap.sym} 1600 1800 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1600 1770 0 0 {name=l175 lab=aab}
C {lab_pin.sym} 1600 1830 0 0 {name=l176 lab=vss}
T {Cw12: wire load of the local net aab} 1620 1840 0 0 0.12 0.12 {}
C {cap.sym} 100 2000 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 100 1970 0 0 {name=l177 lab=q1b}
C {lab_pin.sym} 100 2030 0 0 {name=l178 lab=vss}
T {Cw13: wire load of the local net q1b} 120 2040 0 0 0.12 0.12 {}
