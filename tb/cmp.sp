strongarm comparator input offset behind the whole chain and its offset sense path
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.param vdd=1.8 vtt=1.0
.param period = 80n
.param delay = 40n
.param start = 0
.param step = 10u
.param strobes = 21
.param tstop = {delay + period*strobes}

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* trim code 32, inputs open
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vshort short 0 0

* 50 ohm sources at the termination level, an open-circuit differential ramp rising by step from
* one strobe to the next
vramp ramp 0 pwl(0 {start} {tstop} {start + step*tstop/period})
esp srcp vtt ramp 0 0.5
esn srcn vtt ramp 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

* strobe, one 10 ns period high in eight
vclk clkin 0 pulse(0 {vdd} {delay} 30p 30p 10n {period})
xbuf clkin 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim
cload outp outn 100f

.ic v(dec)=0

* the offset is a 0.1 mV difference between nodes near 1 V
.options reltol=1e-4

.csparam delay = {delay}
.csparam period = {period}
.csparam supply = {vdd}

.control
set num_threads=1
save v(xdut.sensep) v(xdut.sensen) v(dec) v(ramp)
let half = supply/2

* null and gain from the open-circuit drive to the comparator inputs, first coarse over the
* untrimmed offset of the chain and then fine, because the chain limits a few hundred uV away
dc vramp -40m 40m 0.5m
let vin = v(xdut.sensep) - v(xdut.sensen)
meas dc coarse find v(ramp) when vin=0
let fine_low = coarse - 0.5m
let fine_high = coarse + 0.5m
dc vramp $&fine_low $&fine_high 10u
let vin = v(xdut.sensep) - v(xdut.sensen)
meas dc null find v(ramp) when vin=0
let ramp_low = null - 50u
let ramp_high = null + 50u
meas dc vin_low find vin at=$&ramp_low
meas dc vin_high find vin at=$&ramp_high
let gain = (vin_high - vin_low)/100u
setplot const

* a coarse ramp of 1 mV steps at the comparator inputs over +-10 mV around that null, then a fine one
* of 0.1 mV steps across its crossing
let stepsize = 1m/dc2.gain
let begin = dc2.null - 10.5*stepsize
let strobes = 21
let pass = 1
while pass <= 2
  alterparam start = $&begin
  alterparam step = $&stepsize
  alterparam strobes = $&strobes
  reset
  let tstop = delay + period*strobes
  tran 5n $&tstop
  let vin = v(xdut.sensep) - v(xdut.sensen)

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
