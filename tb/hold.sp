raklim trim held over temperature: found at one end of the range, measured at the other
.include $ROOT/spice/raklim.spice
.include $ROOT/spice/la_core.spice
.include $ROOT/tb/bias.inc
.param vdd=1.8 vtt=1.0 trim_code=32 searching=0

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* differential dc drive through 50 ohm at the termination level
vin drive 0 dc 0
esp srcp vtt drive 0 0.5
esn srcn vtt drive 0 -0.5
rsp srcp inp 50
rsn srcn inn 50

* trim code from the parameter trim_code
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
save outp outn inp inn drive
setplot new
set results = $curplot
let temps = vector(2)
let temps[0] = -20
let temps[1] = 105
let found = vector(2)
let residual = vector(2)
let span = vector(2)

* each null from a coarse sweep and then a fine one around its crossing, because a dc point of the
* whole circuit is slow

* search at each end of the range as the logic does, on the chain's own output with the short
* closed: set each bit from code5 down and clear it when the output is high
let t = 0
while t < 2
  let celsius = temps[t]
  alterparam searching = 1
  let code = 0
  let bit = 32
  while bit >= 1
    let trial = code + bit
    alterparam trim_code = $&trial
    reset
    option temp=$&celsius
    op
    let difference = v(outp) - v(outn)
    set difference_v = "$&difference"
    setplot $results
    let difference = $difference_v
    if difference <= 0
      let code = trial
    end
    let bit = floor(bit / 2)
  end
  let found[t] = code

  * span of the whole code range, for the step ratio
  alterparam searching = 0
  alterparam trim_code = 0
  reset
  option temp=$&celsius
  dc vin -60m 60m 4m
  set coarse = $curplot
  let out = v(outp) - v(outn)
  meas dc near find v(drive) when out=0
  let fine_low = near - 2m
  let fine_high = near + 2m
  dc vin $&fine_low $&fine_high 0.1m
  destroy $coarse
  set sweep = $curplot
  let pins = v(inp) - v(inn)
  let out = v(outp) - v(outn)
  meas dc null0 find pins when out=0
  set null0_v = "$&null0"
  setplot $results
  destroy $sweep
  alterparam trim_code = 63
  reset
  option temp=$&celsius
  dc vin -60m 60m 4m
  set coarse = $curplot
  let out = v(outp) - v(outn)
  meas dc near find v(drive) when out=0
  let fine_low = near - 2m
  let fine_high = near + 2m
  dc vin $&fine_low $&fine_high 0.1m
  destroy $coarse
  set sweep = $curplot
  let pins = v(inp) - v(inn)
  let out = v(outp) - v(outn)
  meas dc null63 find pins when out=0
  set null63_v = "$&null63"
  setplot $results
  destroy $sweep
  let span[t] = $null0_v - $null63_v
  let t = t + 1
end

* each code held and measured at the other end of the range
let t = 0
while t < 2
  let other = 1 - t
  let celsius = temps[other]
  let held = found[t]
  alterparam trim_code = $&held
  reset
  option temp=$&celsius
  dc vin -6m 6m 0.5m
  set coarse = $curplot
  let out = v(outp) - v(outn)
  meas dc near find v(drive) when out=0
  let fine_low = near - 0.5m
  let fine_high = near + 0.5m
  dc vin $&fine_low $&fine_high 0.05m
  destroy $coarse
  set sweep = $curplot
  let pins = v(inp) - v(inn)
  let out = v(outp) - v(outn)
  meas dc null find pins when out=0
  set null_v = "$&null"
  setplot $results
  destroy $sweep
  let residual[t] = $null_v
  let t = t + 1
end

let cold_code = found[0]
let hot_code = found[1]
let cold_to_hot_mv = 1000 * residual[0]
let hot_to_cold_mv = 1000 * residual[1]
let hold_mv = 1000 * max(abs(residual[0]), abs(residual[1]))
let step_ratio = span[1] / span[0]
print cold_code hot_code cold_to_hot_mv hot_to_cold_mv hold_mv step_ratio
.endc
.end
