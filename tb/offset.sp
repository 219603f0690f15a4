raklim untrimmed input offset at code 32
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.include $ROOT/tb/idle.inc
.param vdd=1.8 vtt=1.0

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* differential dc drive through 50 ohm at the termination level
vin drive 0 dc 0
esp srcp vtt drive 0 0.5
esn srcn vtt drive 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim
cload outp outn 100f

.control
set num_threads=1
save outp outn inp inn
dc vin -80m 80m 1m
let pins = v(inp) - v(inn)
let out = v(outp) - v(outn)
meas dc null find pins when out=0
let offset_mv = 1000 * null
print offset_mv
.endc
.end
