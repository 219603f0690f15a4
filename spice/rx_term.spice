* input termination and short
.subckt rx_term vdd vss vtt inp inn short

xrp inp vtt sky130_fd_pr__res_generic_po w=4 l=4.09   ; 50 ohm to the termination supply
xrn inn vtt sky130_fd_pr__res_generic_po w=4 l=4.09

* input short
* The 3.3 V native device keeps at least 0.75 V of overdrive at mid-rail with its body at
* vss; an lvt device with its body at vtt needs three times the width and six times the
* capacitance. Keep l at 0.5, because the model's threshold climbs steeply with length
* and at 0.6 the on-resistance nearly doubles. vdd is unused but stays in the port list.
xms inp short inn vss sky130_fd_pr__nfet_03v3_nvt w=740 l=0.5 nf=37 ad=110.2 as=110.2 pd=771.02 ps=771.02   ; 5.0 ohm at ss_hot, the worst corner, and 300 fF a pin when open

* wire loads, estimates
cwip inp vss 10f
cwin inn vss 10f
.ends
