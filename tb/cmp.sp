strongarm comparator input offset through the rc low-pass

.param vcm = {vdd - 0.15}
.param period = 80n
.param delay = 40n
.param start = -12m
.param step = 1m
.param strobes = 25
.param tstop = {delay + period*strobes}

* supply
vdd vdd 0 {vdd}

* differential ramp, 50 ohm per side, rising by step from one strobe to the next
vp srcp 0 pwl(0 {vcm + start/2} {tstop} {vcm + (start + step*tstop/period)/2})
vn srcn 0 pwl(0 {vcm - start/2} {tstop} {vcm - (start + step*tstop/period)/2})
rsp srcp inp 50
rsn srcn inn 50

* strobe, one 10 ns period high in eight
vclk clkin 0 pulse(0 {vdd} {delay} 30p 30p 10n {period})
xbuf clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xlpf 0 inp inn lp ln rc_lpf
xcmp vdd 0 lp ln clk dec strongarm

.ic v(dec)=0

* the offset is a 0.1 mV difference between nodes near 1.65 v
.options reltol=1e-4

.csparam delay = {delay}
.csparam period = {period}
.csparam supply = {vdd}

.control
set num_threads=1
save v(lp) v(ln) v(dec)
let half = supply/2

* a coarse ramp of 1 mV steps over 24 mV, then a fine one of 0.1 mV steps across its crossing
let begin = -12m
let stepsize = 1m
let strobes = 25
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
  let begin = below - 0.3m
  let stepsize = 0.1m
  let strobes = 17
  let pass = pass + 1
end

* midpoint of the comparator inputs at the two fine strobes around the step
let offset_mv = 500*(above + below)
echo offset_mv = $&offset_mv
quit 0
.endc

.end
