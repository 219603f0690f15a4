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
 itrim (35 uA at 27 C, a quarter PTAT, over res_high_po) -> la_bias -> vbp (trim_dac)
```

## Results

The figures below are those of `signoff run signoff/raklim.toml` as `make test`
ran it from `.ci/run` on a fresh clone on 2026-12-22, in
`build/signoff/raklim/spec/table.md`. The datasheet, `doc/datasheet.rst`,
holds every row at every corner with its source, the model's parameters, the
offsets of each sample and the plots, rebuilt from that run by
`make datasheet`. la_core (the three stages and their followers) is simulated
from its drawn layout, extracted by Magic with capacitance only and its fingers
merged back into the schematic's devices (`tools/merge_fingers.tcl`). Every
other cell is its schematic, so signoff prints these figures as "on the
schematic". The phase margin is the one transistor exception: the stab
testbench opens the follower loops in copies of the schematics of ch_stage,
la_core and raklim, so its figures come from the schematic of la_core. The
model's bandwidth error compares the real-number model, with parameters taken
from the circuit with the extracted core, against that circuit. The logic rows
come from Icarus and the flow rows from the routed block. The corners are
those of the locked limits: tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C,
resistors and capacitors high), ss_hot (1.71 V, 105 C, high), ff_cold (1.89 V,
-20 C, low) and fs_cold (1.71 V, -20 C, low).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Differential gain | at least 30 dB | 38.1 | 35.4 | 41.6 | 35.0 | 31.2 | met |
| -3 dB bandwidth | at least 1.5 GHz | 1.85 | 1.53 | 1.57 | 2.11 | 1.85 | met |
| Group delay variation, 1 MHz to 1 GHz | at most 25 ps | 8.0 | 13.8 | 17.6 | 2.9 | 5.6 | met |
| Phase margin of the follower loops | at least 45 deg | 180 | 180 | 180 | 180 | 180 | met, loop gain under 0 dB |
| Output swing, 2 Gb/s PRBS7 of 10 mVppd | at least 300 mVppd | 652 | 485 | 946 | 448 | 311 | met |
| Vertical eye, 2 Gb/s | at least 70 % | 98.2 | 99.3 | 99.7 | 99.6 | 97.8 | met |
| Vertical eye, 2.5 Gb/s (stretch) | at least 50 % | 99.0 to 99.9 over the corners | | | | | met |
| Noise at the pins to 2 GHz, from .noise (stretch) | at most 400 uVrms | 157 | 154 | 174 | 146 | 163 | met |
| Largest trim step at the pins | at most 0.6 mV | 0.51 | 0.53 | 0.51 | 0.52 | 0.57 | met |
| Bit errors after the power-up trim, whole circuit | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Supply current, vdd and vtt | at most 24 mA | 15.4 | | | | | met |
| Model bandwidth against the chain's | at most 10 % | 0.12 | 0.53 | 0.41 | 2.90 | 1.36 | met |
| Smallest tail margin (own row) | at least 50 mV | 221 | 90 | 51.7 | 333 | 61 | met |
| Trim range from code 32 (own row) | at least 15.2 mV | 15.66 | 16.01 | 15.67 | 15.95 | 17.01 | met |
| Closed input short (own row) | at most 8 ohm | 3.2 | 3.0 | 5.0 | 2.3 | 2.9 | met |
| Residual after a trim with the far end at -2 mV (own row) | at most 1 mV | 0.23 | 0.22 | 0.22 | 0.24 | 0.23 | met |

| Row over mismatch or of the logic | Limit | Figure | Status |
|---|---|---|---|
| Comparator offset, sigma of 20 samples at tt | at most 3 mV | 1.93 mV | met |
| Residual offset after the trim, 8 samples at tt, far end at +2 mV | at most 1 mV | 0.006 to 0.32 mV | met |
| Offset before the trim, 8 samples at tt (reported) | none | -2.2 to +2.7 mV | reported |
| Trim held from -20 C to 105 C and back, 8 samples at ss_cold (own row) | at most 1 mV | 0.30 to 1.07 mV, 2 samples over | open, in `signoff/pending` |
| Trim step at 105 C over -20 C, 8 samples at ss_cold (own row) | 0.98 to 1.02 | 0.988 to 1.009 | met |
| Failed checks of the logic testbench | 0 | 0 | met |
| Unknown outputs of raklim_cal after reset | 0 | 0 | met |
| Setup slack, routed, slow and fast corners with a 5% derate | at least 0 ns | 6.10 ns | met |
| Hold slack, routed, slow and fast corners with a 5% derate | at least 0 ns | 0.10 ns | met |
| Routing DRC and antenna violations | 0 | 0 | met |
| Core area of the routed search logic (stretch) | none | 1783 um2, 71 cells | reported |

The gain, bandwidth, group delay and tail margin at fs_cold and ss_hot are
where the design is tightest. `make offset-sweep` gave a sigma of 3.26 mV over
50 samples at tt (see `doc/design_review.rst`). The crossings outside CI are
in the table below.

`.ci/run` on a fresh clone took 9 minutes 1 second of wall time and 49 CPU
minutes on 8 cores, of which the spec check of raklim took about 6 minutes and
its three planted faults 2 minutes. The longest testbench is cal, the whole
circuit, at about 1.7 minutes a run (1.1 us of simulated time); the model
testbench takes about 40 s a corner, the logic testbench 20 s, and the flow
about 70 s on two threads.

## Cells

Every leaf is a hand-written SPICE subcircuit in its own file under `spice/`.
`la_core` (three stages and three followers) and `raklim` (every analog block)
are netlists of instances only. la_core is drawn (`layout/`), and every
testbench of `signoff/raklim.toml` simulates its extracted netlist.

| Cell | Ports | Function |
|---|---|---|
| rx_term | vdd vss vtt inp inn short | 50 ohm from each input to vtt, native nfet short across the inputs |
| ch_stage | vdd vss inp inn outp outn xp xn vbn vbl | Cherry-Hooper stage with follower feedback and a cascoded second pair |
| ls_follower | vdd vss inp inn outp outn vbn | level-shifting source followers |
| cml_driver | vdd vss inp inn outp outn vbd | differential pair with poly loads |
| trim_dac | vdd vss vbp code5 .. code0 search outp outn | 6-bit binary PMOS current-steering DAC, and one unit that moves it half a step down while search is high |
| rc_lpf | vss inp inn outp outn | series res_high_po and MIM capacitor a side |
| strongarm | vdd vss inp inn clk dec | StrongARM latch with a NAND set-reset latch |
| la_bias | vdd vss ibias itrim vbn vbl vbd vbp | ibias mirrored up four times into three NMOS diodes (sinks, stage tails, driver tail), PMOS diode for itrim |

The ports of raklim are vdd, vss, vtt, inp, inn, outp, outn, ibias, itrim,
code5 to code0, cmp_clk, short and dec. trim_dac outp is wired to stage-1 xn,
so raising the code raises v(outp) - v(outn). The offset sense path takes its
own ls_follower, so the low-pass capacitors stay off the signal path.

Every tail and sink mirrors one of three NMOS diodes in la_bias, each fed
0.4 mA from ibias mirrored up four times, so that every gate line charges within
the reset. The stage tails mirror the 768/0.5 diode on vbl, at a density low
enough that their Vdsat stays near 60 mV at tt, because 2kT/q adds to it hot.
The driver tail mirrors a diode of the same density on vbd, a line of its own,
because on vbl its gate overlap carried the driver's common mode into every
stage tail and put a group delay step near 10 MHz. The follower sinks mirror the
64/0.5 diode on vbn at four times that density: they have headroom to spare,
and their smaller drains keep the follower outputs fast. The
trim cells mirror a PMOS diode fed by itrim, so the step (2 Iu / gm1) follows
the ratio of two voltages over the same resistor type. itrim is a quarter PTAT
because gm1 of the moderately inverted input pair falls more slowly than 1/T.
The trim cells are 4/4 devices, whose Vdsat is about 0.22 V at tt. Their
switches are driven between vdd and a low level that trim_dac makes for itself,
one switch Vsg below a resistor drop under vdd, so every cell drain sits about
0.4 V below vdd at tt and the switches keep the rest of the headroom to the
stage-1 drains. Both stay saturated at every corner and crossing, and the dac
testbench prints the smallest margin of each.

The search logic `rtl/raklim_cal.sv` holds the code at 32 in reset, then sets
each bit from code5 down: six clocks to settle, one clock of cmp_clk, one clock
to read dec, and the trial bit is cleared when dec is 1. The inputs are shorted
from reset release until done rises, 52 clocks later. The short also drives
trim_dac's search input, so the search runs half a step below the held code
and ends on the nearest code, not the one below it.

## Calibration conditions

ibias and itrim are valid once vdd reaches 1.71 V, and rst_n is held low for at
least 200 ns after that. The far end may idle at up to +-2 mV at the open pins
during the search, which the short (at most 5.0 ohm at ss_hot) takes below
0.2 mV. The code is held after the search over the whole temperature range.

## Layout

`layout/la_core.tcl` draws la_core in Magic from the kit's device generators.
It follows the chain of `spice/la_core.spice`, takes every size and every
device's nets from `spice/ch_stage.spice` and `spice/ls_follower.spice` (a
tail's gate is on vbn or vbl as the netlist has it), and draws every wire
itself. Each stage is mirrored about its centre line, the pairs are
interdigitated or cross-coupled between dummies, each tail stands alone between
dummies, and the load and feedback resistors of both sides stand side by side
between dummies. Because the cascodes of the second pair have sources of their
own (cp and cn), each stands in a row of its own between dummies, and the two
rows stand side by side on the load spines just above the second pair. cp and
cn rise 10 to 13 um from the pair drains, and the stage output passes over its
cascode's drains on its way to the follower. The rows that a follower output
passes on its way to the next input pair (the follower's tails, the stage's
tails and sinks and the feedback followers) are up to 40 um wide against 30 um
for the signal pairs, so the tripled second tails add width and not length: the
follower outputs are 213 to 215 um long and the stage outputs 57 to 59 um.

Power runs along the whole height, vss on a metal5 strap and vdd on a metal4
strap as wide as the rows, reached from every supply track through stacked
vias. The metal4 strap clears the signal lines over the rows. Both supply pins
are at half height, vss on metal5 and vdd on metal4, so the core must be fed
there. The resistive extraction keeps one place of a port (the first of its
labels in the GDS) and reaches any other place through the wire, and a rail fed
at half height drops what a rail fed from both ends would. The lines of the
tails and of the feedback followers are 1.2 um wide, and the tails and
followers have metal1 over every source.

A resistor's l in the netlist is its whole value, heads included. The body is
drawn short by the two heads of `layout/heads.tcl` (the script stops if that
leaves less than the kit's minimum length), so the drawn resistor measures its
netlist value in Magic's resistive extraction. LVS compares the drawn body
with `build/lvs/ch_stage.spice`, which `tools/as_drawn.tcl` writes from
`spice/ch_stage.spice`.

`make layout` draws `build/layout/la_core.gds` and runs `signoff run
signoff/la_core.toml`: DRC in KLayout and Magic, LVS, extraction with wire
resistance (supply rails included), the core's own gain row at the five
corners of the lock, and the planted layout fault
(`tests/faults/crossed_second_pair.patch`, second-pair gates from the wrong
sides), which LVS catches. The whole-circuit testbenches simulate the
capacitance-only extraction of `layout/extract.toml` with its fingers merged
(`build/extracted/la_core_merged.spice`). The core is 83.4 um by 730.3 um
(60,900 um2).

Magic's resistive extraction turns each resistor head into wire resistance,
which does not move with the resistor corner, while the merged netlist carries
the heads back as poly. The heads are about 37 of the 60 ohm of R1, so the
core gain on the resistive extraction reads above the merged netlist's at the
low-resistor corners and below it at the high ones:

| Netlist | tt | ss_cold | ss_hot | ff_cold | fs_cold |
|---|---|---|---|---|---|
| resistive extraction (core_gain row), dB | 34.6 | 30.1 | 35.3 | 34.4 | 29.1 |
| capacitance-only, merged, dB | 34.3 | 30.6 | 36.9 | 32.3 | 27.0 |
| schematic, dB | 34.3 | 31.1 | 37.2 | 31.9 | 27.7 |

The wiring of the resistive extraction takes 0.8 to 2.7% from every tail and
sink current against the capacitance-only extraction with fixed heads, most of
it in the vss rail (2.2% at most for a stage tail, at fs_cold).

![la_core](doc/la_core_layout.png)

## Crossings

`make crossings` runs ac, stab, dac, eye, cal (no mismatch) and short at the
crossings of the operating ranges in `tb/crossings.toml`, which CI does not
run. The table is from its run of 2026-12-22, with la_core simulated from Magic's
extraction finger by finger and the other cells as schematics (46 minutes of
wall time, 323 CPU minutes on 8 cores). That run predates the half-step unit
of trim_dac, so its residuals are those of a search that truncates; it has not
been run again since. vtt is
0.95 V at the slow cold crossing and 1.05 V at the others.

| Crossing | Gain dB | BW GHz | GDV ps | Tail margin mV | Step mV | Range mV | Swing mVppd | Eye % | Bit errors | Residual mV | Short ohm |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -20 C, low R | 31.5 | 1.93 | 6.1 | 64.7 | 0.562 | 16.51 | 318 | 98.2 | 0 | 0.26 | 2.98 |
| ss, 1.71 V, 105 C, low R | 37.0 | 1.97 | 7.8 | **23.8** | 0.553 | 16.63 | 618 | 99.6 | 0 | 0.27 | 5.03 |
| fs, 1.71 V, 105 C, low R | 36.8 | 1.93 | 7.4 | **27.0** | 0.556 | 16.86 | 616 | 97.2 | 0 | 0.28 | 4.95 |
| ff, 1.89 V, -20 C, high R | 38.5 | 1.74 | 8.0 | 352 | 0.481 | **14.70** | 629 | 99.6 | 0 | 0.26 | 2.32 |
| ff, 1.89 V, 105 C, high R | 44.6 | 1.66 | 4.3 | 341 | 0.467 | **14.39** | 1158 | 99.7 | 0 | 0.25 | 3.70 |
| ff, 1.71 V, 105 C, high R | 42.5 | 1.65 | 9.8 | 228 | 0.486 | **14.89** | 1015 | 99.6 | 0 | 0.26 | 4.07 |
| sf, 1.71 V, 105 C | 40.6 | 1.92 | 7.8 | 199 | 0.505 | 15.31 | 890 | 98.1 | 0 | 0.26 | 4.15 |
| tt, 1.89 V, 105 C | 42.3 | 1.88 | 5.8 | 252 | 0.502 | 15.44 | 1014 | 98.4 | 0 | 0.27 | 4.06 |

Every locked row holds at every crossing, and the phase margin is 180 degrees
(loop gain under 0 dB) at each. Two rows of the design's own are missed and
listed in `signoff/pending`: the tail margin with a slow nfet and low resistors
hot, and the trim range at ff with high resistors, where the step is smallest.
The 50-sample sweep's sigma of 3.26 mV asks for 13.0 mV of range.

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
| `make test` | builds the logic, the loop-break copies and the layout, runs the Tcl tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` |

