la_core small-signal differential gain into the cml driver
.include $ROOT/spice/la_core.spice
.include $ROOT/spice/cml_driver.spice
.include $ROOT/spice/la_bias.spice
.include $ROOT/tb/bias.inc
.param vdd=1.8 vtt=1.0

* supplies
vvdd vdd 0 {vdd}

* 50 ohm sources at the termination level, differential ac drive
vsp srcp 0 {vtt} ac 1
vsn srcn 0 {vtt} ac -1
rsp srcp inp 50
rsn srcn inn 50

* the trim dac is left off, so xp and xn carry only the stage's own currents
xcore vdd 0 inp inn corep coren xp xn vbn vbl vbs la_core
xdrv vdd 0 corep coren outp outn vbd cml_driver
xbias vdd 0 ibias itrim vbn vbl vbd vbp vbs la_bias
cload outp outn 100f

.control
set num_threads=1
save corep coren inp inn
ac dec 50 1meg 20g
let hd = (v(corep) - v(coren)) / (v(inp) - v(inn))
let hdb = db(hd)
meas ac gain_db find hdb at=1meg
let hcut = gain_db - 3
meas ac bw_hz when hdb=hcut fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz
.endc
.end
