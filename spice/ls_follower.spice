* level-shifting source followers
.subckt ls_follower vdd vss inp inn outp outn vbn

xm1 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=34 ad=24.65 as=26.1 pd=179.86 ps=190.44   ; wide lvt keeps the 0.68 V shift small enough for the next pair's tail at fs_cold
xm2 vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=34 ad=24.65 as=26.1 pd=179.86 ps=190.44
xm1t outp vbn vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.5 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5   ; 1.5x the main bias diode, 0.63 mA a side, for the pole at the next pair's gates
xm2t outn vbn vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.5 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5

.ends
