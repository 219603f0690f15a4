* bias mirror
.subckt la_bias vdd vss ibias itrim vbn vbp

* nmos reference
xmn0 ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   ; takes the 100 uA bench current, unit for every tail and sink at low density
xrg ibias vbn sky130_fd_pr__res_generic_po w=1 l=2   ; 100 ohm, so the 41 pF of tail gates settles within the 200 ns reset

* pmos diode for the trim dac, fed by itrim
xrt itrim vbp vss sky130_fd_pr__res_high_po w=1 l=2   ; 1 kohm filters the dac gate line
xmp0_0 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 16 dac units, 2.2 uA a unit from 35 uA of itrim at tt
xmp0_1 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_2 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_3 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_4 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_5 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_6 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_7 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_8 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_9 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_10 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_11 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_12 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_13 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_14 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0_15 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate nets, long runs to every tail, estimates
cwvbn vbn vss 20f
cwvbp vbp vss 10f
.ends
