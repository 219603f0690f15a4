* level-shifting source followers
.subckt ls_follower vdd vss inp inn outp outn vbn

xm1 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; lvt keeps the shifted level inside the next pair's window at ss_cold
xm2 vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm1t outp vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   ; 4x the bias diode, 0.4 mA a side
xm2t outn vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

.ends
