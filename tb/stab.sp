raklim follower loop stability, each cherry-hooper stage opened at its follower gates
.include $ROOT/build/stab/ch_stage_loop.spice
.include $ROOT/tb/bias.inc
.param vdd=1.8 vtt=1.0

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* 50 ohm sources at the termination level
vsp srcp 0 {vtt}
vsn srcn 0 {vtt}
rsp srcp inp 50
rsn srcn inn 50

* code 32
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vshort short 0 0

* chain with opened stages, as in la_core and raklim
xterm vdd 0 vtt inp inn short rx_term
xs1 vdd 0 inp inn s1p s1n x1p x1n vbn ch_stage_loop
xf1 vdd 0 s1p s1n f1p f1n vbn ls_follower
xs2 vdd 0 f1p f1n s2p s2n x2p x2n vbn ch_stage_loop
xf2 vdd 0 s2p s2n f2p f2n vbn ls_follower
xs3 vdd 0 f2p f2n s3p s3n x3p x3n vbn ch_stage_loop
xf3 vdd 0 s3p s3n corep coren vbn ls_follower
xdrv vdd 0 corep coren outp outn vbn cml_driver
xbias vdd 0 ibias itrim vbn vbp la_bias
xdac vdd 0 vbp code5 code4 code3 code2 code1 code0 x1n x1p trim_dac
cload outp outn 100f
xsense vdd 0 outp outn bufp bufn vbn ls_follower
xlpf 0 bufp bufn sensep sensen rc_lpf

.control
set num_threads=1
op
save xs1.tp xs1.tn xs1.tpb xs1.tnb xs2.tp xs2.tn xs2.tpb xs2.tnb xs3.tp xs3.tn xs3.tpb xs3.tnb

* the sweep stops at 20 GHz, where the follower gate capacitance starts to load the tap and voltage injection reads high

* stage 1
alter @v.xs1.vtpbrk[acmag] = 0.5
alter @v.xs1.vtnbrk[acmag] = 0.5
alter @v.xs1.vtnbrk[acphase] = 180
ac dec 40 1meg 20g
let loop = -(v(xs1.tp) - v(xs1.tn)) / (v(xs1.tpb) - v(xs1.tnb))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac peak1_db max loop_db
meas ac cross1 when loop_db=0 fall=last
meas ac phase1 find loop_deg when loop_db=0 fall=last
let last = length(loop_db) - 1
if peak1_db < 0
  let margin1 = 180
else
  if loop_db[last] < 0
    let margin1 = 180 + phase1
  else
    let margin1 = 0
  end
end
alter @v.xs1.vtpbrk[acmag] = 0
alter @v.xs1.vtnbrk[acmag] = 0

* stage 2
alter @v.xs2.vtpbrk[acmag] = 0.5
alter @v.xs2.vtnbrk[acmag] = 0.5
alter @v.xs2.vtnbrk[acphase] = 180
ac dec 40 1meg 20g
let loop = -(v(xs2.tp) - v(xs2.tn)) / (v(xs2.tpb) - v(xs2.tnb))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac peak2_db max loop_db
meas ac cross2 when loop_db=0 fall=last
meas ac phase2 find loop_deg when loop_db=0 fall=last
let last = length(loop_db) - 1
if peak2_db < 0
  let margin2 = 180
else
  if loop_db[last] < 0
    let margin2 = 180 + phase2
  else
    let margin2 = 0
  end
end
alter @v.xs2.vtpbrk[acmag] = 0
alter @v.xs2.vtnbrk[acmag] = 0

* stage 3
alter @v.xs3.vtpbrk[acmag] = 0.5
alter @v.xs3.vtnbrk[acmag] = 0.5
alter @v.xs3.vtnbrk[acphase] = 180
ac dec 40 1meg 20g
let loop = -(v(xs3.tp) - v(xs3.tn)) / (v(xs3.tpb) - v(xs3.tnb))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac peak3_db max loop_db
meas ac cross3 when loop_db=0 fall=last
meas ac phase3 find loop_deg when loop_db=0 fall=last
let last = length(loop_db) - 1
if peak3_db < 0
  let margin3 = 180
else
  if loop_db[last] < 0
    let margin3 = 180 + phase3
  else
    let margin3 = 0
  end
end

let phase_margin_deg = min(ac1.margin1, min(ac2.margin2, ac3.margin3))
let loop_peak_db = max(ac1.peak1_db, max(ac2.peak2_db, ac3.peak3_db))
print phase_margin_deg loop_peak_db
.endc
.end
