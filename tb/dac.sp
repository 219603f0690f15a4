raklim trim dac step referred to the input pins
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.include $ROOT/build/extracted/la_core_sinks.inc
.param vdd=1.8 vtt=1.0 trim_code=32 searching=0
.csparam sink_p={sink_p}
.csparam sink_n={sink_n}

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* differential dc drive through 50 ohm at the termination level
vin drive 0 dc 0
esp srcp vtt drive 0 0.5
esn srcn vtt drive 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

* trim code from the parameter code
vc5 code5 0 {vdd * floor(trim_code / 32)}
vc4 code4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vc3 code3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vc2 code2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vc1 code1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vc0 code0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
vclk cmp_clk 0 0
vshort short 0 {vdd * searching}

xdut vdd 0 vtt inp inn outp outn ibias itrim code5 code4 code3 code2 code1 code0 cmp_clk short dec raklim
cload outp outn 100f

.control
set num_threads=1
setplot new
set results = $curplot
let trim = vector(64)
let index = 0
let guess = 0
let width = 0.025

* input at which the output crosses zero, for every code; after the first code
* the window follows the last two crossings, to keep the sweeps short
save outp outn inp inn
while index < 64
  alterparam trim_code = $&index
  reset
  let low = 2 * (guess - width)
  let high = 2 * (guess + width)
  dc vin $&low $&high 1m
  set sweep = $curplot
  let pins = v(inp) - v(inn)
  let out = v(outp) - v(outn)
  meas dc null find pins when out=0
  set null_v = "$&null"
  setplot $results
  destroy $sweep
  let trim[index] = -1 * $null_v
  if index > 0
    let guess = -2 * trim[index] + trim[index - 1]
  else
    let guess = -1 * trim[index]
  end
  let width = 0.003
  let index = index + 1
end

* signed steps, positive when a higher code raises v(outp) - v(outn)
let steps = 1000 * (trim[1,63] - trim[0,62])
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let span_mv = 1000 * (trim[63] - trim[0])
let range_mv = 1000 * min(trim[63] - trim[32], trim[32] - trim[0])
if step_min_mv > 0
  let step_mv = step_max_mv
else
  let step_mv = step_min_mv
end
print step_mv step_max_mv step_min_mv span_mv range_mv

* vsd over vdsat of every trim cell and of the switches that are on, at both ends of the code
* range, on both sides of the bit-5 change, and at code 32 with the search unit steered to outn
* A device that cannot be read leaves its sentinel, which fails the figure.
compose codes values 0 31 32 63 32
compose searches values 0 0 0 0 1
let cell_margin = 1
let switch_margin = 1
let sink_least = 1
let side_most = 0
let unread_total = 0
set sink_first = xm$&sink_p
set sink_second = xm$&sink_n
let case = 0
while case < 5
  let code = codes[case]
  let searching = searches[case]
  set code_v = "$&code"
  set searching_v = "$&searching"
  alterparam trim_code = $code_v
  alterparam searching = $searching_v
  reset
  op
  set point = $curplot
  let cells = 1
  let switches = 1
  foreach bit 0 1 2 3 4 5
    let units = 2 ^ $bit
    let unit = 0
    while unit < units
      set device = xmc{$bit}_$&unit
      let vds = -1
      let vdsat = 1
      let vds = @m.xdut.xdac.{$device}.msky130_fd_pr__pfet_01v8[vds]
      let vdsat = @m.xdut.xdac.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
      let cells = min(cells, vds - vdsat)
      let unit = unit + 1
    end
    if floor($code_v / units) - 2 * floor($code_v / (2 * units)) > 0.5
      set device = xmsp$bit
    else
      set device = xmsn$bit
    end
    let vds = -1
    let vdsat = 1
    let vds = @m.xdut.xdac.{$device}.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xdut.xdac.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    let switches = min(switches, vds - vdsat)
  end
  let vds = -1
  let vdsat = 1
  let vds = @m.xdut.xdac.xmcs.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xdac.xmcs.msky130_fd_pr__pfet_01v8[vdsat]
  let cells = min(cells, vds - vdsat)
  if $searching_v > 0.5
    set device = xmss
  else
    set device = xmsd
  end
  let vds = -1
  let vdsat = 1
  let vds = @m.xdut.xdac.{$device}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @m.xdut.xdac.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  let switches = min(switches, vds - vdsat)

  * stage-1 follower sinks against the dac current into either side
  * The merged core keeps Magic's device names, so make build looks the sinks up by their
  * terminals (tools/sink_probes.tcl).
  let unread = 0
  let first = 1e9
  let second = 1e9
  let first = @m.xdut.xcore.{$sink_first}.msky130_fd_pr__nfet_01v8[id]
  let second = @m.xdut.xcore.{$sink_second}.msky130_fd_pr__nfet_01v8[id]
  let unread = unread + (abs(first) gt 1e8) + (abs(second) gt 1e8)
  let sinks = min(abs(first), abs(second))
  let outp_current = 0
  let outn_current = 0
  foreach bit 0 1 2 3 4 5
    let current = 1e9
    let current = @m.xdut.xdac.xmsp{$bit}.msky130_fd_pr__pfet_01v8[id]
    let unread = unread + (abs(current) gt 1e8)
    let outp_current = outp_current + abs(current)
    let current = 1e9
    let current = @m.xdut.xdac.xmsn{$bit}.msky130_fd_pr__pfet_01v8[id]
    let unread = unread + (abs(current) gt 1e8)
    let outn_current = outn_current + abs(current)
  end
  let current = 1e9
  let current = @m.xdut.xdac.xmss.msky130_fd_pr__pfet_01v8[id]
  let unread = unread + (abs(current) gt 1e8)
  let outn_current = outn_current + abs(current)
  let side = max(outp_current, outn_current)
  set sinks_v = "$&sinks"
  set side_v = "$&side"
  set unread_v = "$&unread"
  echo sink currents $&first $&second, dac current into outp $&outp_current and outn $&outn_current at code $code_v

  set cells_v = "$&cells"
  set switches_v = "$&switches"
  setplot $results
  destroy $point
  let cell_margin = min(cell_margin, $cells_v)
  let switch_margin = min(switch_margin, $switches_v)
  let sink_least = min(sink_least, $sinks_v)
  let side_most = max(side_most, $side_v)
  let unread_total = unread_total + $unread_v
  let case = case + 1
end
let cell_margin_mv = 1000 * cell_margin
let switch_margin_mv = 1000 * switch_margin
print cell_margin_mv switch_margin_mv

* left unprinted when a sink or a switch could not be read
if unread_total < 0.5
  let sink_ratio = sink_least / side_most
  print sink_ratio
else
  echo stage-1 follower sinks or dac switches not found
end
.endc
.end
