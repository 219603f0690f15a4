* input termination and short
.subckt rx_term vdd vss vtt inp inn short

xrp inp vtt sky130_fd_pr__res_generic_po w=4 l=4.09   ; 50 ohm to the termination supply
xrn inn vtt sky130_fd_pr__res_generic_po w=4 l=4.09

* transmission gate across the inputs
xmn inp short inn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; about 100 ohm at a 1.0 V common mode
xmp inp shortb inn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; twice the nfet for the weaker pmos mobility

* inverter
xmin shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, it drives one gate at 100 mhz at most
xmip shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads, estimates
cwip inp vss 10f
cwin inn vss 10f
.ends
