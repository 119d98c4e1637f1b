v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {centre: window comparator on vctrl} 0 -480 0 0 0.3 0.3 {}
T {In the upper comparator vctrl drives the output side's input, in the lower one the diode side's, so a high output means vctrl beyond its threshold in both. Nothing is clocked, so nothing kicks charge into vctrl.} 0 -450 0 0 0.15 0.15 {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=en}
C {opin.sym} -200 -280 0 0 {name=p5 lab=hi}
C {opin.sym} -200 -260 0 0 {name=p6 lab=lo}
C {res.sym} 0 100 0 0 {name=Rdt value=\{240k*rscale\}}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=vup}
T {Rdt: divider top: 24/70 of vdd, about 1 uA at 0.70 V} 20 135 0 0 0.15 0.15 {}
C {res.sym} 300 100 0 0 {name=Rdm value=\{40k*rscale\}}
C {lab_pin.sym} 300 70 0 0 {name=l3 lab=vup}
C {lab_pin.sym} 300 130 0 0 {name=l4 lab=vlo}
T {Rdm: divider middle: the dead band, 4/70 of vdd} 320 135 0 0 0.15 0.15 {}
C {res.sym} 600 100 0 0 {name=Rdb value=\{420k*rscale\}}
C {lab_pin.sym} 600 70 0 0 {name=l5 lab=vlo}
C {lab_pin.sym} 600 130 0 0 {name=l6 lab=dsw}
T {Rdb: divider bottom: 42/70 of vdd} 620 135 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 100 0 0 {name=Nds l=20n nfin=16}
C {lab_pin.sym} 920 70 0 0 {name=l7 lab=dsw}
C {lab_pin.sym} 920 130 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l9 lab=en}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=vss}
T {Nds: divider switch: 16 fins, about 0.1 % of Rdb, so the taps hold within 1 mV} 950 80 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 100 0 0 {name=Nh1 l=160n nfin=32}
C {lab_pin.sym} 1220 70 0 0 {name=l11 lab=ah}
C {lab_pin.sym} 1220 130 0 0 {name=l12 lab=th}
C {lab_pin.sym} 1180 100 0 0 {name=l13 lab=vup}
C {lab_pin.sym} 1220 100 0 0 {name=l14 lab=vss}
T {Nh1: input, diode side: 32 fins at 8 x L for offset (sigma 1.7 mV a device), weak inversion} 1250 80 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 100 0 0 {name=Nh2 l=160n nfin=32}
C {lab_pin.sym} 1520 70 0 0 {name=l15 lab=oh}
C {lab_pin.sym} 1520 130 0 0 {name=l16 lab=th}
C {lab_pin.sym} 1480 100 0 0 {name=l17 lab=vctrl}
C {lab_pin.sym} 1520 100 0 0 {name=l18 lab=vss}
T {Nh2: input, output side: as its pair} 1550 80 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 100 0 0 {name=Nh3 l=320n nfin=16}
C {lab_pin.sym} 1820 70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 130 0 0 {name=l20 lab=ah}
C {lab_pin.sym} 1780 100 0 0 {name=l21 lab=ah}
C {lab_pin.sym} 1820 100 0 0 {name=l22 lab=vdd}
T {Nh3: mirror diode: 16 fins at 16 x L for offset} 1850 80 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 100 0 0 {name=Nh4 l=320n nfin=16}
C {lab_pin.sym} 2120 70 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 130 0 0 {name=l24 lab=oh}
C {lab_pin.sym} 2080 100 0 0 {name=l25 lab=ah}
C {lab_pin.sym} 2120 100 0 0 {name=l26 lab=vdd}
T {Nh4: mirror output: as its diode} 2150 80 0 0 0.15 0.15 {}
C {res.sym} 0 340 0 0 {name=Rht value=\{250k*rscale\}}
C {lab_pin.sym} 0 310 0 0 {name=l27 lab=th}
C {lab_pin.sym} 0 370 0 0 {name=l28 lab=sh}
T {Rht: tail: a resistor, since the tail node sits at 0.18 to 0.28 V over the corners; about 1 uA} 20 375 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 340 0 0 {name=Nh5 l=20n nfin=2}
C {lab_pin.sym} 320 310 0 0 {name=l29 lab=sh}
C {lab_pin.sym} 320 370 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 280 340 0 0 {name=l31 lab=en}
C {lab_pin.sym} 320 340 0 0 {name=l32 lab=vss}
T {Nh5: tail switch} 350 320 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 340 0 0 {name=Nh6 l=320n nfin=8}
C {lab_pin.sym} 620 310 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 620 370 0 0 {name=l34 lab=ch}
C {lab_pin.sym} 580 340 0 0 {name=l35 lab=ah}
C {lab_pin.sym} 620 340 0 0 {name=l36 lab=vdd}
T {Nh6: second stage's replica: half the mirror, so its diode and load carry half a side's current} 650 320 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 340 0 0 {name=Nh7 l=160n nfin=4}
C {lab_pin.sym} 920 310 0 0 {name=l37 lab=ch}
C {lab_pin.sym} 920 370 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 880 340 0 0 {name=l39 lab=ch}
C {lab_pin.sym} 920 340 0 0 {name=l40 lab=vss}
T {Nh7: second stage's load diode} 950 320 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 340 0 0 {name=Nh8 l=320n nfin=8}
C {lab_pin.sym} 1220 310 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1220 370 0 0 {name=l42 lab=xh}
C {lab_pin.sym} 1180 340 0 0 {name=l43 lab=oh}
C {lab_pin.sym} 1220 340 0 0 {name=l44 lab=vdd}
T {Nh8: second stage: half the mirror, so it switches where the first stage's output equals the diode's voltage and the pair is balanced} 1250 320 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 340 0 0 {name=Nh9 l=160n nfin=4}
C {lab_pin.sym} 1520 310 0 0 {name=l45 lab=xh}
C {lab_pin.sym} 1520 370 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1480 340 0 0 {name=l47 lab=ch}
C {lab_pin.sym} 1520 340 0 0 {name=l48 lab=vss}
T {Nh9: second stage's load: as its diode} 1550 320 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 340 0 0 {name=Nh10 l=20n nfin=1}
C {lab_pin.sym} 1820 310 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1820 370 0 0 {name=l50 lab=yh}
C {lab_pin.sym} 1780 340 0 0 {name=l51 lab=xh}
C {lab_pin.sym} 1820 340 0 0 {name=l52 lab=vdd}
T {Nh10: enable gate (NAND with en)} 1850 320 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 340 0 0 {name=Nh11 l=20n nfin=1}
C {lab_pin.sym} 2120 310 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2120 370 0 0 {name=l54 lab=yh}
C {lab_pin.sym} 2080 340 0 0 {name=l55 lab=en}
C {lab_pin.sym} 2120 340 0 0 {name=l56 lab=vdd}
T {Nh11: enable gate} 2150 320 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 580 0 0 {name=Nh12 l=20n nfin=1}
C {lab_pin.sym} 20 550 0 0 {name=l57 lab=yh}
C {lab_pin.sym} 20 610 0 0 {name=l58 lab=mh}
C {lab_pin.sym} -20 580 0 0 {name=l59 lab=xh}
C {lab_pin.sym} 20 580 0 0 {name=l60 lab=vss}
T {Nh12: enable gate} 50 560 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 580 0 0 {name=Nh13 l=20n nfin=1}
C {lab_pin.sym} 320 550 0 0 {name=l61 lab=mh}
C {lab_pin.sym} 320 610 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 280 580 0 0 {name=l63 lab=en}
C {lab_pin.sym} 320 580 0 0 {name=l64 lab=vss}
T {Nh13: enable gate} 350 560 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 580 0 0 {name=Nh14 l=20n nfin=1}
C {lab_pin.sym} 620 550 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 620 610 0 0 {name=l66 lab=hi}
C {lab_pin.sym} 580 580 0 0 {name=l67 lab=yh}
C {lab_pin.sym} 620 580 0 0 {name=l68 lab=vdd}
T {Nh14: output inverter to the logic} 650 560 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 580 0 0 {name=Nh15 l=20n nfin=1}
C {lab_pin.sym} 920 550 0 0 {name=l69 lab=hi}
C {lab_pin.sym} 920 610 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 880 580 0 0 {name=l71 lab=yh}
C {lab_pin.sym} 920 580 0 0 {name=l72 lab=vss}
T {Nh15: output inverter} 950 560 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1200 580 0 0 {name=Nl1 l=160n nfin=32}
C {lab_pin.sym} 1220 550 0 0 {name=l73 lab=al}
C {lab_pin.sym} 1220 610 0 0 {name=l74 lab=tl}
C {lab_pin.sym} 1180 580 0 0 {name=l75 lab=vctrl}
C {lab_pin.sym} 1220 580 0 0 {name=l76 lab=vss}
T {Nl1: input, diode side: 32 fins at 8 x L for offset (sigma 1.7 mV a device), weak inversion} 1250 560 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 580 0 0 {name=Nl2 l=160n nfin=32}
C {lab_pin.sym} 1520 550 0 0 {name=l77 lab=ol}
C {lab_pin.sym} 1520 610 0 0 {name=l78 lab=tl}
C {lab_pin.sym} 1480 580 0 0 {name=l79 lab=vlo}
C {lab_pin.sym} 1520 580 0 0 {name=l80 lab=vss}
T {Nl2: input, output side: as its pair} 1550 560 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 580 0 0 {name=Nl3 l=320n nfin=16}
C {lab_pin.sym} 1820 550 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1820 610 0 0 {name=l82 lab=al}
C {lab_pin.sym} 1780 580 0 0 {name=l83 lab=al}
C {lab_pin.sym} 1820 580 0 0 {name=l84 lab=vdd}
T {Nl3: mirror diode: 16 fins at 16 x L for offset} 1850 560 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 580 0 0 {name=Nl4 l=320n nfin=16}
C {lab_pin.sym} 2120 550 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2120 610 0 0 {name=l86 lab=ol}
C {lab_pin.sym} 2080 580 0 0 {name=l87 lab=al}
C {lab_pin.sym} 2120 580 0 0 {name=l88 lab=vdd}
T {Nl4: mirror output: as its diode} 2150 560 0 0 0.15 0.15 {}
C {res.sym} 0 820 0 0 {name=Rlt value=\{250k*rscale\}}
C {lab_pin.sym} 0 790 0 0 {name=l89 lab=tl}
C {lab_pin.sym} 0 850 0 0 {name=l90 lab=sl}
T {Rlt: tail: a resistor, since the tail node sits at 0.18 to 0.28 V over the corners; about 1 uA} 20 855 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 820 0 0 {name=Nl5 l=20n nfin=2}
C {lab_pin.sym} 320 790 0 0 {name=l91 lab=sl}
C {lab_pin.sym} 320 850 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 280 820 0 0 {name=l93 lab=en}
C {lab_pin.sym} 320 820 0 0 {name=l94 lab=vss}
T {Nl5: tail switch} 350 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 820 0 0 {name=Nl6 l=320n nfin=8}
C {lab_pin.sym} 620 790 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 620 850 0 0 {name=l96 lab=cl}
C {lab_pin.sym} 580 820 0 0 {name=l97 lab=al}
C {lab_pin.sym} 620 820 0 0 {name=l98 lab=vdd}
T {Nl6: second stage's replica: half the mirror, so its diode and load carry half a side's current} 650 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 820 0 0 {name=Nl7 l=160n nfin=4}
C {lab_pin.sym} 920 790 0 0 {name=l99 lab=cl}
C {lab_pin.sym} 920 850 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 880 820 0 0 {name=l101 lab=cl}
C {lab_pin.sym} 920 820 0 0 {name=l102 lab=vss}
T {Nl7: second stage's load diode} 950 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1200 820 0 0 {name=Nl8 l=320n nfin=8}
C {lab_pin.sym} 1220 790 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1220 850 0 0 {name=l104 lab=xl}
C {lab_pin.sym} 1180 820 0 0 {name=l105 lab=ol}
C {lab_pin.sym} 1220 820 0 0 {name=l106 lab=vdd}
T {Nl8: second stage: half the mirror, so it switches where the first stage's output equals the diode's voltage and the pair is balanced} 1250 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 820 0 0 {name=Nl9 l=160n nfin=4}
C {lab_pin.sym} 1520 790 0 0 {name=l107 lab=xl}
C {lab_pin.sym} 1520 850 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1480 820 0 0 {name=l109 lab=cl}
C {lab_pin.sym} 1520 820 0 0 {name=l110 lab=vss}
T {Nl9: second stage's load: as its diode} 1550 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 820 0 0 {name=Nl10 l=20n nfin=1}
C {lab_pin.sym} 1820 790 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 850 0 0 {name=l112 lab=yl}
C {lab_pin.sym} 1780 820 0 0 {name=l113 lab=xl}
C {lab_pin.sym} 1820 820 0 0 {name=l114 lab=vdd}
T {Nl10: enable gate (NAND with en)} 1850 800 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2100 820 0 0 {name=Nl11 l=20n nfin=1}
C {lab_pin.sym} 2120 790 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2120 850 0 0 {name=l116 lab=yl}
C {lab_pin.sym} 2080 820 0 0 {name=l117 lab=en}
C {lab_pin.sym} 2120 820 0 0 {name=l118 lab=vdd}
T {Nl11: enable gate} 2150 800 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 1060 0 0 {name=Nl12 l=20n nfin=1}
C {lab_pin.sym} 20 1030 0 0 {name=l119 lab=yl}
C {lab_pin.sym} 20 1090 0 0 {name=l120 lab=ml}
C {lab_pin.sym} -20 1060 0 0 {name=l121 lab=xl}
C {lab_pin.sym} 20 1060 0 0 {name=l122 lab=vss}
T {Nl12: enable gate} 50 1040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 1060 0 0 {name=Nl13 l=20n nfin=1}
C {lab_pin.sym} 320 1030 0 0 {name=l123 lab=ml}
C {lab_pin.sym} 320 1090 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 280 1060 0 0 {name=l125 lab=en}
C {lab_pin.sym} 320 1060 0 0 {name=l126 lab=vss}
T {Nl13: enable gate} 350 1040 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 1060 0 0 {name=Nl14 l=20n nfin=1}
C {lab_pin.sym} 620 1030 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 620 1090 0 0 {name=l128 lab=lo}
C {lab_pin.sym} 580 1060 0 0 {name=l129 lab=yl}
C {lab_pin.sym} 620 1060 0 0 {name=l130 lab=vdd}
T {Nl14: output inverter to the logic} 650 1040 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 1060 0 0 {name=Nl15 l=20n nfin=1}
C {lab_pin.sym} 920 1030 0 0 {name=l131 lab=lo}
C {lab_pin.sym} 920 1090 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 880 1060 0 0 {name=l133 lab=yl}
C {lab_pin.sym} 920 1060 0 0 {name=l134 lab=vss}
T {Nl15: output inverter} 950 1040 0 0 0.15 0.15 {}
T {Cw*: wire load {cwire} on every local net} 0 1380 0 0 0.2 0.2 {}
C {cap.sym} 0 1680 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 1650 0 0 {name=l135 lab=vup}
C {lab_pin.sym} 0 1710 0 0 {name=l136 lab=vss}
C {cap.sym} 100 1680 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 100 1650 0 0 {name=l137 lab=vlo}
C {lab_pin.sym} 100 1710 0 0 {name=l138 lab=vss}
C {cap.sym} 200 1680 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 200 1650 0 0 {name=l139 lab=dsw}
C {lab_pin.sym} 200 1710 0 0 {name=l140 lab=vss}
C {cap.sym} 300 1680 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 300 1650 0 0 {name=l141 lab=ah}
C {lab_pin.sym} 300 1710 0 0 {name=l142 lab=vss}
C {cap.sym} 400 1680 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 400 1650 0 0 {name=l143 lab=th}
C {lab_pin.sym} 400 1710 0 0 {name=l144 lab=vss}
C {cap.sym} 500 1680 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 500 1650 0 0 {name=l145 lab=oh}
C {lab_pin.sym} 500 1710 0 0 {name=l146 lab=vss}
C {cap.sym} 600 1680 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 600 1650 0 0 {name=l147 lab=sh}
C {lab_pin.sym} 600 1710 0 0 {name=l148 lab=vss}
C {cap.sym} 700 1680 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 700 1650 0 0 {name=l149 lab=ch}
C {lab_pin.sym} 700 1710 0 0 {name=l150 lab=vss}
C {cap.sym} 800 1680 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 800 1650 0 0 {name=l151 lab=xh}
C {lab_pin.sym} 800 1710 0 0 {name=l152 lab=vss}
C {cap.sym} 900 1680 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 900 1650 0 0 {name=l153 lab=yh}
C {lab_pin.sym} 900 1710 0 0 {name=l154 lab=vss}
C {cap.sym} 1000 1680 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1000 1650 0 0 {name=l155 lab=mh}
C {lab_pin.sym} 1000 1710 0 0 {name=l156 lab=vss}
C {cap.sym} 1100 1680 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1100 1650 0 0 {name=l157 lab=al}
C {lab_pin.sym} 1100 1710 0 0 {name=l158 lab=vss}
C {cap.sym} 1200 1680 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 1200 1650 0 0 {name=l159 lab=tl}
C {lab_pin.sym} 1200 1710 0 0 {name=l160 lab=vss}
C {cap.sym} 1300 1680 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 1300 1650 0 0 {name=l161 lab=ol}
C {lab_pin.sym} 1300 1710 0 0 {name=l162 lab=vss}
C {cap.sym} 1400 1680 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 1400 1650 0 0 {name=l163 lab=sl}
C {lab_pin.sym} 1400 1710 0 0 {name=l164 lab=vss}
C {cap.sym} 1500 1680 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 1500 1650 0 0 {name=l165 lab=cl}
C {lab_pin.sym} 1500 1710 0 0 {name=l166 lab=vss}
C {cap.sym} 0 1800 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 0 1770 0 0 {name=l167 lab=xl}
C {lab_pin.sym} 0 1830 0 0 {name=l168 lab=vss}
C {cap.sym} 100 1800 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 100 1770 0 0 {name=l169 lab=yl}
C {lab_pin.sym} 100 1830 0 0 {name=l170 lab=vss}
C {cap.sym} 200 1800 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 200 1770 0 0 {name=l171 lab=ml}
C {lab_pin.sym} 200 1830 0 0 {name=l172 lab=vss}
