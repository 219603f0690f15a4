* raklim limiting amplifier
.subckt raklim vdd vss vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec
xterm vdd vss vtt inp inn short rx_term
xcore vdd vss inp inn corep coren x1p x1n vbn vbl vbs la_core
xdrv vdd vss corep coren outp outn vbd cml_driver
xbias vdd vss ibias itrim vbn vbl vbd vbp vbs la_bias

* trim on the stage-1 drains: dac outp to xn raises v(outp) - v(outn) with the code
* the short also moves the dac half a step down for the search
xdac vdd vss vbp code5 code4 code3 code2 code1 code0 short x1n x1p trim_dac

* offset sense, buffered so the low-pass capacitors stay off the output
xsense vdd vss outp outn bufp bufn vbn ls_follower
xlpf vss bufp bufn sensep sensen rc_lpf
xcmp vdd vss sensep sensen cmp_clk dec strongarm
.ends
