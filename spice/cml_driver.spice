* cml output driver
.subckt cml_driver vdd vss inp inn outp outn vbd

xm1 outn inp s vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86   ; wide so the tail keeps its margin hot with low resistors
xm2 outp inn s vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xmt s vbd vss vss sky130_fd_pr__nfet_01v8 w=6720 l=0.5 nf=672 ad=974.4 as=977.3 pd=6914.88 ps=6935.46   ; 8.75x the driver diode
xrp vdd outp sky130_fd_pr__res_generic_po w=2 l=4.64   ; 115 ohm, gain traded for bandwidth at the slow corners
xrn vdd outn sky130_fd_pr__res_generic_po w=2 l=4.64

* wire loads, estimates
cwop outp vss 15f
cwon outn vss 15f
.ends
