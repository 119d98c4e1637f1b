* ring_noskew: the conventional differential voltage-clamped ring, for comparison with klockring's ring.
* The same four ring_stage cells and wire loads, but each stage's PMOS loads take the same stage k-1
* outputs as its NMOS inputs (skp = inp, skn = inn), so on each output the PMOS load turns off as the
* NMOS input turns on: a complementary, unskewed stage. Not part of the IP.
.subckt ring_noskew vdd vss vbn vbp o0p o0n o1p o1n o2p o2n o3p o3n
*      vdd vss vbn vbp inp inn skp skn outp outn
Xs0    vdd vss vbn vbp o3n o3p o3n o3p o0p  o0n  ring_stage
Xs1    vdd vss vbn vbp o0p o0n o0p o0n o1p  o1n  ring_stage
Xs2    vdd vss vbn vbp o1p o1n o1p o1n o2p  o2n  ring_stage
Xs3    vdd vss vbn vbp o2p o2n o2p o2n o3p  o3n  ring_stage
Cw0p o0p vss {cwire*wscale}
Cw0n o0n vss {cwire*wscale}
Cw1p o1p vss {cwire*wscale}
Cw1n o1n vss {cwire*wscale}
Cw2p o2p vss {cwire*wscale}
Cw2n o2n vss {cwire*wscale}
Cw3p o3p vss {cwire*wscale}
Cw3n o3n vss {cwire*wscale}
.ends ring_noskew
