v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim: 7-bit resistor DAC beside the V-to-I's Rref} 0 -480 0 0 0.3 0.3 {}
T {The current (vdd - vr)/R of each branch falls as the code raises vr, the reference diode's Vgs, so the steps shrink toward the top (about 3.6:1 in current from code 0 to 127 at tt). The range up, not the step, sets the share of Rref.} 0 -450 0 0 0.15 0.15 {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=t0}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=t1}
C {ipin.sym} -200 -260 0 0 {name=p6 lab=t2}
C {ipin.sym} -200 -240 0 0 {name=p7 lab=t3}
C {ipin.sym} -200 -220 0 0 {name=p8 lab=t4}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=t5}
C {ipin.sym} -200 -180 0 0 {name=p10 lab=t6}
C {iopin.sym} -200 -160 0 0 {name=p11 lab=vr}
C {pmos_lvt.sym} 0 100 0 0 {name=Ng0a l=20n nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=l2 lab=g0}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=t0}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {Ng0a: gate of switch 0: NAND of t0 and en, low to turn the branch on} 50 80 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 100 0 0 {name=Ng0b l=20n nfin=1}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 130 0 0 {name=l6 lab=g0}
C {lab_pin.sym} 280 100 0 0 {name=l7 lab=en}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vdd}
T {Ng0b: NAND} 350 80 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 100 0 0 {name=Ng0c l=20n nfin=1}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=g0}
C {lab_pin.sym} 620 130 0 0 {name=l10 lab=h0}
C {lab_pin.sym} 580 100 0 0 {name=l11 lab=t0}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=vss}
T {Ng0c: NAND} 650 80 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 100 0 0 {name=Ng0d l=20n nfin=1}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=h0}
C {lab_pin.sym} 920 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l15 lab=en}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=vss}
T {Ng0d: NAND} 950 80 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 100 0 0 {name=Ns0 l=20n nfin=1}
C {lab_pin.sym} 1220 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 130 0 0 {name=l18 lab=d0}
C {lab_pin.sym} 1180 100 0 0 {name=l19 lab=g0}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=vdd}
T {Ns0: switch 0: 1 fin, scaled with the branch, so every branch loses the same fraction and the steps stay binary} 1250 80 0 0 0.15 0.15 {}
C {res.sym} 1500 100 0 0 {name=Rb0 value=\{1440k*rscale\}}
C {lab_pin.sym} 1500 70 0 0 {name=l21 lab=d0}
C {lab_pin.sym} 1500 130 0 0 {name=l22 lab=vr}
T {Rb0: branch 0: one unit, 1440k beside the V-to-I's 157.5k fixed part, so 64 units are 7/8 of the preset conductance} 1520 135 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 100 0 0 {name=Ng1a l=20n nfin=1}
C {lab_pin.sym} 1820 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 130 0 0 {name=l24 lab=g1}
C {lab_pin.sym} 1780 100 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 1820 100 0 0 {name=l26 lab=vdd}
T {Ng1a: gate of switch 1: NAND of t1 and en, low to turn the branch on} 1850 80 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 100 0 0 {name=Ng1b l=20n nfin=1}
C {lab_pin.sym} 2120 70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2120 130 0 0 {name=l28 lab=g1}
C {lab_pin.sym} 2080 100 0 0 {name=l29 lab=en}
C {lab_pin.sym} 2120 100 0 0 {name=l30 lab=vdd}
T {Ng1b: NAND} 2150 80 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 340 0 0 {name=Ng1c l=20n nfin=1}
C {lab_pin.sym} 20 310 0 0 {name=l31 lab=g1}
C {lab_pin.sym} 20 370 0 0 {name=l32 lab=h1}
C {lab_pin.sym} -20 340 0 0 {name=l33 lab=t1}
C {lab_pin.sym} 20 340 0 0 {name=l34 lab=vss}
T {Ng1c: NAND} 50 320 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 340 0 0 {name=Ng1d l=20n nfin=1}
C {lab_pin.sym} 320 310 0 0 {name=l35 lab=h1}
C {lab_pin.sym} 320 370 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 280 340 0 0 {name=l37 lab=en}
C {lab_pin.sym} 320 340 0 0 {name=l38 lab=vss}
T {Ng1d: NAND} 350 320 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 340 0 0 {name=Ns1 l=20n nfin=2}
C {lab_pin.sym} 620 310 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 620 370 0 0 {name=l40 lab=d1}
C {lab_pin.sym} 580 340 0 0 {name=l41 lab=g1}
C {lab_pin.sym} 620 340 0 0 {name=l42 lab=vdd}
T {Ns1: switch 1: 2 fins, scaled with the branch, so every branch loses the same fraction and the steps stay binary} 650 320 0 0 0.15 0.15 {}
C {res.sym} 900 340 0 0 {name=Rb1 value=\{720k*rscale\}}
C {lab_pin.sym} 900 310 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 900 370 0 0 {name=l44 lab=vr}
T {Rb1: branch 1: conductance 2^1 units} 920 375 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 340 0 0 {name=Ng2a l=20n nfin=1}
C {lab_pin.sym} 1220 310 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1220 370 0 0 {name=l46 lab=g2}
C {lab_pin.sym} 1180 340 0 0 {name=l47 lab=t2}
C {lab_pin.sym} 1220 340 0 0 {name=l48 lab=vdd}
T {Ng2a: gate of switch 2: NAND of t2 and en, low to turn the branch on} 1250 320 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 340 0 0 {name=Ng2b l=20n nfin=1}
C {lab_pin.sym} 1520 310 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1520 370 0 0 {name=l50 lab=g2}
C {lab_pin.sym} 1480 340 0 0 {name=l51 lab=en}
C {lab_pin.sym} 1520 340 0 0 {name=l52 lab=vdd}
T {Ng2b: NAND} 1550 320 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1800 340 0 0 {name=Ng2c l=20n nfin=1}
C {lab_pin.sym} 1820 310 0 0 {name=l53 lab=g2}
C {lab_pin.sym} 1820 370 0 0 {name=l54 lab=h2}
C {lab_pin.sym} 1780 340 0 0 {name=l55 lab=t2}
C {lab_pin.sym} 1820 340 0 0 {name=l56 lab=vss}
T {Ng2c: NAND} 1850 320 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 340 0 0 {name=Ng2d l=20n nfin=1}
C {lab_pin.sym} 2120 310 0 0 {name=l57 lab=h2}
C {lab_pin.sym} 2120 370 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2080 340 0 0 {name=l59 lab=en}
C {lab_pin.sym} 2120 340 0 0 {name=l60 lab=vss}
T {Ng2d: NAND} 2150 320 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 580 0 0 {name=Ns2 l=20n nfin=4}
C {lab_pin.sym} 20 550 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 610 0 0 {name=l62 lab=d2}
C {lab_pin.sym} -20 580 0 0 {name=l63 lab=g2}
C {lab_pin.sym} 20 580 0 0 {name=l64 lab=vdd}
T {Ns2: switch 2: 4 fins, scaled with the branch, so every branch loses the same fraction and the steps stay binary} 50 560 0 0 0.15 0.15 {}
C {res.sym} 300 580 0 0 {name=Rb2 value=\{360k*rscale\}}
C {lab_pin.sym} 300 550 0 0 {name=l65 lab=d2}
C {lab_pin.sym} 300 610 0 0 {name=l66 lab=vr}
T {Rb2: branch 2: conductance 2^2 units} 320 615 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 580 0 0 {name=Ng3a l=20n nfin=1}
C {lab_pin.sym} 620 550 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 610 0 0 {name=l68 lab=g3}
C {lab_pin.sym} 580 580 0 0 {name=l69 lab=t3}
C {lab_pin.sym} 620 580 0 0 {name=l70 lab=vdd}
T {Ng3a: gate of switch 3: NAND of t3 and en, low to turn the branch on} 650 560 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 900 580 0 0 {name=Ng3b l=20n nfin=1}
C {lab_pin.sym} 920 550 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 920 610 0 0 {name=l72 lab=g3}
C {lab_pin.sym} 880 580 0 0 {name=l73 lab=en}
C {lab_pin.sym} 920 580 0 0 {name=l74 lab=vdd}
T {Ng3b: NAND} 950 560 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 580 0 0 {name=Ng3c l=20n nfin=1}
C {lab_pin.sym} 1220 550 0 0 {name=l75 lab=g3}
C {lab_pin.sym} 1220 610 0 0 {name=l76 lab=h3}
C {lab_pin.sym} 1180 580 0 0 {name=l77 lab=t3}
C {lab_pin.sym} 1220 580 0 0 {name=l78 lab=vss}
T {Ng3c: NAND} 1250 560 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 580 0 0 {name=Ng3d l=20n nfin=1}
C {lab_pin.sym} 1520 550 0 0 {name=l79 lab=h3}
C {lab_pin.sym} 1520 610 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1480 580 0 0 {name=l81 lab=en}
C {lab_pin.sym} 1520 580 0 0 {name=l82 lab=vss}
T {Ng3d: NAND} 1550 560 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 580 0 0 {name=Ns3 l=20n nfin=8}
C {lab_pin.sym} 1820 550 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1820 610 0 0 {name=l84 lab=d3}
C {lab_pin.sym} 1780 580 0 0 {name=l85 lab=g3}
C {lab_pin.sym} 1820 580 0 0 {name=l86 lab=vdd}
T {Ns3: switch 3: 8 fins, scaled with the branch, so every branch loses the same fraction and the steps stay binary} 1850 560 0 0 0.15 0.15 {}
C {res.sym} 2100 580 0 0 {name=Rb3 value=\{180k*rscale\}}
C {lab_pin.sym} 2100 550 0 0 {name=l87 lab=d3}
C {lab_pin.sym} 2100 610 0 0 {name=l88 lab=vr}
T {Rb3: branch 3: conductance 2^3 units} 2120 615 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 820 0 0 {name=Ng4a l=20n nfin=1}
C {lab_pin.sym} 20 790 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 20 850 0 0 {name=l90 lab=g4}
C {lab_pin.sym} -20 820 0 0 {name=l91 lab=t4}
C {lab_pin.sym} 20 820 0 0 {name=l92 lab=vdd}
T {Ng4a: gate of switch 4: NAND of t4 and en, low to turn the branch on} 50 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 820 0 0 {name=Ng4b l=20n nfin=1}
C {lab_pin.sym} 320 790 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 320 850 0 0 {name=l94 lab=g4}
C {lab_pin.sym} 280 820 0 0 {name=l95 lab=en}
C {lab_pin.sym} 320 820 0 0 {name=l96 lab=vdd}
T {Ng4b: NAND} 350 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 600 820 0 0 {name=Ng4c l=20n nfin=1}
C {lab_pin.sym} 620 790 0 0 {name=l97 lab=g4}
C {lab_pin.sym} 620 850 0 0 {name=l98 lab=h4}
C {lab_pin.sym} 580 820 0 0 {name=l99 lab=t4}
C {lab_pin.sym} 620 820 0 0 {name=l100 lab=vss}
T {Ng4c: NAND} 650 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 820 0 0 {name=Ng4d l=20n nfin=1}
C {lab_pin.sym} 920 790 0 0 {name=l101 lab=h4}
C {lab_pin.sym} 920 850 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 880 820 0 0 {name=l103 lab=en}
C {lab_pin.sym} 920 820 0 0 {name=l104 lab=vss}
T {Ng4d: NAND} 950 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 820 0 0 {name=Ns4 l=20n nfin=16}
C {lab_pin.sym} 1220 790 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1220 850 0 0 {name=l106 lab=d4}
C {lab_pin.sym} 1180 820 0 0 {name=l107 lab=g4}
C {lab_pin.sym} 1220 820 0 0 {name=l108 lab=vdd}
T {Ns4: switch 4: 16 fins, scaled with the branch, so every branch loses the same fraction and the steps stay binary} 1250 800 0 0 0.15 0.15 {}
C {res.sym} 1500 820 0 0 {name=Rb4 value=\{90k*rscale\}}
C {lab_pin.sym} 1500 790 0 0 {name=l109 lab=d4}
C {lab_pin.sym} 1500 850 0 0 {name=l110 lab=vr}
T {Rb4: branch 4: conductance 2^4 units} 1520 855 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 820 0 0 {name=Ng5a l=20n nfin=1}
C {lab_pin.sym} 1820 790 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 850 0 0 {name=l112 lab=g5}
C {lab_pin.sym} 1780 820 0 0 {name=l113 lab=t5}
C {lab_pin.sym} 1820 820 0 0 {name=l114 lab=vdd}
T {Ng5a: gate of switch 5: NAND of t5 and en, low to turn the branch on} 1850 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 820 0 0 {name=Ng5b l=20n nfin=1}
C {lab_pin.sym} 2120 790 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2120 850 0 0 {name=l116 lab=g5}
C {lab_pin.sym} 2080 820 0 0 {name=l117 lab=en}
C {lab_pin.sym} 2120 820 0 0 {name=l118 lab=vdd}
T {Ng5b: NAND} 2150 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1060 0 0 {name=Ng5c l=20n nfin=1}
C {lab_pin.sym} 20 1030 0 0 {name=l119 lab=g5}
C {lab_pin.sym} 20 1090 0 0 {name=l120 lab=h5}
C {lab_pin.sym} -20 1060 0 0 {name=l121 lab=t5}
C {lab_pin.sym} 20 1060 0 0 {name=l122 lab=vss}
T {Ng5c: NAND} 50 1040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 1060 0 0 {name=Ng5d l=20n nfin=1}
C {lab_pin.sym} 320 1030 0 0 {name=l123 lab=h5}
C {lab_pin.sym} 320 1090 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 280 1060 0 0 {name=l125 lab=en}
C {lab_pin.sym} 320 1060 0 0 {name=l126 lab=vss}
T {Ng5d: NAND} 350 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 1060 0 0 {name=Ns5 l=20n nfin=32}
C {lab_pin.sym} 620 1030 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 620 1090 0 0 {name=l128 lab=d5}
C {lab_pin.sym} 580 1060 0 0 {name=l129 lab=g5}
C {lab_pin.sym} 620 1060 0 0 {name=l130 lab=vdd}
T {Ns5: switch 5: 32 fins, scaled with the branch, so every branch loses the same fraction and the steps stay binary} 650 1040 0 0 0.15 0.15 {}
C {res.sym} 900 1060 0 0 {name=Rb5 value=\{45k*rscale\}}
C {lab_pin.sym} 900 1030 0 0 {name=l131 lab=d5}
C {lab_pin.sym} 900 1090 0 0 {name=l132 lab=vr}
T {Rb5: branch 5: conductance 2^5 units} 920 1095 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 1060 0 0 {name=Ng6a l=20n nfin=1}
C {lab_pin.sym} 1220 1030 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1220 1090 0 0 {name=l134 lab=g6}
C {lab_pin.sym} 1180 1060 0 0 {name=l135 lab=t6}
C {lab_pin.sym} 1220 1060 0 0 {name=l136 lab=vdd}
T {Ng6a: gate of switch 6: NAND of t6 and en, low to turn the branch on} 1250 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1500 1060 0 0 {name=Ng6b l=20n nfin=1}
C {lab_pin.sym} 1520 1030 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1520 1090 0 0 {name=l138 lab=g6}
C {lab_pin.sym} 1480 1060 0 0 {name=l139 lab=en}
C {lab_pin.sym} 1520 1060 0 0 {name=l140 lab=vdd}
T {Ng6b: NAND} 1550 1040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1800 1060 0 0 {name=Ng6c l=20n nfin=1}
C {lab_pin.sym} 1820 1030 0 0 {name=l141 lab=g6}
C {lab_pin.sym} 1820 1090 0 0 {name=l142 lab=h6}
C {lab_pin.sym} 1780 1060 0 0 {name=l143 lab=t6}
C {lab_pin.sym} 1820 1060 0 0 {name=l144 lab=vss}
T {Ng6c: NAND} 1850 1040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 2100 1060 0 0 {name=Ng6d l=20n nfin=1}
C {lab_pin.sym} 2120 1030 0 0 {name=l145 lab=h6}
C {lab_pin.sym} 2120 1090 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 2080 1060 0 0 {name=l147 lab=en}
C {lab_pin.sym} 2120 1060 0 0 {name=l148 lab=vss}
T {Ng6d: NAND} 2150 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 0 1300 0 0 {name=Ns6 l=20n nfin=64}
C {lab_pin.sym} 20 1270 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 20 1330 0 0 {name=l150 lab=d6}
C {lab_pin.sym} -20 1300 0 0 {name=l151 lab=g6}
C {lab_pin.sym} 20 1300 0 0 {name=l152 lab=vdd}
T {Ns6: switch 6: 64 fins, scaled with the branch, so every branch loses the same fraction and the steps stay binary} 50 1280 0 0 0.15 0.15 {}
C {res.sym} 300 1300 0 0 {name=Rb6 value=\{22.5k*rscale\}}
C {lab_pin.sym} 300 1270 0 0 {name=l153 lab=d6}
C {lab_pin.sym} 300 1330 0 0 {name=l154 lab=vr}
T {Rb6: branch 6: conductance 2^6 units} 320 1335 0 0 0.15 0.15 {}
T {Cw*: wire load {cwire} on every local net} 0 1620 0 0 0.2 0.2 {}
C {cap.sym} 0 1920 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 1890 0 0 {name=l155 lab=g0}
C {lab_pin.sym} 0 1950 0 0 {name=l156 lab=vss}
C {cap.sym} 100 1920 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 100 1890 0 0 {name=l157 lab=h0}
C {lab_pin.sym} 100 1950 0 0 {name=l158 lab=vss}
C {cap.sym} 200 1920 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 200 1890 0 0 {name=l159 lab=d0}
C {lab_pin.sym} 200 1950 0 0 {name=l160 lab=vss}
C {cap.sym} 300 1920 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 300 1890 0 0 {name=l161 lab=g1}
C {lab_pin.sym} 300 1950 0 0 {name=l162 lab=vss}
C {cap.sym} 400 1920 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 400 1890 0 0 {name=l163 lab=h1}
C {lab_pin.sym} 400 1950 0 0 {name=l164 lab=vss}
C {cap.sym} 500 1920 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 500 1890 0 0 {name=l165 lab=d1}
C {lab_pin.sym} 500 1950 0 0 {name=l166 lab=vss}
C {cap.sym} 600 1920 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 600 1890 0 0 {name=l167 lab=g2}
C {lab_pin.sym} 600 1950 0 0 {name=l168 lab=vss}
C {cap.sym} 700 1920 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 700 1890 0 0 {name=l169 lab=h2}
C {lab_pin.sym} 700 1950 0 0 {name=l170 lab=vss}
C {cap.sym} 800 1920 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 800 1890 0 0 {name=l171 lab=d2}
C {lab_pin.sym} 800 1950 0 0 {name=l172 lab=vss}
C {cap.sym} 900 1920 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 900 1890 0 0 {name=l173 lab=g3}
C {lab_pin.sym} 900 1950 0 0 {name=l174 lab=vss}
C {cap.sym} 1000 1920 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1000 1890 0 0 {name=l175 lab=h3}
C {lab_pin.sym} 1000 1950 0 0 {name=l176 lab=vss}
C {cap.sym} 1100 1920 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1100 1890 0 0 {name=l177 lab=d3}
C {lab_pin.sym} 1100 1950 0 0 {name=l178 lab=vss}
C {cap.sym} 1200 1920 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 1200 1890 0 0 {name=l179 lab=g4}
C {lab_pin.sym} 1200 1950 0 0 {name=l180 lab=vss}
C {cap.sym} 1300 1920 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 1300 1890 0 0 {name=l181 lab=h4}
C {lab_pin.sym} 1300 1950 0 0 {name=l182 lab=vss}
C {cap.sym} 1400 1920 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 1400 1890 0 0 {name=l183 lab=d4}
C {lab_pin.sym} 1400 1950 0 0 {name=l184 lab=vss}
C {cap.sym} 1500 1920 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 1500 1890 0 0 {name=l185 lab=g5}
C {lab_pin.sym} 1500 1950 0 0 {name=l186 lab=vss}
C {cap.sym} 0 2040 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 0 2010 0 0 {name=l187 lab=h5}
C {lab_pin.sym} 0 2070 0 0 {name=l188 lab=vss}
C {cap.sym} 100 2040 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 100 2010 0 0 {name=l189 lab=d5}
C {lab_pin.sym} 100 2070 0 0 {name=l190 lab=vss}
C {cap.sym} 200 2040 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 200 2010 0 0 {name=l191 lab=g6}
C {lab_pin.sym} 200 2070 0 0 {name=l192 lab=vss}
C {cap.sym} 300 2040 0 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 300 2010 0 0 {name=l193 lab=h6}
C {lab_pin.sym} 300 2070 0 0 {name=l194 lab=vss}
C {cap.sym} 400 2040 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} 400 2010 0 0 {name=l195 lab=d6}
C {lab_pin.sym} 400 2070 0 0 {name=l196 lab=vss}
