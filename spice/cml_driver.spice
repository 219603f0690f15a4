* cml output driver
.subckt cml_driver vdd vss inp inn outp outn vbn

xm1 outn inp s vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54   ; 23 mS at 1.4 mA a side for 7 dB into the 115 ohm loads
xm2 outp inn s vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xmt s vbn vss vss sky130_fd_pr__nfet_01v8 w=2240 l=0.5 nf=224 ad=324.8 as=327.7 pd=2304.96 ps=2325.54   ; 30x the bias diode, 2.8 mA at tt
xrp vdd outp sky130_fd_pr__res_generic_po w=2 l=4.84   ; 115 ohm, 0.64 vppd when fully switched at tt
xrn vdd outn sky130_fd_pr__res_generic_po w=2 l=4.84

* wire loads, estimates
cwop outp vss 15f
cwon outn vss 15f
.ends
