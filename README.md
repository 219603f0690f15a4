# raklim

raklim is a self-trimming CMOS limiting amplifier for the SKY130 process. It is
the receive front end of a 2 Gb/s chip-to-chip lane: data enter through an on-die
50 ohm termination to vtt, pass three Cherry-Hooper stages with source-follower
feedback and level-shifting followers, and leave through a CML driver. The input
offset is trimmed once at power-up by a 6-bit PMOS current-steering DAC on the
stage-1 drains, set by a successive-approximation search in SystemVerilog that
reads a StrongARM comparator behind an RC low-pass on the output. The path has
no offset-cancellation loop, so its group delay is flat down to DC.

```
  vtt
   |  rx_term: 2 x 50R, short              la_core (drawn)
 inp/inn --+--> ch_stage -> ls_follower -> ch_stage -> ls_follower -> ch_stage -> ls_follower --> cml_driver --> outp/outn
              (1) ^ xn/xp                                                                                   |       100 fF
                  |                                                                                         |
              trim_dac <-- code5..0 --+                                                                     v
                                      |                                                               ls_follower
                                 raklim_cal  <-- dec -- strongarm <-- rc_lpf <--------------------------------+
        short <--------------------+  clk 100 MHz, rst_n      ^ cmp_clk
 ibias (100 uA at 27 C, PTAT over res_high_po) -> la_bias -> vbl, vbd, vbn (stage tails, driver tail, sinks)
 itrim (36.4 uA at 27 C, a third PTAT, over res_high_po) -> la_bias -> vbp (trim_dac), vbs (stage-1 follower sinks)
```

## Results

