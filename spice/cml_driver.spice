* cml output driver
.subckt cml_driver vdd vss inp inn outp outn vbn

xm1 outn inp s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   ; gm r near 2 at 1.5 mA a side
xm2 outp inn s vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xmt s vbn vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5   ; 30x the bias diode, 2.7 mA at tt
xrp vdd outp sky130_fd_pr__res_generic_po w=2 l=4.64   ; 115 ohm, 0.69 vppd when fully switched, so ss_cold keeps 300 mvppd
xrn vdd outn sky130_fd_pr__res_generic_po w=2 l=4.64

* wire loads, estimates
cwop outp vss 15f
cwon outn vss 15f
.ends
