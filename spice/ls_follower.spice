* level-shifting source followers
.subckt ls_follower vdd vss inp inn outp outn vbn

xm1 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86   ; wide lvt keeps the shifted level, 0.99 V at tt, inside the next pair's window at ss_hot
xm2 vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xm1t outp vbn vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86   ; 4x the bias diode, 0.42 mA a side
xm2t outn vbn vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86

.ends
