* lane bias current: a ptat voltage of 50 mV at 27 C over a kit res_high_po resistor, mirrored into ibias
bptat ptat 0 v=0.05*(temper+273.15)/300.15
xrbias ptat rsense 0 sky130_fd_pr__res_high_po w=4 l=4.89
vrsense rsense 0 0

* trim reference, drawn out of itrim: a voltage over a kit res_high_po resistor, 0.255 V at 27 C
* with a third of it ptat, so the trim step follows gm1 of the moderately inverted stage-1 pair
bflat flat 0 v=0.255*(2/3+1/3*(temper+273.15)/300.15)
xrtrim flat tsense 0 sky130_fd_pr__res_high_po w=2 l=41.7
vtsense tsense 0 0

* both currents rise with the supply and are valid once vdd reaches 1.71 V
bbias vdd ibias i=i(vrsense)*min(1, max(0, v(vdd)/1.71))
btrim itrim 0 i=i(vtsense)*min(1, max(0, v(vdd)/1.71))
