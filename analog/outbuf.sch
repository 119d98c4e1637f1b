v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: two tapered inverters from the d2s output to clk_out (20 fF of load and route).} 0 -300 0 0 0.25 0.25 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -220 0 0 {name=p3 lab=in}
C {opin.sym} 0 -200 0 0 {name=p4 lab=out}
C {pmos_lvt.sym} 100 -60 0 0 {name=Np1 l=20n nfin=8}
C {lab_pin.sym} 120 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -60 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 120 -30 0 0 {name=l4 lab=m}
C {nmos_lvt.sym} 100 60 0 0 {name=Nn1 l=20n nfin=8}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=m}
C {lab_pin.sym} 80 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 60 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 90 0 0 {name=l8 lab=vss}
T {Np1/Nn1 8+8 fins: a quarter of the last stage (fan-out 4); at 8 fins its drive mismatch moves the duty about 0.1 % (one sigma)} 150 -20 0 0 0.15 0.15 {}
C {pmos_lvt.sym} 400 -60 0 0 {name=Np2 l=20n nfin=32}
C {lab_pin.sym} 420 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=m}
C {lab_pin.sym} 420 -60 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l12 lab=out}
C {nmos_lvt.sym} 400 60 0 0 {name=Nn2 l=20n nfin=32}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=m}
C {lab_pin.sym} 420 60 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 90 0 0 {name=l16 lab=vss}
T {Np2/Nn2 32+32 fins: 20 fF, route and its own 2.4 fF of drain junction with edges of 15 to 18 ps at tt, 23 to 29 ps at ss (10 to 90 %); wide enough that its drive mismatch moves the duty about 0.1 % (one sigma)} 450 -20 0 0 0.15 0.15 {}
C {cap.sym} 250 200 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 250 170 0 0 {name=l17 lab=m}
C {lab_pin.sym} 250 230 0 0 {name=l18 lab=vss}
T {Cw1: wire load of the local net m} 270 240 0 0 0.15 0.15 {}
