v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi: V-to-I delay control with a 3-bit band DAC. A fixed leg (resistor into a saturated NMOS diode, about 80 % of the band current) and a source-degenerated tuning leg driven by vctrl (about a quarter of the band current across the control window) sum in a PMOS diode. Its mirror has a base leg and seven legs that b[2:0], thermometer-decoded here in transistors, switch on in ratio about 1.19 in current (1.14 in frequency), so both legs scale together and every band tunes by the same fraction. The sum drives the vbn diode (ring tails) and, through a 1:1 NMOS mirror, the vbp diode (ring heads). A cascode biased at a fixed fraction of vdd clamps the tuning leg above the window. A small degenerated PMOS on vctrl adds its falling current to the sum: it gives slope at the window bottom, where the NMOS is near threshold, and fades above the middle, so the local gain stays within a few % of the secant. en low removes the supply of both legs and pulls vbn to vss and vbp to vdd. L = 40 nm in every mirror and leg (flicker).} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=b0}
C {ipin.sym} -200 -280 0 0 {name=p5 lab=b1}
C {ipin.sym} -200 -260 0 0 {name=p6 lab=b2}
C {ipin.sym} -200 -240 0 0 {name=p7 lab=en}
C {opin.sym} -200 -220 0 0 {name=p8 lab=vbn}
C {opin.sym} -200 -200 0 0 {name=p9 lab=vbp}
C {pmos_lvt.sym} 0 -200 0 0 {name=Npi l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {Npi: enable inverter, minimum: it only drives three gates} 70 -220 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 0 -80 0 0 {name=Nni l=20n nfin=2}
C {lab_pin.sym} 20 -110 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 20 -50 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -80 0 0 {name=l7 lab=en}
C {lab_pin.sym} 20 -80 0 0 {name=l8 lab=vss}
T {Nni: enable inverter} 70 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 -200 0 0 {name=Npe l=20n nfin=8}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l10 lab=vde}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
T {Npe: supply switch of the fixed leg and the clamp divider: 8 fins keep its drop under 1 mV at 15 uA} 370 -220 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 300 -80 0 0 {name=Nenn l=20n nfin=2}
C {lab_pin.sym} 320 -110 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 320 -50 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 -80 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 320 -80 0 0 {name=l16 lab=vss}
T {Nenn: holds vbn at vss (ring tails off) while en is low} 370 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 600 -200 0 0 {name=Nenp l=20n nfin=2}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 580 -200 0 0 {name=l19 lab=en}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vdd}
T {Nenp: holds vbp at vdd (ring heads off) while en is low} 670 -220 0 0 0.15 0.15 {}
C {res.sym} 900 -200 0 0 {name=Rf value=\{40k*rscale\}}
C {lab_pin.sym} 900 -230 0 0 {name=l21 lab=vde}
C {lab_pin.sym} 900 -170 0 0 {name=l22 lab=nf}
T {Rf: fixed leg: (vdd - Vgs)/Rf, about 10 uA, 80 % of the sum at the window's middle} 920 -165 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 900 -80 0 0 {name=Nfd l=40n nfin=8}
C {lab_pin.sym} 920 -110 0 0 {name=l23 lab=nf}
C {lab_pin.sym} 920 -50 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 880 -80 0 0 {name=l25 lab=nf}
C {lab_pin.sym} 920 -80 0 0 {name=l26 lab=vss}
T {Nfd: fixed leg's saturated NMOS (diode); 2L for flicker} 970 -100 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1100 -80 0 0 {name=Nfm l=40n nfin=8}
C {lab_pin.sym} 1120 -110 0 0 {name=l27 lab=nsum}
C {lab_pin.sym} 1120 -50 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1080 -80 0 0 {name=l29 lab=nf}
C {lab_pin.sym} 1120 -80 0 0 {name=l30 lab=vss}
T {Nfm: 1:1 mirror of Nfd into the summing diode} 1170 -100 0 0 0.15 0.15 {}
C {res.sym} 1300 -200 0 0 {name=Rc1 value=\{20k*rscale\}}
C {lab_pin.sym} 1300 -230 0 0 {name=l31 lab=vde}
C {lab_pin.sym} 1300 -170 0 0 {name=l32 lab=vcl}
T {Rc1: clamp divider: vcl is a fixed fraction of vdd, 0.973, about 0.1 V above the window top at ss} 1320 -165 0 0 0.15 0.15 {}
C {res.sym} 1300 -80 0 0 {name=Rc2 value=\{720k*rscale\}}
C {lab_pin.sym} 1300 -110 0 0 {name=l33 lab=vcl}
C {lab_pin.sym} 1300 -50 0 0 {name=l34 lab=vss}
T {Rc2: clamp divider, lower arm} 1320 -45 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 -200 0 0 {name=Ncl l=40n nfin=6}
C {lab_pin.sym} 1520 -230 0 0 {name=l35 lab=nsum}
C {lab_pin.sym} 1520 -170 0 0 {name=l36 lab=ntc}
C {lab_pin.sym} 1480 -200 0 0 {name=l37 lab=vcl}
C {lab_pin.sym} 1520 -200 0 0 {name=l38 lab=vss}
T {Ncl: tuning leg cascode, 3 x the tuning device so its Vgs is lower: passes the leg's current inside the window and, once vctrl nears vcl, holds the leg's drain so its current stops rising (clamp about 10 % above the window top)} 1570 -220 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 1500 -80 0 0 {name=Ntl l=40n nfin=2}
C {lab_pin.sym} 1520 -110 0 0 {name=l39 lab=ntc}
C {lab_pin.sym} 1520 -50 0 0 {name=l40 lab=nts}
C {lab_pin.sym} 1480 -80 0 0 {name=l41 lab=vctrl}
C {lab_pin.sym} 1520 -80 0 0 {name=l42 lab=vss}
T {Ntl: tuning device: few fins so that it keeps 50 mV overdrive at the window bottom at every corner; 2L for flicker} 1570 -100 0 0 0.15 0.15 {}
C {res.sym} 1500 40 0 0 {name=Rt value=\{30k*rscale\}}
C {lab_pin.sym} 1500 10 0 0 {name=l43 lab=nts}
C {lab_pin.sym} 1500 70 0 0 {name=l44 lab=vss}
T {Rt: source degeneration: about a quarter of the band current across the window, and a near-constant slope} 1520 75 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1700 40 0 0 {name=Ncp l=40n nfin=1}
C {lab_pin.sym} 1720 10 0 0 {name=l45 lab=ncps}
C {lab_pin.sym} 1720 70 0 0 {name=l46 lab=nsum}
C {lab_pin.sym} 1680 40 0 0 {name=l47 lab=vctrl}
C {lab_pin.sym} 1720 40 0 0 {name=l48 lab=vdd}
T {Ncp: tuning leg's complement: a degenerated PMOS whose falling current adds to the sum, giving slope at the window bottom where the NMOS is near threshold} 1770 20 0 0 0.15 0.15 {}
C {res.sym} 1700 -80 0 0 {name=Rp value=\{300k*rscale\}}
C {lab_pin.sym} 1700 -110 0 0 {name=l49 lab=vde}
C {lab_pin.sym} 1700 -50 0 0 {name=l50 lab=ncps}
T {Rp: degeneration of the complementary device} 1720 -45 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1800 -200 0 0 {name=Nps l=40n nfin=32}
C {lab_pin.sym} 1820 -230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1820 -170 0 0 {name=l52 lab=nsum}
C {lab_pin.sym} 1780 -200 0 0 {name=l53 lab=nsum}
C {lab_pin.sym} 1820 -200 0 0 {name=l54 lab=vdd}
T {Nps: summing PMOS diode, reference of the band DAC; 2L for flicker} 1870 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2000 -200 0 0 {name=Npb0 l=40n nfin=32}
C {lab_pin.sym} 2020 -230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 -170 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1980 -200 0 0 {name=l57 lab=nsum}
C {lab_pin.sym} 2020 -200 0 0 {name=l58 lab=vdd}
T {Npb0: base leg (band 0), equal to the summing diode} 2070 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2200 -200 0 0 {name=Npl1 l=40n nfin=6}
C {lab_pin.sym} 2220 -230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2220 -170 0 0 {name=l60 lab=nl1}
C {lab_pin.sym} 2180 -200 0 0 {name=l61 lab=nsum}
C {lab_pin.sym} 2220 -200 0 0 {name=l62 lab=vdd}
T {Npl1: band leg 1: 6 fins, the step to band 1 (ratio about 1.19 in current)} 2270 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2200 -80 0 0 {name=Nsw1 l=20n nfin=8}
C {lab_pin.sym} 2220 -110 0 0 {name=l63 lab=nl1}
C {lab_pin.sym} 2220 -50 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 2180 -80 0 0 {name=l65 lab=t1b}
C {lab_pin.sym} 2220 -80 0 0 {name=l66 lab=vdd}
T {Nsw1: leg switch, on when the thermometer bit is high} 2270 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 -200 0 0 {name=Npl2 l=40n nfin=7}
C {lab_pin.sym} 2520 -230 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2520 -170 0 0 {name=l68 lab=nl2}
C {lab_pin.sym} 2480 -200 0 0 {name=l69 lab=nsum}
C {lab_pin.sym} 2520 -200 0 0 {name=l70 lab=vdd}
T {Npl2: band leg 2: 7 fins, the step to band 2 (ratio about 1.19 in current)} 2570 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2500 -80 0 0 {name=Nsw2 l=20n nfin=8}
C {lab_pin.sym} 2520 -110 0 0 {name=l71 lab=nl2}
C {lab_pin.sym} 2520 -50 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 2480 -80 0 0 {name=l73 lab=t2b}
C {lab_pin.sym} 2520 -80 0 0 {name=l74 lab=vdd}
T {Nsw2: leg switch, on when the thermometer bit is high} 2570 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 -200 0 0 {name=Npl3 l=40n nfin=9}
C {lab_pin.sym} 2820 -230 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2820 -170 0 0 {name=l76 lab=nl3}
C {lab_pin.sym} 2780 -200 0 0 {name=l77 lab=nsum}
C {lab_pin.sym} 2820 -200 0 0 {name=l78 lab=vdd}
T {Npl3: band leg 3: 9 fins, the step to band 3 (ratio about 1.19 in current)} 2870 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 2800 -80 0 0 {name=Nsw3 l=20n nfin=8}
C {lab_pin.sym} 2820 -110 0 0 {name=l79 lab=nl3}
C {lab_pin.sym} 2820 -50 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 2780 -80 0 0 {name=l81 lab=t3b}
C {lab_pin.sym} 2820 -80 0 0 {name=l82 lab=vdd}
T {Nsw3: leg switch, on when the thermometer bit is high} 2870 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3100 -200 0 0 {name=Npl4 l=40n nfin=10}
C {lab_pin.sym} 3120 -230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 3120 -170 0 0 {name=l84 lab=nl4}
C {lab_pin.sym} 3080 -200 0 0 {name=l85 lab=nsum}
C {lab_pin.sym} 3120 -200 0 0 {name=l86 lab=vdd}
T {Npl4: band leg 4: 10 fins, the step to band 4 (ratio about 1.19 in current)} 3170 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3100 -80 0 0 {name=Nsw4 l=20n nfin=8}
C {lab_pin.sym} 3120 -110 0 0 {name=l87 lab=nl4}
C {lab_pin.sym} 3120 -50 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 3080 -80 0 0 {name=l89 lab=t4b}
C {lab_pin.sym} 3120 -80 0 0 {name=l90 lab=vdd}
T {Nsw4: leg switch, on when the thermometer bit is high} 3170 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3400 -200 0 0 {name=Npl5 l=40n nfin=12}
C {lab_pin.sym} 3420 -230 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3420 -170 0 0 {name=l92 lab=nl5}
C {lab_pin.sym} 3380 -200 0 0 {name=l93 lab=nsum}
C {lab_pin.sym} 3420 -200 0 0 {name=l94 lab=vdd}
T {Npl5: band leg 5: 12 fins, the step to band 5 (ratio about 1.19 in current)} 3470 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3400 -80 0 0 {name=Nsw5 l=20n nfin=8}
C {lab_pin.sym} 3420 -110 0 0 {name=l95 lab=nl5}
C {lab_pin.sym} 3420 -50 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 3380 -80 0 0 {name=l97 lab=t5b}
C {lab_pin.sym} 3420 -80 0 0 {name=l98 lab=vdd}
T {Nsw5: leg switch, on when the thermometer bit is high} 3470 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3700 -200 0 0 {name=Npl6 l=40n nfin=15}
C {lab_pin.sym} 3720 -230 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 3720 -170 0 0 {name=l100 lab=nl6}
C {lab_pin.sym} 3680 -200 0 0 {name=l101 lab=nsum}
C {lab_pin.sym} 3720 -200 0 0 {name=l102 lab=vdd}
T {Npl6: band leg 6: 15 fins, the step to band 6 (ratio about 1.19 in current)} 3770 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 3700 -80 0 0 {name=Nsw6 l=20n nfin=8}
C {lab_pin.sym} 3720 -110 0 0 {name=l103 lab=nl6}
C {lab_pin.sym} 3720 -50 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 3680 -80 0 0 {name=l105 lab=t6b}
C {lab_pin.sym} 3720 -80 0 0 {name=l106 lab=vdd}
T {Nsw6: leg switch, on when the thermometer bit is high} 3770 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 4000 -200 0 0 {name=Npl7 l=40n nfin=17}
C {lab_pin.sym} 4020 -230 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 4020 -170 0 0 {name=l108 lab=nl7}
C {lab_pin.sym} 3980 -200 0 0 {name=l109 lab=nsum}
C {lab_pin.sym} 4020 -200 0 0 {name=l110 lab=vdd}
T {Npl7: band leg 7: 17 fins, the step to band 7 (ratio about 1.19 in current)} 4070 -220 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 4000 -80 0 0 {name=Nsw7 l=20n nfin=8}
C {lab_pin.sym} 4020 -110 0 0 {name=l111 lab=nl7}
C {lab_pin.sym} 4020 -50 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 3980 -80 0 0 {name=l113 lab=t7b}
C {lab_pin.sym} 4020 -80 0 0 {name=l114 lab=vdd}
T {Nsw7: leg switch, on when the thermometer bit is high} 4070 -100 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 4300 -80 0 0 {name=Nbn l=40n nfin=16}
C {lab_pin.sym} 4320 -110 0 0 {name=l115 lab=vbn}
C {lab_pin.sym} 4320 -50 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 4280 -80 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 4320 -80 0 0 {name=l118 lab=vss}
T {Nbn: vbn diode: the ring's tails (64 fins) carry 4 x this band current; 2L for flicker} 4370 -100 0 0 0.15 0.15 {}
C {nmos_lvt.sym} 4600 -80 0 0 {name=Nbm l=40n nfin=16}
C {lab_pin.sym} 4620 -110 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} 4620 -50 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 4580 -80 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 4620 -80 0 0 {name=l122 lab=vss}
T {Nbm: 1:1 copy of the band current into the vbp diode} 4670 -100 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 4600 -200 0 0 {name=Nbp l=40n nfin=48}
C {lab_pin.sym} 4620 -230 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 4620 -170 0 0 {name=l124 lab=vbp}
C {lab_pin.sym} 4580 -200 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 4620 -200 0 0 {name=l126 lab=vdd}
T {Nbp: vbp diode: the ring's heads (192 fins) carry 4 x the band current; 2L for flicker} 4670 -220 0 0 0.15 0.15 {}
T {Thermometer decoder of b[2:0] (static CMOS, 2-fin devices: it switches only when the band changes); tNb is low when band >= N} 0 300 0 0 0.2 0.2 {}
C {pmos_lvt.sym} 0 400 0 0 {name=Nd1pa l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l128 lab=d1a}
C {lab_pin.sym} -20 400 0 0 {name=l129 lab=b2}
C {lab_pin.sym} 20 400 0 0 {name=l130 lab=vdd}
C {pmos_lvt.sym} 0 520 0 0 {name=Nd1pb l=20n nfin=2}
C {lab_pin.sym} 20 490 0 0 {name=l131 lab=d1a}
C {lab_pin.sym} 20 550 0 0 {name=l132 lab=d1b}
C {lab_pin.sym} -20 520 0 0 {name=l133 lab=b1}
C {lab_pin.sym} 20 520 0 0 {name=l134 lab=vdd}
C {pmos_lvt.sym} 0 640 0 0 {name=Nd1pc l=20n nfin=2}
C {lab_pin.sym} 20 610 0 0 {name=l135 lab=d1b}
C {lab_pin.sym} 20 670 0 0 {name=l136 lab=t1b}
C {lab_pin.sym} -20 640 0 0 {name=l137 lab=b0}
C {lab_pin.sym} 20 640 0 0 {name=l138 lab=vdd}
C {nmos_lvt.sym} 200 400 0 0 {name=Nd1na l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l139 lab=t1b}
C {lab_pin.sym} 220 430 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l141 lab=b0}
C {lab_pin.sym} 220 400 0 0 {name=l142 lab=vss}
C {nmos_lvt.sym} 200 520 0 0 {name=Nd1nb l=20n nfin=2}
C {lab_pin.sym} 220 490 0 0 {name=l143 lab=t1b}
C {lab_pin.sym} 220 550 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 180 520 0 0 {name=l145 lab=b1}
C {lab_pin.sym} 220 520 0 0 {name=l146 lab=vss}
C {nmos_lvt.sym} 200 640 0 0 {name=Nd1nc l=20n nfin=2}
C {lab_pin.sym} 220 610 0 0 {name=l147 lab=t1b}
C {lab_pin.sym} 220 670 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 180 640 0 0 {name=l149 lab=b2}
C {lab_pin.sym} 220 640 0 0 {name=l150 lab=vss}
C {pmos_lvt.sym} 400 400 0 0 {name=Nd2pa l=20n nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l152 lab=d2a}
C {lab_pin.sym} 380 400 0 0 {name=l153 lab=b2}
C {lab_pin.sym} 420 400 0 0 {name=l154 lab=vdd}
C {pmos_lvt.sym} 400 520 0 0 {name=Nd2pb l=20n nfin=2}
C {lab_pin.sym} 420 490 0 0 {name=l155 lab=d2a}
C {lab_pin.sym} 420 550 0 0 {name=l156 lab=t2b}
C {lab_pin.sym} 380 520 0 0 {name=l157 lab=b1}
C {lab_pin.sym} 420 520 0 0 {name=l158 lab=vdd}
C {nmos_lvt.sym} 600 400 0 0 {name=Nd2na l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l159 lab=t2b}
C {lab_pin.sym} 620 430 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l161 lab=b1}
C {lab_pin.sym} 620 400 0 0 {name=l162 lab=vss}
C {nmos_lvt.sym} 600 520 0 0 {name=Nd2nb l=20n nfin=2}
C {lab_pin.sym} 620 490 0 0 {name=l163 lab=t2b}
C {lab_pin.sym} 620 550 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 580 520 0 0 {name=l165 lab=b2}
C {lab_pin.sym} 620 520 0 0 {name=l166 lab=vss}
C {pmos_lvt.sym} 800 400 0 0 {name=Nd3pa l=20n nfin=2}
C {lab_pin.sym} 820 370 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 820 430 0 0 {name=l168 lab=d3a}
C {lab_pin.sym} 780 400 0 0 {name=l169 lab=b2}
C {lab_pin.sym} 820 400 0 0 {name=l170 lab=vdd}
C {pmos_lvt.sym} 800 520 0 0 {name=Nd3pb l=20n nfin=2}
C {lab_pin.sym} 820 490 0 0 {name=l171 lab=d3a}
C {lab_pin.sym} 820 550 0 0 {name=l172 lab=t3b}
C {lab_pin.sym} 780 520 0 0 {name=l173 lab=b1}
C {lab_pin.sym} 820 520 0 0 {name=l174 lab=vdd}
C {pmos_lvt.sym} 800 640 0 0 {name=Nd3pc l=20n nfin=2}
C {lab_pin.sym} 820 610 0 0 {name=l175 lab=d3a}
C {lab_pin.sym} 820 670 0 0 {name=l176 lab=t3b}
C {lab_pin.sym} 780 640 0 0 {name=l177 lab=b0}
C {lab_pin.sym} 820 640 0 0 {name=l178 lab=vdd}
C {nmos_lvt.sym} 1000 400 0 0 {name=Nd3na l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l179 lab=t3b}
C {lab_pin.sym} 1020 430 0 0 {name=l180 lab=d3n}
C {lab_pin.sym} 980 400 0 0 {name=l181 lab=b1}
C {lab_pin.sym} 1020 400 0 0 {name=l182 lab=vss}
C {nmos_lvt.sym} 1000 520 0 0 {name=Nd3nb l=20n nfin=2}
C {lab_pin.sym} 1020 490 0 0 {name=l183 lab=d3n}
C {lab_pin.sym} 1020 550 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l185 lab=b0}
C {lab_pin.sym} 1020 520 0 0 {name=l186 lab=vss}
C {nmos_lvt.sym} 1000 640 0 0 {name=Nd3nc l=20n nfin=2}
C {lab_pin.sym} 1020 610 0 0 {name=l187 lab=t3b}
C {lab_pin.sym} 1020 670 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 980 640 0 0 {name=l189 lab=b2}
C {lab_pin.sym} 1020 640 0 0 {name=l190 lab=vss}
C {pmos_lvt.sym} 1200 400 0 0 {name=Nd4p l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l192 lab=t4b}
C {lab_pin.sym} 1180 400 0 0 {name=l193 lab=b2}
C {lab_pin.sym} 1220 400 0 0 {name=l194 lab=vdd}
C {nmos_lvt.sym} 1200 520 0 0 {name=Nd4n l=20n nfin=2}
C {lab_pin.sym} 1220 490 0 0 {name=l195 lab=t4b}
C {lab_pin.sym} 1220 550 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 1180 520 0 0 {name=l197 lab=b2}
C {lab_pin.sym} 1220 520 0 0 {name=l198 lab=vss}
C {pmos_lvt.sym} 1400 400 0 0 {name=Nd5pa l=20n nfin=2}
C {lab_pin.sym} 1420 370 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1420 430 0 0 {name=l200 lab=t5b}
C {lab_pin.sym} 1380 400 0 0 {name=l201 lab=b2}
C {lab_pin.sym} 1420 400 0 0 {name=l202 lab=vdd}
C {pmos_lvt.sym} 1400 520 0 0 {name=Nd5pb l=20n nfin=2}
C {lab_pin.sym} 1420 490 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1420 550 0 0 {name=l204 lab=d5p}
C {lab_pin.sym} 1380 520 0 0 {name=l205 lab=b1}
C {lab_pin.sym} 1420 520 0 0 {name=l206 lab=vdd}
C {pmos_lvt.sym} 1400 640 0 0 {name=Nd5pc l=20n nfin=2}
C {lab_pin.sym} 1420 610 0 0 {name=l207 lab=d5p}
C {lab_pin.sym} 1420 670 0 0 {name=l208 lab=t5b}
C {lab_pin.sym} 1380 640 0 0 {name=l209 lab=b0}
C {lab_pin.sym} 1420 640 0 0 {name=l210 lab=vdd}
C {nmos_lvt.sym} 1600 400 0 0 {name=Nd5na l=20n nfin=2}
C {lab_pin.sym} 1620 370 0 0 {name=l211 lab=t5b}
C {lab_pin.sym} 1620 430 0 0 {name=l212 lab=d5n}
C {lab_pin.sym} 1580 400 0 0 {name=l213 lab=b2}
C {lab_pin.sym} 1620 400 0 0 {name=l214 lab=vss}
C {nmos_lvt.sym} 1600 520 0 0 {name=Nd5nb l=20n nfin=2}
C {lab_pin.sym} 1620 490 0 0 {name=l215 lab=d5n}
C {lab_pin.sym} 1620 550 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 1580 520 0 0 {name=l217 lab=b1}
C {lab_pin.sym} 1620 520 0 0 {name=l218 lab=vss}
C {nmos_lvt.sym} 1600 640 0 0 {name=Nd5nc l=20n nfin=2}
C {lab_pin.sym} 1620 610 0 0 {name=l219 lab=d5n}
C {lab_pin.sym} 1620 670 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 1580 640 0 0 {name=l221 lab=b0}
C {lab_pin.sym} 1620 640 0 0 {name=l222 lab=vss}
C {pmos_lvt.sym} 1800 400 0 0 {name=Nd6pa l=20n nfin=2}
C {lab_pin.sym} 1820 370 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1820 430 0 0 {name=l224 lab=t6b}
C {lab_pin.sym} 1780 400 0 0 {name=l225 lab=b2}
C {lab_pin.sym} 1820 400 0 0 {name=l226 lab=vdd}
C {pmos_lvt.sym} 1800 520 0 0 {name=Nd6pb l=20n nfin=2}
C {lab_pin.sym} 1820 490 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1820 550 0 0 {name=l228 lab=t6b}
C {lab_pin.sym} 1780 520 0 0 {name=l229 lab=b1}
C {lab_pin.sym} 1820 520 0 0 {name=l230 lab=vdd}
C {nmos_lvt.sym} 2000 400 0 0 {name=Nd6na l=20n nfin=2}
C {lab_pin.sym} 2020 370 0 0 {name=l231 lab=t6b}
C {lab_pin.sym} 2020 430 0 0 {name=l232 lab=d6n}
C {lab_pin.sym} 1980 400 0 0 {name=l233 lab=b2}
C {lab_pin.sym} 2020 400 0 0 {name=l234 lab=vss}
C {nmos_lvt.sym} 2000 520 0 0 {name=Nd6nb l=20n nfin=2}
C {lab_pin.sym} 2020 490 0 0 {name=l235 lab=d6n}
C {lab_pin.sym} 2020 550 0 0 {name=l236 lab=vss}
C {lab_pin.sym} 1980 520 0 0 {name=l237 lab=b1}
C {lab_pin.sym} 2020 520 0 0 {name=l238 lab=vss}
C {pmos_lvt.sym} 2200 400 0 0 {name=Nd7pa l=20n nfin=2}
C {lab_pin.sym} 2220 370 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2220 430 0 0 {name=l240 lab=t7b}
C {lab_pin.sym} 2180 400 0 0 {name=l241 lab=b2}
C {lab_pin.sym} 2220 400 0 0 {name=l242 lab=vdd}
C {pmos_lvt.sym} 2200 520 0 0 {name=Nd7pb l=20n nfin=2}
C {lab_pin.sym} 2220 490 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2220 550 0 0 {name=l244 lab=t7b}
C {lab_pin.sym} 2180 520 0 0 {name=l245 lab=b1}
C {lab_pin.sym} 2220 520 0 0 {name=l246 lab=vdd}
C {pmos_lvt.sym} 2200 640 0 0 {name=Nd7pc l=20n nfin=2}
C {lab_pin.sym} 2220 610 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2220 670 0 0 {name=l248 lab=t7b}
C {lab_pin.sym} 2180 640 0 0 {name=l249 lab=b0}
C {lab_pin.sym} 2220 640 0 0 {name=l250 lab=vdd}
C {nmos_lvt.sym} 2400 400 0 0 {name=Nd7na l=20n nfin=2}
C {lab_pin.sym} 2420 370 0 0 {name=l251 lab=t7b}
C {lab_pin.sym} 2420 430 0 0 {name=l252 lab=d7a}
C {lab_pin.sym} 2380 400 0 0 {name=l253 lab=b2}
C {lab_pin.sym} 2420 400 0 0 {name=l254 lab=vss}
C {nmos_lvt.sym} 2400 520 0 0 {name=Nd7nb l=20n nfin=2}
C {lab_pin.sym} 2420 490 0 0 {name=l255 lab=d7a}
C {lab_pin.sym} 2420 550 0 0 {name=l256 lab=d7b}
C {lab_pin.sym} 2380 520 0 0 {name=l257 lab=b1}
C {lab_pin.sym} 2420 520 0 0 {name=l258 lab=vss}
C {nmos_lvt.sym} 2400 640 0 0 {name=Nd7nc l=20n nfin=2}
C {lab_pin.sym} 2420 610 0 0 {name=l259 lab=d7b}
C {lab_pin.sym} 2420 670 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 2380 640 0 0 {name=l261 lab=b0}
C {lab_pin.sym} 2420 640 0 0 {name=l262 lab=vss}
T {Cw*: wire load {cwire} on every local net} 0 800 0 0 0.2 0.2 {}
C {cap.sym} 0 900 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 0 870 0 0 {name=l263 lab=enb}
C {lab_pin.sym} 0 930 0 0 {name=l264 lab=vss}
C {cap.sym} 100 900 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 100 870 0 0 {name=l265 lab=vde}
C {lab_pin.sym} 100 930 0 0 {name=l266 lab=vss}
C {cap.sym} 200 900 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 200 870 0 0 {name=l267 lab=nf}
C {lab_pin.sym} 200 930 0 0 {name=l268 lab=vss}
C {cap.sym} 300 900 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 300 870 0 0 {name=l269 lab=vcl}
C {lab_pin.sym} 300 930 0 0 {name=l270 lab=vss}
C {cap.sym} 400 900 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 400 870 0 0 {name=l271 lab=ntc}
C {lab_pin.sym} 400 930 0 0 {name=l272 lab=vss}
C {cap.sym} 500 900 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 500 870 0 0 {name=l273 lab=nts}
C {lab_pin.sym} 500 930 0 0 {name=l274 lab=vss}
C {cap.sym} 600 900 0 0 {name=Cw7 value=\{cwire\}}
C {lab_pin.sym} 600 870 0 0 {name=l275 lab=ncps}
C {lab_pin.sym} 600 930 0 0 {name=l276 lab=vss}
C {cap.sym} 700 900 0 0 {name=Cw8 value=\{cwire\}}
C {lab_pin.sym} 700 870 0 0 {name=l277 lab=nsum}
C {lab_pin.sym} 700 930 0 0 {name=l278 lab=vss}
C {cap.sym} 800 900 0 0 {name=Cw9 value=\{cwire\}}
C {lab_pin.sym} 800 870 0 0 {name=l279 lab=nl1}
C {lab_pin.sym} 800 930 0 0 {name=l280 lab=vss}
C {cap.sym} 900 900 0 0 {name=Cw10 value=\{cwire\}}
C {lab_pin.sym} 900 870 0 0 {name=l281 lab=nl2}
C {lab_pin.sym} 900 930 0 0 {name=l282 lab=vss}
C {cap.sym} 1000 900 0 0 {name=Cw11 value=\{cwire\}}
C {lab_pin.sym} 1000 870 0 0 {name=l283 lab=nl3}
C {lab_pin.sym} 1000 930 0 0 {name=l284 lab=vss}
C {cap.sym} 1100 900 0 0 {name=Cw12 value=\{cwire\}}
C {lab_pin.sym} 1100 870 0 0 {name=l285 lab=nl4}
C {lab_pin.sym} 1100 930 0 0 {name=l286 lab=vss}
C {cap.sym} 1200 900 0 0 {name=Cw13 value=\{cwire\}}
C {lab_pin.sym} 1200 870 0 0 {name=l287 lab=nl5}
C {lab_pin.sym} 1200 930 0 0 {name=l288 lab=vss}
C {cap.sym} 1300 900 0 0 {name=Cw14 value=\{cwire\}}
C {lab_pin.sym} 1300 870 0 0 {name=l289 lab=nl6}
C {lab_pin.sym} 1300 930 0 0 {name=l290 lab=vss}
C {cap.sym} 1400 900 0 0 {name=Cw15 value=\{cwire\}}
C {lab_pin.sym} 1400 870 0 0 {name=l291 lab=nl7}
C {lab_pin.sym} 1400 930 0 0 {name=l292 lab=vss}
C {cap.sym} 1500 900 0 0 {name=Cw16 value=\{cwire\}}
C {lab_pin.sym} 1500 870 0 0 {name=l293 lab=d1a}
C {lab_pin.sym} 1500 930 0 0 {name=l294 lab=vss}
C {cap.sym} 1600 900 0 0 {name=Cw17 value=\{cwire\}}
C {lab_pin.sym} 1600 870 0 0 {name=l295 lab=d1b}
C {lab_pin.sym} 1600 930 0 0 {name=l296 lab=vss}
C {cap.sym} 1700 900 0 0 {name=Cw18 value=\{cwire\}}
C {lab_pin.sym} 1700 870 0 0 {name=l297 lab=t1b}
C {lab_pin.sym} 1700 930 0 0 {name=l298 lab=vss}
C {cap.sym} 1800 900 0 0 {name=Cw19 value=\{cwire\}}
C {lab_pin.sym} 1800 870 0 0 {name=l299 lab=d2a}
C {lab_pin.sym} 1800 930 0 0 {name=l300 lab=vss}
C {cap.sym} 1900 900 0 0 {name=Cw20 value=\{cwire\}}
C {lab_pin.sym} 1900 870 0 0 {name=l301 lab=t2b}
C {lab_pin.sym} 1900 930 0 0 {name=l302 lab=vss}
C {cap.sym} 2000 900 0 0 {name=Cw21 value=\{cwire\}}
C {lab_pin.sym} 2000 870 0 0 {name=l303 lab=d3a}
C {lab_pin.sym} 2000 930 0 0 {name=l304 lab=vss}
C {cap.sym} 2100 900 0 0 {name=Cw22 value=\{cwire\}}
C {lab_pin.sym} 2100 870 0 0 {name=l305 lab=d3n}
C {lab_pin.sym} 2100 930 0 0 {name=l306 lab=vss}
C {cap.sym} 2200 900 0 0 {name=Cw23 value=\{cwire\}}
C {lab_pin.sym} 2200 870 0 0 {name=l307 lab=t3b}
C {lab_pin.sym} 2200 930 0 0 {name=l308 lab=vss}
C {cap.sym} 2300 900 0 0 {name=Cw24 value=\{cwire\}}
C {lab_pin.sym} 2300 870 0 0 {name=l309 lab=t4b}
C {lab_pin.sym} 2300 930 0 0 {name=l310 lab=vss}
C {cap.sym} 2400 900 0 0 {name=Cw25 value=\{cwire\}}
C {lab_pin.sym} 2400 870 0 0 {name=l311 lab=d5p}
C {lab_pin.sym} 2400 930 0 0 {name=l312 lab=vss}
C {cap.sym} 2500 900 0 0 {name=Cw26 value=\{cwire\}}
C {lab_pin.sym} 2500 870 0 0 {name=l313 lab=d5n}
C {lab_pin.sym} 2500 930 0 0 {name=l314 lab=vss}
C {cap.sym} 2600 900 0 0 {name=Cw27 value=\{cwire\}}
C {lab_pin.sym} 2600 870 0 0 {name=l315 lab=t5b}
C {lab_pin.sym} 2600 930 0 0 {name=l316 lab=vss}
C {cap.sym} 2700 900 0 0 {name=Cw28 value=\{cwire\}}
C {lab_pin.sym} 2700 870 0 0 {name=l317 lab=d6n}
C {lab_pin.sym} 2700 930 0 0 {name=l318 lab=vss}
C {cap.sym} 2800 900 0 0 {name=Cw29 value=\{cwire\}}
C {lab_pin.sym} 2800 870 0 0 {name=l319 lab=t6b}
C {lab_pin.sym} 2800 930 0 0 {name=l320 lab=vss}
C {cap.sym} 2900 900 0 0 {name=Cw30 value=\{cwire\}}
C {lab_pin.sym} 2900 870 0 0 {name=l321 lab=d7a}
C {lab_pin.sym} 2900 930 0 0 {name=l322 lab=vss}
C {cap.sym} 3000 900 0 0 {name=Cw31 value=\{cwire\}}
C {lab_pin.sym} 3000 870 0 0 {name=l323 lab=d7b}
C {lab_pin.sym} 3000 930 0 0 {name=l324 lab=vss}
C {cap.sym} 3100 900 0 0 {name=Cw32 value=\{cwire\}}
C {lab_pin.sym} 3100 870 0 0 {name=l325 lab=t7b}
C {lab_pin.sym} 3100 930 0 0 {name=l326 lab=vss}
