* cml output driver
.subckt cml_driver vdd vss inp inn outp outn vbn

xm1 outn inp s vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86   ; 27 mS at 1.6 mA a side, wide so the tail keeps its margin at ss_hot
xm2 outp inn s vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xmt s vbn vss vss sky130_fd_pr__nfet_01v8 w=6720 l=0.5 nf=672 ad=974.4 as=977.3 pd=6914.88 ps=6935.46   ; 8.75x the low-density diode, 3.3 mA at tt, fed vbl
xrp vdd outp sky130_fd_pr__res_generic_po w=2 l=5.24   ; 130 ohm, 0.85 vppd when fully switched at tt, so fs_cold keeps 300 mvppd
xrn vdd outn sky130_fd_pr__res_generic_po w=2 l=5.24

* wire loads, estimates
cwop outp vss 15f
cwon outn vss 15f
.ends
