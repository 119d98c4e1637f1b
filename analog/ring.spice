* ring: klockring's oscillator, four ring_stage cells in a loop
* Each stage is non-inverting (outp follows inp); the one crossing into stage 0 gives the odd inversion.
* NMOS inputs take stage k-1; the skewed PMOS loads take stage k-2 with the same polarity as the inputs,
* so stage 0 takes o3 crossed and o2 crossed, stage 1 takes o0 and o3 crossed, stages 2 and 3 take
* their neighbours straight.
.subckt ring vdd vss vbn vbp o0p o0n o1p o1n o2p o2n o3p o3n
*      vdd vss vbn vbp inp inn skp skn outp outn
Xs0    vdd vss vbn vbp o3n o3p o2n o2p o0p  o0n  ring_stage
Xs1    vdd vss vbn vbp o0p o0n o3n o3p o1p  o1n  ring_stage
Xs2    vdd vss vbn vbp o1p o1n o0p o0n o2p  o2n  ring_stage
Xs3    vdd vss vbn vbp o2p o2n o1p o1n o3p  o3n  ring_stage

* ring nets
Cw0p o0p vss {cwire*wscale}
Cw0n o0n vss {cwire*wscale}
Cw1p o1p vss {cwire*wscale}
Cw1n o1n vss {cwire*wscale}
Cw2p o2p vss {cwire*wscale}
Cw2n o2n vss {cwire*wscale}
Cw3p o3p vss {cwire*wscale}
Cw3n o3n vss {cwire*wscale}

* o3p and o3n also run to the D2S, nets between blocks
Cd3p o3p vss {4*cwire}
Cd3n o3n vss {4*cwire}
.ends ring
