v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf: reference input buffer, two inverters. Its delay matches the fb path into the PFD.} 0 -200 0 0 0.3 0.3 {}
T {first inverter: 2+2 fins, a light load on the pad-side source} 100 -130 0 0 0.2 0.2 {}
T {second inverter: 4+4 fins, drives the PFD input and 4 cwire of route} 400 -130 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=in}
C {opin.sym} 0 -240 0 0 {name=p4 lab=out}
C {pmos_lvt.sym} 100 -60 0 0 {name=Np1 l=20n nfin=2}
C {lab_pin.sym} 120 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -60 0 0 {name=l2 lab=in}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 120 -60 0 0 {name=l4 lab=vdd}
C {nmos_lvt.sym} 100 60 0 0 {name=Nn1 l=20n nfin=2}
C {lab_pin.sym} 120 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 80 60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 120 90 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 120 60 0 0 {name=l8 lab=vss}
C {pmos_lvt.sym} 400 -60 0 0 {name=Np2 l=20n nfin=4}
C {lab_pin.sym} 420 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -60 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=out}
C {lab_pin.sym} 420 -60 0 0 {name=l12 lab=vdd}
C {nmos_lvt.sym} 400 60 0 0 {name=Nn2 l=20n nfin=4}
C {lab_pin.sym} 420 30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 420 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l16 lab=vss}
C {cap.sym} 250 0 0 0 {name=Cw1 value=\{cwire\}}
C {lab_pin.sym} 250 -30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 250 30 0 0 {name=l18 lab=vss}
T {Cw1: wire load of the local net mid} 270 40 0 0 0.15 0.15 {}
