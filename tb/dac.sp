raklim trim dac step referred to the input pins
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.param vdd=1.8 vtt=1.0 trim_code=32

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
vshort short 0 0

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
.endc
.end