The figures below are those of `.ci/run` on a fresh clone of this project on
2026-12-22 (`signoff run` on `signoff/drawn_chain.toml`, `signoff/la_core.toml`
and `signoff/raklim.toml`, 21 minutes 44 seconds of wall time and 112 CPU
minutes of user time under `time` on an otherwise idle 8-core machine). la_core
is simulated from its drawn layout: Magic's capacitance-only extraction with
the fingers of each device merged into one finger with m and mult, and the
resistor heads, the pairs' source wiring and the wiring in front of the signal
gates put back as fixed resistors (see Layout). The rows marked resistive
extraction are the whole chain with la_core from Magic's extraction with wire
resistance. Every other cell is its schematic, and signoff labels every row
"on the schematic" whatever was simulated. The phase margin comes from
loop-break copies of the schematics, the model row compares the real-number
model with the extracted chain, the logic rows come from Icarus and the flow
rows from the routed block. The core row is la_core alone on its resistive
extraction. `doc/datasheet.rst` holds every row at every corner with the
conditions, the model's parameters, the offsets of each sample, the plots, the
crossings and the records of the drawn core, rebuilt from the same run by
`make datasheet`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Differential gain | at least 30 dB | 40.6 | 35.5 | 42.1 | 39.8 | 33.7 | met |
| -3 dB bandwidth | at least 1.5 GHz | 1.92 | 1.57 | 1.56 | 2.30 | 1.99 | met |
| Group delay variation, 1 MHz to 1 GHz | at most 25 ps | 17.0 | 21.7 | 24.5 | 12.2 | 15.4 | met |
| Differential gain, resistive extraction of the drawn core (own row) | at least 30 dB | 40.4 | 35.4 | 41.9 | 39.5 | 33.5 | met |
| -3 dB bandwidth, resistive extraction (own row) | at least 1.5 GHz | 1.837 | 1.510 | 1.502 | 2.177 | 1.901 | met |
| Group delay variation, resistive extraction (own row) | at most 25 ps | 16.7 | 20.2 | 23.3 | 12.4 | 14.8 | met |
| Phase margin of the follower loops | at least 45 deg | 180 | 180 | 180 | 180 | 180 | met, loop gain under 0 dB |
| Output swing, 2 Gb/s PRBS7 of 10 mVppd | at least 300 mVppd | 694 | 460 | 905 | 596 | 373 | met |
| Vertical eye, 2 Gb/s | at least 70 % | 98.3 | 98.8 | 98.5 | 98.2 | 98.8 | met |
| Vertical eye, 2.5 Gb/s (stretch) | at least 50 % | 96.9 | 98.8 | 98.7 | 97.7 | 96.4 | met |
| Vertical eye at 400 mVppd (own row) | at least 70 % | 98.7 | 98.4 | 98.4 | 99.1 | 98.6 | met |
| Bit errors at 400 mVppd (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Zero-crossing spread at 400 mVppd (own row) | at most 25 ps | 14.1 | 21.1 | 23.8 | 7.9 | 10.7 | met |
| Vertical eye at 800 mVppd (own row) | at least 70 % | 98.7 | 98.5 | 98.4 | 99.0 | 98.6 | met |
| Bit errors at 800 mVppd (own row) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Zero-crossing spread at 800 mVppd (own row) | at most 25 ps | 14.6 | 21.2 | 24.9 | 8.2 | 11.0 | met |
| Largest trim step at the pins | at most 0.6 mV | 0.504 | 0.529 | 0.518 | 0.501 | 0.573 | met |
| Bit errors after the power-up trim, whole circuit | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Supply current, vdd and vtt | at most 24 mA | 18.2 |  |  |  |  | met |
| Noise at the pins to 2 GHz, from .noise (stretch) | at most 400 uVrms | 174 | 175 | 193 | 161 | 183 | met |
| Model bandwidth against the chain's | at most 10 % | 0.86 | 0.50 | 0.87 | 0.57 | 0.34 | met |
| la_core alone, resistive extraction (own row) | at least 25 dB | 32.0 | 27.5 | 32.8 | 31.8 | 26.3 | met |
| Gain margin (own row) | at least 33 dB | 40.6 | 35.5 | 42.1 | 39.8 | 33.7 | met |
| Bandwidth margin (own row) | at least 1.65 GHz | 1.92 | 1.57 | 1.56 | 2.30 | 1.99 | open, in `signoff/pending` |
| Swing margin (own row) | at least 330 mVppd | 694 | 460 | 905 | 596 | 373 | met |
| Smallest tail margin (own row) | at least 50 mV | 229 | 98 | 84 | 346 | 61 | met |
| Trim range from code 32 (own row) | at least 15.2 mV | 15.49 | 16.16 | 15.94 | 15.37 | 17.48 | met |
| Smallest trim cell margin (own row) | at least 50 mV | 171 | 161 | 182 | 155 | 144 | met |
| Stage-1 sinks over the trim full scale (own row) | at least 1.5 | 1.77 | 1.99 | 1.89 | 1.63 | 1.93 | met |
| Closed input short (own row) | at most 8 ohm | 3.2 | 3.0 | 5.0 | 2.3 | 2.9 | met |
| Residual after a trim with the far end at -2 mV (own row) | at most 1 mV | 0.23 | 0.23 | 0.23 | 0.23 | 0.26 | met |

| Row over mismatch or of the logic | Limit | Figure | Status |
|---|---|---|---|
| Comparator offset, sigma of 20 samples at tt | at most 3 mV | 1.62 mV | met |
| Residual offset after the trim, 8 samples at tt, far end at +2 mV | at most 1 mV | 0.002 to 0.40 mV | met |
| Offset before the trim, 8 samples at tt (reported) | none | -2.3 to +3.7 mV | reported |
| Trim held from -20 C to 105 C and back, 8 samples at ss_cold (own row) | at most 1 mV | 0.10 to 0.71 mV | met |
| Trim step at 105 C over -20 C, 8 samples at ss_cold (own row) | 0.98 to 1.02 | 0.999 to 1.009 | met |
| Failed checks of the logic testbench | 0 | 0 | met |
| Unknown outputs of raklim_cal after reset | 0 | 0 | met |
| Setup slack, routed, slow and fast corners with a 5% derate | at least 0 ns | 6.10 ns | met |
| Hold slack, routed, slow and fast corners with a 5% derate | at least 0 ns | 0.10 ns | met |
| Routing DRC and antenna violations | 0 | 0 | met |
| Core area of the routed search logic (stretch) | none | 1783 um2, 71 cells | reported |

The whole chain with la_core from its resistive extraction (rails, gate poly,
resistor heads and wiring as drawn) meets the gain, bandwidth and group delay
rows at every corner in `signoff/drawn_chain.toml`, with the bandwidth at
ss_hot only just over 1.5 GHz. The merged netlist agrees with it within
0.34 dB and 1.43 ps at every corner and within 4.63% of bandwidth at four
corners, but gives 5.52% more bandwidth at ff_cold, over the 5% tolerance (the
table is in the datasheet). The design's own bandwidth margin (1.65 GHz) is
missed at the slow corners, and the trim range at the ff high-resistor
crossings. All three are listed in `signoff/pending`.

## Cells

Every leaf is a hand-written SPICE subcircuit in its own file under `spice/`.
`la_core` (three stages and three followers) and `raklim` (every analog block)
are netlists of instances only. la_core is drawn (`layout/`), and every
testbench of `signoff/raklim.toml` simulates its extracted netlist.

| Cell | Ports | Function |
|---|---|---|
| rx_term | vdd vss vtt inp inn short | 50 ohm from each input to vtt, native nfet short across the inputs |
| ch_stage | vdd vss inp inn outp outn xp xn vbn vbl vbs | Cherry-Hooper stage with follower feedback and a cascoded second pair, its feedback-follower sinks on vbs |
| ls_follower | vdd vss inp inn outp outn vbn | level-shifting source followers |
| cml_driver | vdd vss inp inn outp outn vbd | differential pair with poly loads |
| trim_dac | vdd vss vbp code5 .. code0 search outp outn | 6-bit binary PMOS current-steering DAC, and one unit that moves it half a step down while search is high |
| rc_lpf | vss inp inn outp outn | series res_high_po and MIM capacitor a side |
| strongarm | vdd vss inp inn clk dec | StrongARM latch with a NAND set-reset latch |
| la_bias | vdd vss ibias itrim vbn vbl vbd vbp vbs | ibias mirrored up four times into three NMOS diodes (sinks, stage tails, driver tail), PMOS diode for itrim, six trim units into the diode of the stage-1 feedback-follower sinks |

The ports of raklim are vdd, vss, vtt, inp, inn, outp, outn, ibias, itrim,
code5 to code0, cmp_clk, short and dec. trim_dac outp is wired to stage-1 xn,
so raising the code raises v(outp) - v(outn). The offset sense path takes its
own ls_follower, so the low-pass capacitors stay off the signal path.

Every tail and sink but the stage-1 feedback-follower sinks mirrors one of three
NMOS diodes in la_bias, each fed 0.4 mA from ibias mirrored up four times, so
that every gate line charges within the reset. The stage tails mirror the
768/0.5 diode on vbl, at a density low enough that their Vdsat stays near 60 mV
at tt, because 2kT/q adds to it hot. The driver tail mirrors a diode of the same
density on vbd, a line of its own, because on vbl its gate overlap carried the
driver's common mode into every stage tail and put a group delay step near 10
MHz. The other follower sinks mirror the 64/0.5 diode on vbn at four times that
density: they have headroom to spare, and their smaller drains keep the follower
outputs fast. The trim cells mirror a PMOS diode fed by itrim, so the step (2 Iu
/ gm1) follows the ratio of two voltages over the same resistor type. itrim is a
third PTAT because gm1 of the moderately inverted input pair falls more slowly
than 1/T. The trim cells are 4/4 devices, whose Vdsat is about 0.22 V at tt.
Their switches are driven between vdd and a low level that trim_dac makes for
itself, one switch Vsg below a resistor drop under vdd, so every cell drain sits
about 0.4 V below vdd at tt and the switches keep the rest of the headroom to
the stage-1 drains. Both stay saturated at every corner and crossing, and the
dac testbench prints the smallest margin of each.

The stage-1 feedback-follower sinks mirror a diode of their own on vbs, which
six trim units from vbp feed. At a large input the follower on the side whose
input device is off carries only its sink, while the trim DAC still puts up to
63 units into that pair drain and through Rf into the follower's source. A sink
smaller than that current lets the follower cut off and the drain creep up over
tens of nanoseconds, which delays each edge by the length of the run before it.
A PTAT sink on vbn would fall furthest below the nearly flat DAC current cold,
so these sinks follow the trim reference and carry at least 1.5 times the DAC's
full scale into one side at every corner (sink_ratio of the dac testbench). The
diode is 0.64/0.5, at the sinks' length and as narrow as the corners allow,
because every unit on vbp slows its settling in the reset. At 0.42 um the kit's
width-dependent threshold moved the mirror ratio from 23 to 32 over the corners.
The sinks of stages 2 and 3 see no DAC current and stay on vbn.

The search logic `rtl/raklim_cal.sv` holds the code at 32 in reset, then sets
each bit from code5 down: six clocks to settle, one clock of cmp_clk, one clock
to read dec, and the trial bit is cleared when dec is 1. The inputs are shorted
from reset release until done rises, 52 clocks later. The short also drives
trim_dac's search input, so the search runs half a step below the held code
and, on settled levels, rounds to the nearest code rather than truncating to
the one below (logic testbench, on the model); at the 200 ns minimum reset
the transistor circuit need not (see Calibration conditions).

## Calibration conditions

ibias and itrim are valid once vdd reaches 1.71 V, and rst_n is held low for at
least 200 ns after that. At that minimum the switch low level of trim_dac is
still settling at the first decisions, and the search was seen to end one or
more codes from the nearest one (whole-circuit runs on the schematics over
mismatch samples at tt, ss_hot and ss_cold, which no testbench of the project
repeats), so no bound of half a step plus the comparator's offset is given
under that reset. The residual row over mismatch samples is taken with rst_n
released about 280 ns after the biases (cal testbench), and the trim
testbench's own row at the minimum, on the nominal sample only. The far end
may idle at up to +-2 mV at the open pins during the search, which the short
(at most 5.0 ohm at ss_hot) takes below 0.2 mV. The code is held after the
search over the whole temperature range.

## Layout

`layout/la_core.tcl` draws la_core in Magic from the kit's device generators.
It follows `spice/la_core.spice`, takes every size and every device's nets from
`spice/ch_stage.spice` and `spice/ls_follower.spice`, and draws every wire
itself. Each stage is mirrored about its centre line, the pairs are
interdigitated or cross-coupled between dummies, each tail and each cascode
stands in a row of its own between dummies, and the load and feedback
resistors of both sides stand side by side between dummies. The core is
109.8 um by 777.6 um.

The kit contacts a gate shorter than 0.26 um at one end only, top and bottom
in turn, and Magic's resistive extraction gives each finger's poly as one
resistor to its middle. Each unit of two fingers therefore gets a poly bar at
both ends, so that every finger is fed from both ends. The feedback followers
stand on 80 fingers of 4 um, whose gates extract at 6.6 ohm, and each tap
reaches them through 2.9 ohm of wiring on metal3 over the rows. Both pairs of
a stage stand on 16 fingers, and the input pair's drain tracks are 0.4 um
tall, to keep capacitance off xp and xn. The nets of the follower loops run
on metal3 lines 1.2 um wide, xp and xn on lines 0.5 um wide, the stage
outputs on 0.6 um and the follower outputs, the longest nets of the core, on
1.6 um. The follower outputs stay wide because their wiring and the input
pairs' gates cost about 4% of bandwidth in the resistive extraction.

Power runs along the whole height on straps as wide as the rows, vss on metal5 and vdd
on metal4, with both pins at half height, where the core must be fed. signoff's
resistive extraction keeps one label of a connected net, so pins at both ends
would be extracted as a rail fed from one end. Every tail and sink current
lay within 2.7% of its value in the capacitance-only extraction on the core
before this revision, which was not checked again.

A resistor's l in the netlist is its whole value, heads included. The body is
drawn short by the two heads of `layout/heads.tcl`, measured in Magic's
resistive extraction from the body to the metal that the wiring uses, so the
drawn resistor measures its netlist value there.
LVS compares the drawn bodies with `build/lvs/ch_stage.spice`, which
`tools/as_drawn.tcl` writes. signoff takes one schematic a cell for LVS and
for schematic runs, so `signoff sim --schematic` on a configuration that holds
the drawn core simulates the bodies without their heads, which is not the
designed circuit (listed in `signoff/pending`). The designed circuit on its
schematics is `tb/schematic.toml` (`make schematic`). The stab testbench opens
the loops in copies of `spice/ch_stage.spice`, whose values are the designed
values.

The whole-circuit testbenches simulate `build/extracted/la_core_merged.spice`:
the capacitance-only extraction of `layout/extract.toml` with the fingers of
each device merged by `tools/merge_fingers.tcl` into one finger with m and mult
equal to the finger count, which keeps the kit's width-dependent corner shift
and mismatch area of the drawn fingers, and with each resistor's heads put back
as fixed resistors, as the resistive extraction has them. The source wiring
that the two halves of a pair share carries their differential current and
degenerates each half (1.48 ohm for the input pair and 1.86 ohm for the
second pair, with every finger carrying an equal share), which cost 0.6 dB of
the chain's gain at ss_cold, so the merged netlist puts it back as a fixed
resistor at each half's sources. `tools/wire_ohms.py` prints both the heads
and the source wiring. `make merge-check`
compares it with Magic's per-finger netlist. `signoff/drawn_chain.toml` runs
the whole chain's ac testbench in CI with la_core from its resistive
extraction (rails, gates, heads and wiring as drawn) at the five corners, with
the gain, bandwidth and group delay rows of the specification. The merged
netlist must agree with it within 0.5 dB, 5% of bandwidth and 2 ps, and the
datasheet tables the two side by side from the same run.
Magic numbers the devices of the merged netlist afresh whenever the layout
changes, so `make build` also writes `build/extracted/la_core_sinks.inc`, the
numbers of the stage-1 feedback-follower sinks found by their terminals
(`tools/sink_probes.tcl`), which the dac testbench reads.

`make layout` draws `build/layout/la_core.gds` and runs
`signoff run signoff/la_core.toml`: DRC in KLayout and Magic, LVS, extraction
with wire resistance, the core's gain row at the five corners, and the planted
layout fault (`tests/faults/crossed_second_pair.patch`), which LVS catches.

![la_core](doc/la_core_layout.png)

## Use

signoff, the project's sign-off command, is a tool this project needs. It is
installed on the machine image with ngspice 45 (with d_cosim), Icarus Verilog 13,
Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

On a fresh machine, two commands do all of the set-up and run the main job and
the tests:

    make sim CORNER=tt TEMP=27
    make test

Other targets:

| Command | What it does |
|---|---|
| `make stage GAIN=3.2 SWING=0.4` | the device figures of ch_stage at I0/2 from one operating point, then the candidate (Rf, R2/R1) sets with their predicted and simulated gain, the prediction's error, bandwidth and group delay variation, the worst error over the grid, and the flattest set (optional `DROP=0.17`, `RATIOS="0.5 1 2"`) |
| `make sim CORNER=ss TEMP=105` | ac and eye testbenches at the configured corner of that process nearest TEMP, run at TEMP |
| `make layout` | draws la_core and signs it off as above |
| `make cal SEED=3` | whole circuit at tt on the schematic with one mismatch draw of ngspice's own seed: untrimmed offset, final code, residual offset, bit errors |
| `make model CORNER=tt TEMP=27` | the model testbench at the configured corner nearest the process and TEMP: prints each block's gain, f0, q and limit, the driver's swing, the offset and trim step, the model's and the chain's gain and bandwidth, and bw_error_pct, then the parameter file |
| `make datasheet` | rewrites the tables and plots under `doc/datasheet/` from the last sign-off runs in `build/signoff` (`tools/datasheet.tcl`, with gnuplot) |
| `make offset-sweep` | untrimmed offset over 50 mismatch samples at tt, into `build/offset-sweep` |
| `make crossings` | ac, stab, dac, eye, cal and short at the crossings of `tb/crossings.toml`, outside CI, into `build/crossings` |
| `make merge-check` | ac and eye at ss_cold and fs_cold on the merged netlist and on Magic's per-finger netlist, outside CI, into `build/merge-check` |
| `make schematic` | ac and eye at the five corners on the designed schematics (`tb/schematic.toml`), every resistor at its whole value, outside CI, into `build/schematic` |
| `make test` | builds the logic, the loop-break copies and the layout, runs the Tcl tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` |

`make stage GAIN=3.2 SWING=0.4` printed this on 2026-12-22 (schematic of
ch_stage at tt, its tail from la_bias), before the pairs and followers were
redrawn and the tails raised; it was not run again since. The lengths are whole values, heads
included:

    ch_stage sets for gain 3.2 and swing 0.4 Vppd, I0 0.94 mA
    devices at I0/2: gm1 8.657 mS, go1 0.5428 mS, gm2 8.373 mS, go2 0.5315 mS, follower gain 0.890, rs 84.2 ohm
      R2/R1   R1/ohm   R2/ohm   Rf/ohm  G_pred   G_sim  error%  BW/GHz  GDV/ps
       0.50    141.8     70.9    430.5   3.200   3.154    +1.5    5.34    9.03
       0.75    121.6     91.2    394.7   3.200   3.169    +1.0    5.52    6.99
       1.00    106.4    106.4    367.8   3.200   3.181    +0.6    5.64    5.48
       1.50     85.1    127.7    330.2   3.200   3.196    +0.1    5.75    3.34
       2.00     70.9    141.8    305.2   3.200   3.206    -0.2    5.74    1.90
       3.00     53.2    159.6    273.8   3.200   3.219    -0.6    5.59    0.09  flattest
       4.00     42.6    170.2    255.0   3.200   3.228    -0.9    5.40    1.14
       5.00     35.5    177.3    242.5   3.200   3.233    -1.0    5.24    1.95
       6.00     30.4    182.4    233.6   3.200   3.237    -1.1    5.11    2.54
       8.00     23.6    189.1    221.6   3.200   3.241    -1.3    4.91    3.35
    prediction against simulation: worst 1.5% over 10 sets
    flattest set R2/R1 3.00: l 8.765, 13.055 and 45.130 um for r1, r2 and rf
    reproduce with: tclsh tools/stage.tcl --gain 3.2 --swing 0.4 --i0 0.94m --band 2g --ratios 3.0

The whole circuit over 8 mismatch samples at fs_cold, the corner of lowest
gain, is `signoff sim signoff/raklim.toml cal --corner fs_cold --samples 8`
(outside CI); its record is in the datasheet.

`.ci/run` installs the Debian packages it needs (gnuplot-nox among them),
checks for the tools of the machine image, runs `make test` and then
`make datasheet`, and says whether `doc/datasheet/` matches that run.

## Testbenches

The decks are plain ngspice under `tb/`. Every source is 50 ohm with its common
mode at vtt, the supply is `{vdd}`, outputs carry the 100 fF load and the real
offset-sense path, and both bias currents come from `tb/bias.inc`.

| Bench | Figures |
|---|---|
| ac | gain_db, bw_ghz, gdv_ps (1 MHz to 1 GHz), taken from the input pins with the 50 ohm sources attached, so the input network's roll-off seen from the source is not in them; tail_margin_mv (smallest Vds over Vdsat of every tail and sink) |
| stab | phase_margin_deg and loop_peak_db, worst of the three stages opened at both follower gates, by voltage and current injection; 180 degrees when the loop gain stays under 0 dB |
| noise | vn_uvrms referred to the pins, integrated to 2 GHz, an estimate from .noise |
| eye | swing_mvppd, eye_pct, bit_errors and spread_ps (peak-to-peak spread of the zero crossings against the bit grid) of PRBS7 of amp_mv at the pins, 10 mVppd and bit_ps 500 by default |
| dac | step_mv, the signed largest step between adjacent codes referred to the pins, range_mv, from code 32 to the nearer end, cell_margin_mv (smallest Vsd over Vdsat of every trim cell) and switch_margin_mv (the same for the switches that are on), both at codes 0, 31, 32 and 63 and at code 32 while searching, and sink_ratio, the smallest stage-1 feedback-follower sink current over the largest DAC current into one side at the same codes |
| cmp | offset_mv of one comparator sample, behind the real sense path at its common mode |
| cal | offset_untrimmed_mv, final_code, offset_residual_mv, bit_errors and idd_ma of the whole circuit with the logic through d_cosim, far end at +2 mV during the search |
| trim | offset_residual_mv and final_code of a trim alone, far end at -2 mV, reset released 200 ns after the biases |
| hold | hold_mv, the residual of a code found at -20 C measured at 105 C and the reverse, and step_ratio, the steps at 105 C over -20 C |
| short | short_ohm, the closed short between the pins, and cpin_ff |
| offset | offset_mv at code 32, for the 50-sample sweep |
| core | gain_db and bw_ghz of la_core alone (`signoff/la_core.toml`) |
| model | `tools/model.tcl`: the model's parameters from an ac and a dc run of the circuit, then bw_error_pct, the model's bandwidth against the chain's in the same ac run |
| logic | `tools/logic.tcl`: failures of `tb/raklim_cal_tb.sv` (model and search logic in Icarus) and reset_unknowns of `tb/raklim_cal_reset_tb.sv` |
| flow | `flow/flow.tcl`: raklim_cal through the stock OpenROAD flow on sky130hd at 100 MHz, setup_slack_ns and hold_slack_ns (worst of the slow and fast library corners with a 5% derate), violations (routing DRC and antennas) and core_area_um2 |

`tools/eye_measure.tcl` measures the eye, the bit errors and the spread of the
zero crossings from the waveform that the eye and cal testbenches write. The
crossings are interpolated between samples over the judged bits, and their
spread is the shortest arc of the bit period that holds every crossing's
phase on the grid that starts at start_ns. Fewer crossings than the 64 edges
of each PRBS7 period fail the measure. `tools/stage.tcl` is the stage solver.
`model/raklim.sv` is the real-number model and `model/bandwidth_tb.sv` measures
its -3 dB bandwidth.
`tools/loop_break.tcl` writes loop-break copies of ch_stage, la_core and raklim
into `build/stab/` for the stab testbench.

## Status

`signoff/la_core.toml` and `signoff/drawn_chain.toml` end in `SIGNOFF PASS`.
`signoff/raklim.toml` ends in `SIGNOFF OPEN`: every locked row is met at the
five corners with the merged netlist of the drawn core, the whole chain meets
the specification's gain, bandwidth and group delay rows on the resistive
extraction of the drawn core, and what is not met is listed in
`signoff/pending` with its figure and reason: the design's own bandwidth
margin, the agreement of the merged netlist's bandwidth at ff_cold, the trim
range at the ff high-resistor crossings, and the schematic run of a
configuration that holds the drawn core (a tool row, with `tb/schematic.toml`
standing in).

Four planted faults are in place, each a patch that signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/reversed_trim.patch` | trim DAC wired to stage 1 the wrong way round | function_tt |
| `tests/faults/short_driver_loads.patch` | driver loads drawn at half length; moves the model's driver gain and swing | gain |
| `tests/faults/inverted_decision.patch` | search clears the trial bit when the output was low | logic_bench |
| `tests/faults/crossed_second_pair.patch` | second-pair gates crossed in the layout script | LVS of la_core |

Design failures met so far are in `doc/design_notes.rst`, and the review table
of the plan, the first cut and the drawn core is in `doc/design_review.rst`.
