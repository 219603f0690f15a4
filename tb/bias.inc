* lane bias current: a ptat voltage of 50 mV at 27 C over a kit res_high_po resistor, mirrored into ibias
bptat ptat 0 v=0.05*(temper+273.15)/300.15
xrbias ptat rsense 0 sky130_fd_pr__res_high_po w=4 l=4.89
vrsense rsense 0 0
fbias vdd ibias vrsense 1

* trim reference: a temperature-flat voltage over a kit res_high_po resistor, drawn out of itrim
bflat flat 0 v=0.2
xrtrim flat tsense 0 sky130_fd_pr__res_high_po w=2 l=41.7
vtsense tsense 0 0
ftrim itrim 0 vtsense 1
