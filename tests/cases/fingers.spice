* three fingers of one pair device, one with drain and source swapped, a finger on another gate,
* a resistor, a capacitor, and inner nets of the instance xs1 and of a net named like one
.subckt pair vdd vss inp inn xp xn tail
X0 xp inp xs1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 xs1_tail inp xp vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=2.5 as=1.5 ps=7.5 w=5 l=0.15
X2 xp inp xs1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1k pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 xn inn xs1_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 xp xs9_top sky130_fd_pr__res_generic_po w=4 l=11.29
C0 xp xs1_tail 3.8f
.ends pair
