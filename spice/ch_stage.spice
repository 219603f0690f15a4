* cherry-hooper stage with source-follower feedback
.subckt ch_stage vdd vss inp inn outp outn xp xn vbn vbl vbs

* input pair
xm1 xp inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22   ; 12 um2 of gate for the untrimmed offset, near weak inversion
xm2 xn inn s1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xm1t s1 vbl vss vss sky130_fd_pr__nfet_01v8 w=1920 l=0.5 nf=192 ad=278.4 as=281.3 pd=1975.68 ps=1996.26   ; low density as the second tail, because the follower level leaves it little headroom hot

* feedback resistors
* Lengths include the drawn heads, so the layout draws each body shorter by them.
xrfp fp xp sky130_fd_pr__res_generic_po w=10 l=47.718   ; rf 230 ohm, solved on the drawn chain for bandwidth at the slow corners; 10 um wide because its mismatch sets the offset drift that the held trim must follow
xrfn fn xn sky130_fd_pr__res_generic_po w=10 l=47.718

* second pair, cascoded
xm3 cp xp s2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22   ; wide enough to win back the headroom that rf and the cascode take
xm4 cn xn s2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xm3c outp vdd cp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   ; takes the miller capacitance off xp
xm4c outn vdd cn vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm3t s2 vbl vss vss sky130_fd_pr__nfet_01v8 w=1920 l=0.5 nf=192 ad=278.4 as=281.3 pd=1975.68 ps=1996.26   ; low density, because 2kT/q adds to vdsat hot

* loads
xr1p vdd tp sky130_fd_pr__res_generic_po w=16 l=17.925   ; r1 54 ohm sets the follower loop gain, below the first set's 60 to take the peaking out of the group delay hot; 16 um wide, where its heads, fixed over corner and temperature, are near half of it
xr2p tp outp sky130_fd_pr__res_generic_po w=4 l=18.41   ; r2 222 ohm, r2/r1 near 4 for a flat group delay
xr1n vdd tn sky130_fd_pr__res_generic_po w=16 l=17.925
xr2n tn outn sky130_fd_pr__res_generic_po w=4 l=18.41

* feedback followers
xm5 vdd tp fp vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.78   ; wide to trim the vgs that the stack carries, wider costs group delay
xm6 vdd tn fn vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.78
xm5t fp vbs vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; keeps the follower on while its side of the input pair is off
xm6t fn vbs vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends
