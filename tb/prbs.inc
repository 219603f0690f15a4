* prbs7 data, x^7 + x^6 + 1, one bit per bit_ps, seed all ones; node prbs swings 0 to 1 V with 30 ps edges
vbitclk bitclk_a 0 pulse(0 1 {bit_ps * 1e-12 / 2} 5p 5p {bit_ps * 1e-12 / 2 - 5p} {bit_ps * 1e-12})
abitclk [bitclk_a] [bitclk] prbs_adc
aprbs1 feedback bitclk ~prbs_one ~prbs_one prbs_q1 ~prbs_q1b prbs_dff
aprbs2 prbs_q1 bitclk ~prbs_one ~prbs_one prbs_q2 ~prbs_q2b prbs_dff
aprbs3 prbs_q2 bitclk ~prbs_one ~prbs_one prbs_q3 ~prbs_q3b prbs_dff
aprbs4 prbs_q3 bitclk ~prbs_one ~prbs_one prbs_q4 ~prbs_q4b prbs_dff
aprbs5 prbs_q4 bitclk ~prbs_one ~prbs_one prbs_q5 ~prbs_q5b prbs_dff
aprbs6 prbs_q5 bitclk ~prbs_one ~prbs_one prbs_q6 ~prbs_q6b prbs_dff
aprbs7 prbs_q6 bitclk ~prbs_one ~prbs_one prbs_q7 ~prbs_q7b prbs_dff
aprbsx [prbs_q6 prbs_q7] feedback prbs_xor
aprbsone prbs_one prbs_high
aprbsout [prbs_q7] [prbs] prbs_dac
.model prbs_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model prbs_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=1 rise_delay=1e-12 fall_delay=1e-12)
.model prbs_xor d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model prbs_high d_pullup
.model prbs_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
