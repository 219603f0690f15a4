raklim small-signal gain, bandwidth and group delay
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.include $ROOT/tb/idle.inc
.param vdd=1.8 vtt=1.0 flat_names=0
.csparam flat_names={flat_names}

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* 50 ohm sources at the termination level, differential ac drive
vsp srcp 0 {vtt} ac 1
vsn srcn 0 {vtt} ac -1
rsp srcp inp 50
rsn srcn inn 50

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim
cload outp outn 100f

.control
set num_threads=1
op

* tail margins, vds over vdsat, worst of the chain
* Every tail and sink mirrors the diode of its bias line at that diode's length and density, so
* the diode's vdsat stands for theirs: vbs for the stage-1 feedback-follower sinks, vbn for the
* other sinks, vbl for the stage tails and vbd for the driver tail. The merged core carries the schematic's net names, while signoff's own extraction
* names an inner net instance_net (flat_names=1).
set dot = "."
if flat_names > 0
  set dot = "_"
end
let vdsat = @m.xdut.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
let vdsatl = @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsatd = @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsats = @m.xdut.xbias.xmns.msky130_fd_pr__nfet_01v8[vdsat]
let margin = v(xdut.xdrv.s) - vdsatd
let margin = min(margin, v(xdut.xcore.xs1{$dot}fp) - vdsats)
let margin = min(margin, v(xdut.xcore.xs1{$dot}fn) - vdsats)
foreach stage 1 2 3
  let margin = min(margin, v(xdut.xcore.xs{$stage}{$dot}s2) - vdsatl)
  let margin = min(margin, v(xdut.xcore.xs{$stage}{$dot}s1) - vdsatl)
end
foreach stage 2 3
  let margin = min(margin, v(xdut.xcore.xs{$stage}{$dot}fp) - vdsat)
  let margin = min(margin, v(xdut.xcore.xs{$stage}{$dot}fn) - vdsat)
end
let margin = min(margin, v(xdut.xcore.f1p) - vdsat)
let margin = min(margin, v(xdut.xcore.f1n) - vdsat)
let margin = min(margin, v(xdut.xcore.f2p) - vdsat)
let margin = min(margin, v(xdut.xcore.f2n) - vdsat)
let margin = min(margin, v(xdut.corep) - vdsat)
let margin = min(margin, v(xdut.coren) - vdsat)
let tail_margin_mv = 1000 * margin
print tail_margin_mv

save outp outn inp inn
ac dec 50 1meg 20g
let hd = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hdb = db(hd)
meas ac gain_db find hdb at=1meg
let hcut = gain_db - 3
meas ac bw_hz when hdb=hcut fall=1
let bw_ghz = bw_hz / 1e9
print bw_ghz
let delay = -1 * deriv(cph(hd)) / (2 * pi)
meas ac gd_max max delay from=1meg to=1g
meas ac gd_min min delay from=1meg to=1g
let gdv_ps = (gd_max - gd_min) * 1e12
print gdv_ps

* curves for the datasheet
wrdata ac.txt hdb delay
.endc
.end
