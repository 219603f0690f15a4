* offset sense low-pass
.subckt rc_lpf vss inp inn outp outn

xrp inp outp vss sky130_fd_pr__res_high_po w=0.69 l=16.3 $ 8.2 kohm with the 1.2 pf below, about 10 ns at tt
xrn inn outn vss sky130_fd_pr__res_high_po w=0.69 l=16.3
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4 $ 1.2 pf, 14 times the comparator input while it evaluates
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4

* wire loads, estimates
cwip inp vss 5f
cwin inn vss 5f
cwop outp vss 3f
cwon outn vss 3f

.ends rc_lpf