`make stage GAIN=3.2 SWING=0.4` printed this on 2026-12-22 (schematic of
ch_stage at tt, its tail from la_bias). The device figures come from one
operating point of the cell's own devices at I0/2 through the kit's models,
and the prediction lies within 3.6% of the simulated gain over the grid:

    ch_stage sets for gain 3.2 and swing 0.4 Vppd, I0 0.94 mA
    devices at I0/2: gm1 9.000 mS, go1 0.6330 mS, gm2 8.154 mS, go2 0.5532 mS, follower gain 0.890, rs 84.2 ohm
      R2/R1   R1/ohm   R2/ohm   Rf/ohm  G_pred   G_sim  error%  BW/GHz  GDV/ps
       0.50    141.8     70.9    430.3   3.200   3.088    +3.6    5.55    3.28
       0.75    121.6     91.2    395.1   3.200   3.098    +3.3    5.76    2.27
       1.00    106.4    106.4    368.7   3.200   3.104    +3.1    5.90    1.49
       1.50     85.1    127.7    331.7   3.200   3.112    +2.8    6.03    0.37  flattest
       2.00     70.9    141.8    307.0   3.200   3.116    +2.7    6.05    0.42
       3.00     53.2    159.6    276.2   3.200   3.120    +2.6    5.95    1.46
       4.00     42.6    170.2    257.7   3.200   3.123    +2.5    5.82    2.12
       5.00     35.5    177.3    245.4   3.200   3.124    +2.4    5.70    2.58
       6.00     30.4    182.4    236.6   3.200   3.125    +2.4    5.60    2.91
       8.00     23.6    189.1    224.8   3.200   3.128    +2.3    5.45    3.37
    prediction against simulation: worst 3.6% over 10 sets
    flattest set R2/R1 1.50: l 3.435, 5.150 and 13.380 um for r1, r2 and rf
    reproduce with: tclsh tools/stage.tcl --gain 3.2 --swing 0.4 --i0 0.94m --band 2g --ratios 1.5

