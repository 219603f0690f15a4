* level-shifting source followers
.subckt ls_follower vdd vss inp inn outp outn vbn

xm1 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=34 ad=24.65 as=26.1 pd=179.86 ps=190.44   ; wide lvt keeps the shift small enough for the next first tail and the driver tail
xm2 vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=34 ad=24.65 as=26.1 pd=179.86 ps=190.44
xm1t outp vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22   ; current for the pole at the next gates, small at the sink density
xm2t outn vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22

.ends
