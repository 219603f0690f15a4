* trim code 32 with the search idle: comparator clock low, inputs not shorted
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vclk cmp_clk 0 0
vshort short 0 0