`.ci/run` installs the Debian packages it needs (gnuplot-nox among them),
checks for the tools of the machine image, runs `make test` and then
`make datasheet`, and says whether `doc/datasheet/` matches that run.

## Testbenches

The decks are plain ngspice under `tb/`. Every source is 50 ohm with its common
mode at vtt, the supply is `{vdd}`, outputs carry the 100 fF load and the real
offset-sense path, and both bias currents come from `tb/bias.inc`.

| Bench | Figures |
|---|---|
| ac | gain_db, bw_ghz, gdv_ps (1 MHz to 1 GHz), tail_margin_mv (smallest Vds over Vdsat of every tail and sink) |
| stab | phase_margin_deg and loop_peak_db, worst of the three stages opened at both follower gates, by voltage and current injection; 180 degrees when the loop gain stays under 0 dB |
| noise | vn_uvrms referred to the pins, integrated to 2 GHz, an estimate from .noise |
| eye | swing_mvppd, eye_pct and bit_errors of PRBS7 at 10 mVppd, bit_ps 500 by default |
| dac | step_mv, the signed largest step between adjacent codes referred to the pins, range_mv, from code 32 to the nearer end, cell_margin_mv (smallest Vsd over Vdsat of every trim cell) and switch_margin_mv (the same for the switches that are on), both at codes 0, 31, 32 and 63 and at code 32 while searching |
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

