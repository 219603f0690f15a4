* cherry-hooper stage with source-follower feedback
.subckt ch_stage vdd vss inp inn outp outn xp xn vbn vbl

* input pair
xm1 xp inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22   ; w l of 12 um2 for the untrimmed offset, near weak inversion, 8.6 mS at 0.47 mA
xm2 xn inn s1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xm1t s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14   ; 2.5x the main bias diode, 0.94 mA at tt, low density so vdsat stays near 80 mV

* feedback and load resistors, traded for bandwidth against the gain at fs_cold
xrfp fp xp sky130_fd_pr__res_generic_po w=4 l=22.58   ; rf 280 ohm, 0.11 V drop at tt, 0.15 V at ss_hot
xrfn fn xn sky130_fd_pr__res_generic_po w=4 l=22.58

* second pair
xm3 outp xp s2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   ; narrower than the input pair, xp carries its gate
xm4 outn xn s2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xm3t s2 vbl vss vss sky130_fd_pr__nfet_01v8 w=1920 l=0.5 nf=192 ad=278.4 as=281.3 pd=1975.68 ps=1996.26   ; 0.94 mA at tt at a third of the density, because 2kT/q adds to vdsat hot

* loads
xr1p vdd tp sky130_fd_pr__res_generic_po w=8 l=16.92   ; r1 105 ohm, sets the follower loop gain near 0.6
xr2p tp outp sky130_fd_pr__res_generic_po w=4 l=15.72   ; r2 195 ohm, r1 + r2 drop 0.14 V at tt
xr1n vdd tn sky130_fd_pr__res_generic_po w=8 l=16.92
xr2n tn outn sky130_fd_pr__res_generic_po w=4 l=15.72

* feedback followers
xm5 vdd tp fp vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86   ; wide to trim the vgs that the stack carries, 0.65 V at tt
xm6 vdd tn fn vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86
xm5t fp vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; 63 uA on top of the 0.40 mA that rf carries
xm6t fn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.ends
