* bias mirror
.subckt la_bias vdd vss ibias itrim vbn vbp

* ibias mirrored up four times, so the main diode charges the tail gates at 400 uA
xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   ; takes the 100 uA bench current
xma up ibias vss vss sky130_fd_pr__nfet_01v8 w=272 l=0.5 nf=34 ad=39.44 as=41.76 pd=281.86 ps=298.44   ; 0.4 mA; its drain sits below the reference's, where 4x the width gave 3.86x
xmpd up up vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; pmos mirror at 0.4 mA
xmpc main up vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* main diode, unit for every tail and sink at low density
xmn0 main vbn vss vss sky130_fd_pr__nfet_01v8 w=256 l=0.5 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86   ; 0.4 mA, the density of 64/0.5 at 100 uA
xrg main vbn sky130_fd_pr__res_generic_po w=1 l=2   ; 100 ohm to the 41 pF of tail gates

* pmos diode for the trim dac, fed by itrim
xrt itrim vbp vss sky130_fd_pr__res_high_po w=1 l=2   ; 1 kohm filters the dac gate line
xmp0_0 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 16 dac units, 4/4 as the trim cells, 2.2 uA a unit from 35 uA of itrim at tt
xmp0_1 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_2 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_3 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_4 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_5 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_6 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_7 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_8 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_9 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_10 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_11 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_12 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_13 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_14 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0_15 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate nets, long runs to every tail, estimates
cwvbn vbn vss 20f
cwvbp vbp vss 10f
.ends
