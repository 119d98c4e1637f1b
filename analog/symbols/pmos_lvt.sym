v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=pmos
format="@name @pinlist pmos_lvt l=@l nfin=@nfin asej=\{ @nfin *2.38e-16\} adej=\{ @nfin *2.38e-16\} psej=\{ @nfin *8.2e-8\} pdej=\{ @nfin *8.2e-8\}"
template="name=Np1 l=20n nfin=2"
}
V {}
S {}
E {}
L 4 20 -30 20 -15 {}
L 4 5 -15 20 -15 {}
L 4 5 -20 5 20 {}
L 4 5 15 20 15 {}
L 4 20 15 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -10 0 {}
L 4 5 0 20 0 {}
L 4 12 -18 20 -15 {}
L 4 12 -12 20 -15 {}
A 4 -7.5 0 2.5 0 360 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {nfin=@nfin l=@l} 25 5 0 0 0.15 0.15 {}
T {Junction areas and perimeters a fin, each of source and drain: 7 nm fin (FIN.W.1) by 34 nm of diffusion, the 54 nm contacted gate pitch less the 20 nm gate (GATE.S.1, GATE.W.1), so 2.38e-16 m2 and 2(7 + 34) nm = 8.2e-8 m; ASAP7 PDK Design Rule Manual, sections 3.3 FIN and 3.4 GATE Design Rules. No diffusion is taken as shared between fingers, and the 25 nm end extension (section 3.5, GATE.ACTIVE.EX.2) is shorter than a gap, so this is the larger of the two} -200 40 0 0 0.1 0.1 {}
