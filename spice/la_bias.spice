* bias mirror
.subckt la_bias vdd vss ibias itrim vbn vbl vbd vbp vbs

* ibias mirrored up four times, so each diode charges its gate line at 0.4 mA
xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   ; takes the 100 uA bench current
xma up ibias vss vss sky130_fd_pr__nfet_01v8 w=272 l=0.5 nf=34 ad=39.44 as=41.76 pd=281.86 ps=298.44   ; 0.4 mA; its drain sits below the reference's, where 4x the width gave 3.86x
xmpd up up vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9   ; pmos mirror at 0.4 mA
xmpc main up vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* sink diode, unit for every follower sink
xmn0 main vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9   ; high density, as the sinks have headroom to spare and small drains keep the follower outputs fast
xrg main vbn sky130_fd_pr__res_generic_po w=1 l=2   ; 100 ohm to the sink gates

* low-density diode for the stage tails
xmpl low up vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn1 low vbl vss vss sky130_fd_pr__nfet_01v8 w=704 l=0.5 nf=88 ad=102.08 as=104.4 pd=724.24 ps=744.82   ; low density, because 2kT/q adds to the tail vdsat hot; 704 rather than 768 gives the tails 9% more current for bandwidth, which the first tail at vtt 0.95 V still carries with 60 mV over vdsat
xrgl low vbl sky130_fd_pr__res_generic_po w=1 l=2

* driver diode, at the stage tails' density
* The driver tail has a line of its own, because on vbl its gate overlap carried the driver's common
* mode into every stage tail (a group delay step near 10 MHz). No gate resistor, so the step that
* the driver keeps on its own line stays small.
xmpv vbd up vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmn2 vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=768 l=0.5 nf=96 ad=111.36 as=113.68 pd=790.08 ps=810.66

* pmos diode for the trim dac, fed by itrim
xrt itrim vbp vss sky130_fd_pr__res_high_po w=1 l=2   ; 1 kohm filters the dac gate line
xmp0_0 itrim vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 16 dac units, 4/4 as the trim cells, 2.28 uA a unit from 36.4 uA of itrim at tt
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

* stage-1 follower sinks, from the trim reference
* The stage-1 feedback followers must carry more than the trim dac puts into one side, so their
* sinks follow the dac's own reference, not the ptat vbn. Every unit added here loads vbp, which
* must settle within the reset, so a few units feed a narrow diode and the sinks mirror it up.
xmsu_0 vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; six dac units, 13.7 uA at tt, for sinks of about 1.8 times the dac's full scale
xmsu_1 vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu_2 vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu_3 vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu_4 vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsu_5 vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.5 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   ; at the sinks' length, and no narrower because the kit's width-dependent threshold moved the ratio of a 0.42 um diode from 23 to 32 over the corners

* gate nets, long runs to every tail, estimates
cwvbn vbn vss 20f
cwvbl vbl vss 20f
cwvbd vbd vss 10f
cwvbp vbp vss 10f
cwvbs vbs vss 10f
.ends
