raklim trim alone: far end at -2 mV at the open pins, reset released at the earliest
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.include $ROOT/tb/cosim_hookup.inc
.param vdd=1.8 vtt=1.0
.csparam vdd_level={vdd}

* supplies ramp up together, the bias currents with them
vvdd vdd 0 pwl(0 0 20n {vdd})
vvtt vtt 0 pwl(0 0 20n {vtt})

* reset released 200 ns after the bias currents are valid
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 220n 0 220.1n {vdd})

* open-circuit differential drive: the far end idling at -4 mV (-2 mV at the open pins)
* through the search, then a slow ramp for the residual
vramp ramp 0 pwl(0 -0.004 740n -0.004 750n -0.006 850n 0.006)
bsp srcp 0 v = v(vtt) + 0.5 * v(ramp)
bsn srcn 0 v = v(vtt) - 0.5 * v(ramp)
rsp srcp inp 50
rsn srcn inn 50

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim
cload outp outn 100f

.control
set num_threads=1
set xtrtol=7
save outp outn inp inn code5 code4 code3 code2 code1 code0 done
tran 10p 855n 0 200p

let out = v(outp) - v(outn)
let pins = v(inp) - v(inn)

* residual offset, left unprinted when the output never crosses zero on the ramp
let residual = 1
meas tran residual find pins when out=0 cross=1 from=750n to=850n
if abs(residual) < 0.5
  let offset_residual_mv = 1000 * abs(residual)
  print offset_residual_mv
else
  echo residual offset beyond the +-3 mV ramp
end

meas tran bit5 find v(code5) at=745n
meas tran bit4 find v(code4) at=745n
meas tran bit3 find v(code3) at=745n
meas tran bit2 find v(code2) at=745n
meas tran bit1 find v(code1) at=745n
meas tran bit0 find v(code0) at=745n
meas tran finished find v(done) at=745n
let final_code = 32 * (bit5 gt vdd_level / 2) + 16 * (bit4 gt vdd_level / 2) + 8 * (bit3 gt vdd_level / 2) + 4 * (bit2 gt vdd_level / 2) + 2 * (bit1 gt vdd_level / 2) + (bit0 gt vdd_level / 2)
let search_done = finished gt vdd_level / 2
print final_code search_done
.endc
.end
