raklim input short, closed and open differential resistance at the pins
.param vdd=1.8 vtt=1.0 closed=1

* supplies
vvdd vdd 0 {vdd}
vvtt vtt 0 {vtt}

* short driven as the search logic drives it, through a kit buffer
vctl ctl 0 {vdd * closed}
xbuf ctl 0 0 vdd vdd short sky130_fd_sc_hd__buf_2

* pins biased at vtt by the terminations alone, small differential current
xdut vdd 0 vtt inp inn short rx_term
iin inn inp dc 0 ac 1

.control
set num_threads=1
save inp inn short

* closed
op
set gate_v = "$&v(short)"
ac lin 1 1k 1k
let closed = real(v(inp) - v(inn))
set closed_v = "$&closed"

* open, the terminations alone at 1 khz and the pin capacitance at 100 mhz
alterparam closed = 0
reset
op
ac lin 1 1k 1k
let open = real(v(inp) - v(inn))
set open_v = "$&open"
ac lin 1 100meg 100meg
* one pin to ground in differential mode carries twice the capacitance across the pins
let cpin_ff = 2e15 * imag(1 / (v(inp) - v(inn))) / (2 * pi * 100e6)

* the terminations are in parallel with the closed short, so take them out
let closed_ohm = $closed_v
let open_ohm = $open_v
let short_ohm = 1 / (1 / closed_ohm - 1 / open_ohm)
let gate_v = $gate_v
print gate_v short_ohm open_ohm cpin_ff
.endc
.end
