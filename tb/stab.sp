raklim follower loop stability, each cherry-hooper stage opened at its follower gates
.include $ROOT/build/stab/ch_stage_loop.spice
.include $ROOT/build/stab/la_core_loop.spice
.include $ROOT/build/stab/raklim_loop.spice
.include $ROOT/tb/bias.inc
.include $ROOT/tb/idle.inc
.param vdd=1.8 vtt=1.0

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* 50 ohm sources at the termination level
vsp srcp 0 {vtt}
vsn srcn 0 {vtt}
rsp srcp inp 50
rsn srcn inn 50

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim_loop
cload outp outn 100f

.control
set num_threads=1
save xdut.xcore.xs1.tp xdut.xcore.xs1.tn xdut.xcore.xs1.tpb xdut.xcore.xs1.tnb v.xdut.xcore.xs1.vtpbrk#branch v.xdut.xcore.xs1.vtnbrk#branch
save xdut.xcore.xs2.tp xdut.xcore.xs2.tn xdut.xcore.xs2.tpb xdut.xcore.xs2.tnb v.xdut.xcore.xs2.vtpbrk#branch v.xdut.xcore.xs2.vtnbrk#branch
save xdut.xcore.xs3.tp xdut.xcore.xs3.tn xdut.xcore.xs3.tpb xdut.xcore.xs3.tnb v.xdut.xcore.xs3.vtpbrk#branch v.xdut.xcore.xs3.vtnbrk#branch

let phase_margin_deg = 180
let loop_peak_db = -1000

* the loop gain combines a voltage and a current injection at the same break (middlebrook), so it
* holds at every frequency whatever the gate and tap impedances
foreach stage 1 2 3
  set break = xdut.xcore.xs{$stage}

  * differential voltage injection
  alter @v.{$break}.vtpbrk[acmag] = 0.5
  alter @v.{$break}.vtnbrk[acmag] = 0.5
  alter @v.{$break}.vtnbrk[acphase] = 180
  ac dec 40 1meg 20g
  set voltage = $curplot
  let tv = -(v({$break}.tp) - v({$break}.tn)) / (v({$break}.tpb) - v({$break}.tnb))
  alter @v.{$break}.vtpbrk[acmag] = 0
  alter @v.{$break}.vtnbrk[acmag] = 0

  * differential current injection into the gate side
  alter @i.{$break}.itpbrk[acmag] = 0.5
  alter @i.{$break}.itnbrk[acmag] = 0.5
  alter @i.{$break}.itnbrk[acphase] = 180
  ac dec 40 1meg 20g
  set current = $curplot
  let tap = i(v.{$break}.vtpbrk) - i(v.{$break}.vtnbrk)
  let ti = tap / (1 - tap)
  alter @i.{$break}.itpbrk[acmag] = 0
  alter @i.{$break}.itnbrk[acmag] = 0

  let tv = {$voltage}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let last = length(loop_db) - 1
  let peak = vecmax(loop_db)
  echo peak{$stage}_db = $&peak

  * phase margin at the last 0 dB crossing, read only where one exists
  let margin = 180
  if peak >= 0
    let margin = 0
    if loop_db[last] < 0
      meas ac phase find loop_deg when loop_db=0 fall=last
      let margin = 180 + phase
    end
  end

  setplot const
  let phase_margin_deg = min(phase_margin_deg, {$current}.margin)
  let loop_peak_db = max(loop_peak_db, {$current}.peak)
end

print phase_margin_deg loop_peak_db
.endc
.end
