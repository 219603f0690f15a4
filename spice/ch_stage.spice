* cherry-hooper stage with source-follower feedback
.subckt ch_stage vdd vss inp inn outp outn xp xn vbn

* input pair
xm1 xp inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; w l of 6 um2 keeps the untrimmed offset in budget, moderate inversion at 0.5 mA
xm2 xn inn s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm1t s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2   ; 10x the bias diode, 0.92 mA at tt, wide for a small vdsat

* feedback resistors, the flattest set within a 0.17 V drop of
* make stage GAIN=5.97 SWING=0.6 DROP=0.17 RATIOS="0.5 1 2 4 6 9 12"
xrfp fp xp sky130_fd_pr__res_generic_po w=2 l=12.1   ; rf 300 ohm, drop 0.13 V at tt
xrfn fn xn sky130_fd_pr__res_generic_po w=2 l=12.1

* second pair
xm3 outp xp s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; same as the input pair, equal currents
xm4 outn xn s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm3t s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2   ; 0.92 mA at tt

* loads, r1 + r2 = 300 ohm for 0.6 vppd
xr1p vdd tp sky130_fd_pr__res_generic_po w=2 l=1.21   ; r1 30 ohm
xr2p tp outp sky130_fd_pr__res_generic_po w=2 l=10.9   ; r2 270 ohm
xr1n vdd tn sky130_fd_pr__res_generic_po w=2 l=1.21
xr2n tn outn sky130_fd_pr__res_generic_po w=2 l=10.9

* feedback followers
xm5 vdd tp fp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   ; wide to trim the vgs that the stack has to carry
xm6 vdd tn fn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm5t fp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; 0.12 mA on top of the 0.42 to 0.45 mA that rf carries
xm6t fn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends
