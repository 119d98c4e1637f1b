v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {d2s: ring stage's clamped differential output to a rail-to-rail clock. Two AC-coupled paths (inp, inn), each an inverter held at its own trip point by a feedback resistor, so no input-pair offset reaches the duty; a cross-coupled inverter pair ties the two paths so that the edge follows the crossing of inp and inn. Path a drives out; path b's second inverter is its load twin.} 0 -420 0 0 0.25 0.25 {}
C {ipin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -300 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -280 0 0 {name=p5 lab=out}
C {cap.sym} 100 -100 0 0 {name=Cca value=\{10f*cscale\}}
C {lab_pin.sym} 100 -130 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 100 -70 0 0 {name=l2 lab=a1}
T {Cca, Ccb 10 fF: several times the biased 8+8-fin gate with its Miller part (a1 carries no diffusion, so no junction), so about 90 % of the ring's swing reaches a1; the ring node sees about 1 fF through it} 120 -60 0 0 0.15 0.15 {}
C {cap.sym} 100 300 0 0 {name=Ccb value=\{10f*cscale\}}
C {lab_pin.sym} 100 270 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 100 330 0 0 {name=l4 lab=b1}
T {Ccb 10 fF: twin of Cca} 120 340 0 0 0.15 0.15 {}
C {res.sym} 250 -250 0 0 {name=Rfa value=\{200k*rscale\}}
C {lab_pin.sym} 250 -280 0 0 {name=l5 lab=a2}
C {lab_pin.sym} 250 -220 0 0 {name=l6 lab=a1}
T {Rfa, Rfb 200 k: hold each first inverter at its own trip point, so no input-pair offset exists; small enough that the self-bias settles in about 1 ns, large enough to pass 1.5 GHz} 270 -210 0 0 0.15 0.15 {}
C {res.sym} 250 450 0 0 {name=Rfb value=\{200k*rscale\}}
C {lab_pin.sym} 250 420 0 0 {name=l7 lab=b2}
C {lab_pin.sym} 250 480 0 0 {name=l8 lab=b1}
T {Rfb 200 k: twin of Rfa} 270 490 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 -160 0 0 {name=Np1a l=20n nfin=8}
C {lab_pin.sym} 320 -190 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -160 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 320 -160 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -130 0 0 {name=l12 lab=a2}
C {nmos_lvt.sym} 300 -40 0 0 {name=Nn1a l=20n nfin=8}
C {lab_pin.sym} 320 -70 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 280 -40 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 320 -40 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -10 0 0 {name=l16 lab=vss}
T {Np1a/Nn1a 8+8 fins: the deciding stage; its trip-point mismatch (sigma 9.5 mV a device at 8 fins) sets most of the duty spread, which 2 fins made three times the budget} 350 -120 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 300 240 0 0 {name=Np1b l=20n nfin=8}
C {lab_pin.sym} 320 210 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 240 0 0 {name=l18 lab=b1}
C {lab_pin.sym} 320 240 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 320 270 0 0 {name=l20 lab=b2}
C {nmos_lvt.sym} 300 360 0 0 {name=Nn1b l=20n nfin=8}
C {lab_pin.sym} 320 330 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 280 360 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 320 360 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 390 0 0 {name=l24 lab=vss}
T {Np1b/Nn1b 8+8 fins: twin of path a} 350 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 550 -160 0 0 {name=Npxa l=20n nfin=4}
C {lab_pin.sym} 570 -190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 530 -160 0 0 {name=l26 lab=a2}
C {lab_pin.sym} 570 -160 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 570 -130 0 0 {name=l28 lab=b2}
C {nmos_lvt.sym} 550 -40 0 0 {name=Nnxa l=20n nfin=4}
C {lab_pin.sym} 570 -70 0 0 {name=l29 lab=b2}
C {lab_pin.sym} 530 -40 0 0 {name=l30 lab=a2}
C {lab_pin.sym} 570 -40 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 570 -10 0 0 {name=l32 lab=vss}
T {Npxa/Nnxa, Npxb/Nnxb 4+4 fins: cross-coupled, half the first inverters, so they pull a2 and b2 apart without latching} 600 -120 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 550 240 0 0 {name=Npxb l=20n nfin=4}
C {lab_pin.sym} 570 210 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 530 240 0 0 {name=l34 lab=b2}
C {lab_pin.sym} 570 240 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 570 270 0 0 {name=l36 lab=a2}
C {nmos_lvt.sym} 550 360 0 0 {name=Nnxb l=20n nfin=4}
C {lab_pin.sym} 570 330 0 0 {name=l37 lab=a2}
C {lab_pin.sym} 530 360 0 0 {name=l38 lab=b2}
C {lab_pin.sym} 570 360 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 570 390 0 0 {name=l40 lab=vss}
T {Npxb/Nnxb 4+4 fins: the other half of the cross-coupled pair} 600 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 -160 0 0 {name=Np2a l=20n nfin=8}
C {lab_pin.sym} 820 -190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 -160 0 0 {name=l42 lab=a2}
C {lab_pin.sym} 820 -160 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 -130 0 0 {name=l44 lab=a3}
C {nmos_lvt.sym} 800 -40 0 0 {name=Nn2a l=20n nfin=8}
C {lab_pin.sym} 820 -70 0 0 {name=l45 lab=a3}
C {lab_pin.sym} 780 -40 0 0 {name=l46 lab=a2}
C {lab_pin.sym} 820 -40 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 -10 0 0 {name=l48 lab=vss}
T {Np2a/Nn2a 8+8 fins: squares up a2; as wide as the first stage so its drive mismatch adds little duty error} 850 -120 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 800 240 0 0 {name=Np2b l=20n nfin=8}
C {lab_pin.sym} 820 210 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 820 240 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 820 270 0 0 {name=l52 lab=b3}
C {nmos_lvt.sym} 800 360 0 0 {name=Nn2b l=20n nfin=8}
C {lab_pin.sym} 820 330 0 0 {name=l53 lab=b3}
C {lab_pin.sym} 780 360 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 820 360 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 390 0 0 {name=l56 lab=vss}
T {Np2b/Nn2b 8+8 fins: load twin of Np2a/Nn2a, so a2 and b2 see one load} 850 280 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 1050 -160 0 0 {name=Np3a l=20n nfin=8}
C {lab_pin.sym} 1070 -190 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1030 -160 0 0 {name=l58 lab=a3}
C {lab_pin.sym} 1070 -160 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1070 -130 0 0 {name=l60 lab=out}
C {nmos_lvt.sym} 1050 -40 0 0 {name=Nn3a l=20n nfin=8}
C {lab_pin.sym} 1070 -70 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1030 -40 0 0 {name=l62 lab=a3}
C {lab_pin.sym} 1070 -40 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1070 -10 0 0 {name=l64 lab=vss}
T {Np3a/Nn3a 8+8 fins: drives the divider's first cell (its clock gates, 5 PMOS and 6 NMOS fins), the output buffer (8+8) and 4 cwire of route} 1100 -120 0 0 0.15 0.15 {}
C {cap.sym} 150 600 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 150 570 0 0 {name=l65 lab=a1}
C {lab_pin.sym} 150 630 0 0 {name=l66 lab=vss}
C {cap.sym} 250 600 0 0 {name=Cw2 value=\{cwire\}}
C {lab_pin.sym} 250 570 0 0 {name=l67 lab=b1}
C {lab_pin.sym} 250 630 0 0 {name=l68 lab=vss}
C {cap.sym} 350 600 0 0 {name=Cw3 value=\{cwire\}}
C {lab_pin.sym} 350 570 0 0 {name=l69 lab=a2}
C {lab_pin.sym} 350 630 0 0 {name=l70 lab=vss}
C {cap.sym} 450 600 0 0 {name=Cw4 value=\{cwire\}}
C {lab_pin.sym} 450 570 0 0 {name=l71 lab=b2}
C {lab_pin.sym} 450 630 0 0 {name=l72 lab=vss}
C {cap.sym} 550 600 0 0 {name=Cw5 value=\{cwire\}}
C {lab_pin.sym} 550 570 0 0 {name=l73 lab=a3}
C {lab_pin.sym} 550 630 0 0 {name=l74 lab=vss}
C {cap.sym} 650 600 0 0 {name=Cw6 value=\{cwire\}}
C {lab_pin.sym} 650 570 0 0 {name=l75 lab=b3}
C {lab_pin.sym} 650 630 0 0 {name=l76 lab=vss}
T {Cw1..Cw6: wire load of each local net (cwire)} 150 660 0 0 0.15 0.15 {}
