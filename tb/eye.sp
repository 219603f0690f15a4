raklim eye, prbs7 at the input pins
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.include $ROOT/tb/idle.inc
.include $ROOT/tb/prbs.inc
.param vdd=1.8 vtt=1.0 bit_ps=500 amp_mv=10
.param start_ns={127 * bit_ps * 1e-3} stop_ns={254 * bit_ps * 1e-3 + 2}
.csparam bit_ps={bit_ps}
.csparam start_ns={start_ns}
.csparam stop_ns={stop_ns}

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* 50 ohm sources at the termination level, twice amp_mv open circuit for amp_mv at the pins
bsp srcp 0 v = v(vtt) + {amp_mv * 5e-4} * (2 * v(prbs) - 1)
bsn srcn 0 v = v(vtt) - {amp_mv * 5e-4} * (2 * v(prbs) - 1)
rsp srcp inp 50
rsn srcn inn 50

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim
cload outp outn 100f

.control
set num_threads=1
save outp outn
let tstop = stop_ns * 1e-9
tran 5p $&tstop 0 10p
wrdata eye.txt v(outp)-v(outn)
echo bit_ps $&bit_ps > eye.par
echo start_ns $&start_ns >> eye.par
echo bits 127 >> eye.par
.endc
.end