`tools/eye_measure.tcl` measures the eye and the bit errors from the waveform
that the eye and cal testbenches write. `tools/stage.tcl` is the stage solver.
`model/raklim.sv` is the real-number model and `model/bandwidth_tb.sv` measures
its -3 dB bandwidth.
`tools/loop_break.tcl` writes loop-break copies of ch_stage, la_core and raklim
into `build/stab/` for the stab testbench.

## Status

The run of `signoff/raklim.toml` ends in `SIGNOFF OPEN`: every locked row is
met at the five corners with la_core extracted, the model's bandwidth agrees
with the chain's at every corner, the search logic passes its testbench and
reset test, and its routed block has positive slack and no violation. What is
not met is listed in `signoff/pending` with its reason: the held trim over
temperature (1.07 mV at worst, 2 of 8 samples over 1 mV, after four recorded
attempts). The two crossing misses are listed there as well.
`signoff/la_core.toml` ends in `SIGNOFF PASS`: DRC is clean in both decks,
LVS matches, the planted layout fault is caught, and the core alone gives
29.1 dB at fs_cold on its resistive extraction against its own 25 dB row.

Four planted faults are in place, each a patch that signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/reversed_trim.patch` | trim DAC wired to stage 1 the wrong way round | function_tt |
| `tests/faults/short_driver_loads.patch` | driver loads drawn at half length, 57.5 ohm; moves the model's driver gain and swing | gain |
| `tests/faults/inverted_decision.patch` | search clears the trial bit when the output was low | logic_bench |
| `tests/faults/crossed_second_pair.patch` | second-pair gates crossed in the layout script | LVS of la_core |

Design failures met so far are in `doc/design_notes.rst`, and the review table
of the plan, the first cut and this circuit is in `doc/design_review.rst`.
