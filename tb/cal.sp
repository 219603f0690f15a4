raklim whole circuit: power-up, trim search, residual offset and prbs7 data
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.include $ROOT/tb/prbs.inc
.include $ROOT/tb/cosim_hookup.inc
.param vdd=1.8 vtt=1.0 bit_ps=500
.param data_ns=970 start_ns={data_ns + 127 * bit_ps * 1e-3} stop_ns={data_ns + 254 * bit_ps * 1e-3 + 2}
.csparam bit_ps={bit_ps}
.csparam start_ns={start_ns}
.csparam stop_ns={stop_ns}
.csparam vdd_level={vdd}

* supplies ramp up together
vvdd vdd 0 pwl(0 0 20n {vdd})
vvtt vtt 0 pwl(0 0 20n {vtt})

* logic clock and reset
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst_n 0 pwl(0 0 300n 0 300.1n {vdd})

* open-circuit differential drive: a slow ramp late in reset for the untrimmed offset, the far end
* idling at +4 mV (+2 mV at the open pins) during the search, a second ramp after the search for
* the residual, then prbs7 of 20 mVppd (10 mVppd at the pins)
vramp ramp 0 pwl(0 0 120n -0.05 280n 0.05 290n 0.004 860n 0.004 870n -0.006 970n 0.006 970.1n 0)
vdata enable 0 pwl(0 0 969.9n 0 970n 1)
bsp srcp 0 v = v(vtt) + 0.5 * v(ramp) + 0.005 * (2 * v(prbs) - 1) * v(enable)
bsn srcn 0 v = v(vtt) - 0.5 * v(ramp) - 0.005 * (2 * v(prbs) - 1) * v(enable)
rsp srcp inp 50
rsn srcn inn 50

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim
cload outp outn 100f

.control
set num_threads=1
set xtrtol=7
save outp outn inp inn code5 code4 code3 code2 code1 code0 done vvdd#branch vvtt#branch
let tstop = stop_ns * 1e-9
tran 10p $&tstop 0 50p

let out = v(outp) - v(outn)
let pins = v(inp) - v(inn)

* offsets: the input at which the output crosses zero, before and after the search
* an offset beyond a ramp leaves its measure failed and its figure unprinted
let untrimmed = 1
let residual = 1
meas tran untrimmed find pins when out=0 cross=1 from=120n to=280n
meas tran residual find pins when out=0 cross=1 from=870n to=970n
if abs(untrimmed) < 0.5
  let offset_untrimmed_mv = 1000 * untrimmed
  print offset_untrimmed_mv
else
  echo untrimmed offset beyond the +-25 mV ramp
end
if abs(residual) < 0.5
  let offset_residual_mv = 1000 * abs(residual)
  print offset_residual_mv
else
  echo residual offset beyond the +-3 mV ramp
end

* final code
meas tran bit5 find v(code5) at=960n
meas tran bit4 find v(code4) at=960n
meas tran bit3 find v(code3) at=960n
meas tran bit2 find v(code2) at=960n
meas tran bit1 find v(code1) at=960n
meas tran bit0 find v(code0) at=960n
meas tran finished find v(done) at=960n
let final_code = 32 * (bit5 gt vdd_level / 2) + 16 * (bit4 gt vdd_level / 2) + 8 * (bit3 gt vdd_level / 2) + 4 * (bit2 gt vdd_level / 2) + 2 * (bit1 gt vdd_level / 2) + (bit0 gt vdd_level / 2)
let search_done = finished gt vdd_level / 2

* supply current while passing data
let judged_from = start_ns * 1e-9
let judged_to = (start_ns + 127 * bit_ps * 1e-3) * 1e-9
meas tran ivdd avg vvdd#branch from=$&judged_from to=$&judged_to
meas tran ivtt avg vvtt#branch from=$&judged_from to=$&judged_to
let idd_ma = -1000 * (ivdd + ivtt)

print final_code search_done idd_ma
wrdata cal.txt out
echo bit_ps $&bit_ps > cal.par
echo start_ns $&start_ns >> cal.par
echo bits 127 >> cal.par
.endc
.end
