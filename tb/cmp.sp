strongarm comparator input offset behind the offset sense path
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.param vdd=1.8 vtt=1.0
.param period = 80n
.param delay = 40n
.param start = -10.5m
.param step = 1m
.param strobes = 21
.param tstop = {delay + period*strobes}

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* bias
xbias vdd 0 ibias itrim vbn vbl vbd vbp la_bias

* gain core at rest, for the common mode of its outputs
xcore vdd 0 vtt vtt corep coren x1p x1n vbn vbl la_core

* differential ramp at the driver inputs, rising by step from one strobe to the next
vramp ramp 0 pwl(0 {start} {tstop} {start + step*tstop/period})
bdp drvp 0 v = 0.5 * (v(corep) + v(coren)) + 0.5 * v(ramp)
bdn drvn 0 v = 0.5 * (v(corep) + v(coren)) - 0.5 * v(ramp)

* sense path as in raklim
xdrv vdd 0 drvp drvn outp outn vbd cml_driver
cload outp outn 100f
xsense vdd 0 outp outn bufp bufn vbn ls_follower
xlpf 0 bufp bufn lp ln rc_lpf

* strobe, one 10 ns period high in eight
vclk clkin 0 pulse(0 {vdd} {delay} 30p 30p 10n {period})
xbuf clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xcmp vdd 0 lp ln clk dec strongarm

.ic v(dec)=0

* the offset is a 0.1 mV difference between nodes near 1 V
.options reltol=1e-4

.csparam delay = {delay}
.csparam period = {period}
.csparam supply = {vdd}

.control
set num_threads=1
save v(lp) v(ln) v(dec) v(ramp)
let half = supply/2

* null and gain of the sense path ahead of the comparator, whose own offset can exceed the coarse ramp
dc vramp -40m 40m 1m
let vin = v(lp) - v(ln)
meas dc null find v(ramp) when vin=0
let ramp_low = null - 4m
let ramp_high = null + 4m
meas dc vin_low find vin at=$&ramp_low
meas dc vin_high find vin at=$&ramp_high
let gain = (vin_high - vin_low)/8m
setplot const

* a coarse ramp of 1 mV steps at the comparator inputs over +-10 mV around that null, then a fine one
* of 0.1 mV steps across its crossing
let stepsize = 1m/dc1.gain
let begin = dc1.null - 10.5*stepsize
let strobes = 21
let pass = 1
while pass <= 2
  alterparam start = $&begin
  alterparam step = $&stepsize
  alterparam strobes = $&strobes
  reset
  let tstop = delay + period*strobes
  tran 5n $&tstop
  let vin = v(lp) - v(ln)

  * first strobe to set dec
  let tdec = -1
  meas tran tdec when v(dec)=$&half rise=1 td=60n
  if tdec < 0
    echo error: dec never rose over the ramp
    quit 1
  end
  let k = floor((tdec - delay)/period)
  let tk = delay + period*k + 15p
  let tprev = tk - period

  * dec must be settled low before that strobe and high after it
  let tread = tk + 40n
  let tread_prev = tprev + 40n
  meas tran dec_now find v(dec) at=$&tread
  meas tran dec_before find v(dec) at=$&tread_prev
  if dec_now < 0.9*supply or dec_before > 0.1*supply
    echo error: dec rose without a clean decision at strobe $&k
    quit 1
  end

  meas tran above find vin at=$&tk
  meas tran below find vin at=$&tprev

  * the fine ramp starts 0.3 coarse steps below the ramp at the last low strobe
  let begin = begin + stepsize*(k - 0.5) - 0.3*stepsize
  let stepsize = stepsize/10
  let strobes = 17
  let pass = pass + 1
end

* midpoint of the comparator inputs at the two fine strobes around the step
let offset_mv = 500*(above + below)
echo offset_mv = $&offset_mv
quit 0
.endc

.end
