raklim input-referred noise, integrated to 2 GHz
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.include $ROOT/tb/idle.inc
.param vdd=1.8 vtt=1.0

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* differential source through 50 ohm, noiseless so only the amplifier's noise is counted
vin drive 0 dc 0 ac 1
esp srcp vtt drive 0 0.5
esn srcn vtt drive 0 -0.5
rsp srcp inp 50 noisy=0
rsn srcn inn 50 noisy=0

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim
cload outp outn 100f

.control
set num_threads=1
noise v(outp,outn) vin dec 20 1meg 2g
setplot noise2

* the source drives the pins through a 50 ohm divider, so the pins see half of it
let vn_uvrms = 0.5e6 * inoise_total
let out_uvrms = 1e6 * onoise_total
print vn_uvrms out_uvrms
.endc
.end
