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
   |  rx_term: 2 x 50R, short              la_core
 inp/inn --+--> ch_stage -> ls_follower -> ch_stage -> ls_follower -> ch_stage -> ls_follower --> cml_driver --> outp/outn
              (1) ^ xn/xp                                                                                   |       100 fF
                  |                                                                                         |
              trim_dac <-- code5..0 --+                                                                     v
                                      |                                                               ls_follower
                                 raklim_cal  <-- dec -- strongarm <-- rc_lpf <--------------------------------+
        short <--------------------+  clk 100 MHz, rst_n      ^ cmp_clk
 ibias (100 uA, PTAT over res_high_po) -> la_bias -> vbn (every tail and sink), vbp (trim_dac)
```

## Results

Every figure below comes from the schematic (no layout is drawn yet, and the
real-number model is not built). They are the figures of `signoff run
signoff/raklim.toml` as `make test` runs it from `.ci/run` on a fresh clone,
in `build/signoff/raklim/spec/table.md`. The corners are those of the locked
limits: tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, resistors and capacitors
high), ss_hot (1.71 V, 105 C, high) and ff_cold (1.89 V, -20 C, low).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Differential gain | at least 30 dB | 36.0 | 33.1 | 35.3 | 32.4 | met |
| -3 dB bandwidth | at least 1.5 GHz | 2.05 | 1.77 | 1.64 | 2.44 | met |
| Group delay variation, 1 MHz to 1 GHz | at most 25 ps | 4.4 | 6.4 | 8.5 | 3.5 | met |
| Phase margin of the follower loops | at least 45 deg | 180 | 180 | 180 | 180 | met, loop gain under 0 dB |
| Output swing, 2 Gb/s PRBS7 of 10 mVppd | at least 300 mVppd | 478 | 355 | 501 | 326 | met |
| Vertical eye, 2 Gb/s | at least 70 % | 99.9 | 99.8 | 99.7 | 99.9 | met |
| Vertical eye, 2.5 Gb/s (stretch) | at least 50 % | 99.7 | 99.4 | 99.0 | 99.8 | met |
| Noise at the pins to 2 GHz, from .noise (stretch) | at most 400 uVrms | 177 | 167 | 201 | 166 | met |
| Largest trim step at the pins | at most 0.6 mV | 0.39 | 0.31 | 0.48 | 0.35 | met |
| Bit errors after the power-up trim, whole circuit | 0 | 0 | 0 | 0 | 0 | met |
| Supply current, vdd and vtt | at most 24 mA | 12.3 | | | | met |

| Row at tt over mismatch | Limit | Figure | Status |
|---|---|---|---|
| Comparator offset, sigma of 20 samples | at most 3 mV | 2.02 mV | met |
| Residual offset after the trim, 8 samples | at most 1 mV | 0.015 to 0.31 mV | met |
| Offset before the trim, 8 samples (reported) | none | -12.0 to +4.8 mV | reported |

The smallest tail margin (Vds over Vdsat) printed by the ac testbench is 86 mV
at tt, but negative at ss_cold (-14 mV) and ss_hot (-80 mV). The 50-sample
sweep of the untrimmed offset is recorded in `doc/design_review.rst`.

`.ci/run` on a fresh clone took 11 minutes 41 seconds of wall time and
54 CPU minutes on 8 cores, of which the spec check took 487 s and the planted
fault 210 s. The longest testbench is cal, the whole circuit, at 3.6 CPU
minutes a run (user time of `signoff sim signoff/raklim.toml cal --corner tt
--samples 0`, 1.1 us of simulated time).

## Cells

Every leaf is a hand-written SPICE subcircuit in its own file under `spice/`.
`la_core` (three stages and three followers, the core to be drawn) and `raklim`
(every analog block) are netlists of instances only.

| Cell | Ports | Function |
|---|---|---|
| rx_term | vdd vss vtt inp inn short | 50 ohm from each input to vtt, transmission gate across the inputs |
| ch_stage | vdd vss inp inn outp outn xp xn vbn | Cherry-Hooper stage with follower feedback |
| ls_follower | vdd vss inp inn outp outn vbn | level-shifting source followers |
| cml_driver | vdd vss inp inn outp outn vbn | differential pair with poly loads |
| trim_dac | vdd vss vbp code5 .. code0 outp outn | 6-bit binary PMOS current-steering DAC |
| rc_lpf | vss inp inn outp outn | series res_high_po and MIM capacitor a side |
| strongarm | vdd vss inp inn clk dec | StrongARM latch with a NAND set-reset latch |
| la_bias | vdd vss ibias vbn vbp | NMOS mirror of the bench current, PMOS leg for the DAC |

The ports of raklim are vdd, vss, vtt, inp, inn, outp, outn, ibias, code5 to
code0, cmp_clk, short and dec. trim_dac outp is wired to stage-1 xn, so raising
the code raises v(outp) - v(outn). The offset sense path takes its own
ls_follower, so the low-pass capacitors stay off the signal path.

The search logic `rtl/raklim_cal.sv` holds the code at 32 in reset, then sets
each bit from code5 down: six clocks to settle, one clock of cmp_clk, one clock
to read dec, and the trial bit is cleared when dec is 1. The inputs are shorted
from reset release until done rises, about 52 clocks later.

## Use

signoff, the project's sign-off command, is a tool this project needs. It is
installed on the machine image with ngspice 45 (with d_cosim), Icarus Verilog 13
and the sky130A kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

On a fresh machine, two commands do all of the set-up and run the main job and
the tests:

    make sim CORNER=tt TEMP=27
    make test

Other targets:

| Command | What it does |
|---|---|
| `make stage GAIN=5.97 SWING=0.6 DROP=0.17` | candidate (Rf, R2/R1) sets of ch_stage with their simulated gain, bandwidth and group delay variation; marks the flattest (optional `RATIOS="0.5 1 2"`) |
| `make sim CORNER=ss TEMP=105` | ac and eye testbenches at the configured corner of that process nearest TEMP, run at TEMP |
| `make cal SEED=3` | whole circuit at tt with one mismatch draw: untrimmed offset, final code, residual offset, bit errors |
| `make offset-sweep` | untrimmed offset over 50 mismatch samples |
| `make test` | builds the logic and the loop-break cell, runs the Tcl tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` |

`make cal` runs the deck outside signoff and draws its sample with ngspice's
own seed. On the first cut, `make cal SEED=3` gave the figures of sample 3 of
the signoff run (untrimmed offset 3.63 mV, final code 41, residual offset
0.029 mV, no bit errors), in 3.4 CPU minutes.

## Testbenches

The decks are plain ngspice under `tb/`. Every source is 50 ohm with its common
mode at vtt, the supply is `{vdd}`, outputs carry the 100 fF load and the real
offset-sense path, and the bias current is a PTAT voltage (50 mV at 27 C) over a
res_high_po resistor (`tb/bias.inc`).

| Bench | Figures |
|---|---|
| ac | gain_db, bw_ghz, gdv_ps (1 MHz to 1 GHz), tail_margin_mv (smallest Vds over Vdsat of every tail and sink) |
| stab | phase_margin_deg, worst of the three stages opened at the follower gates, and loop_peak_db; 180 degrees when the loop gain stays under 0 dB |
| noise | vn_uvrms referred to the pins, integrated to 2 GHz, an estimate from .noise |
| eye | swing_mvppd, eye_pct and bit_errors of PRBS7 at 10 mVppd, bit_ps 500 by default |
| dac | step_mv, the signed largest step between adjacent codes referred to the pins |
| cmp | offset_mv, the signed offset of one comparator sample |
| cal | offset_untrimmed_mv, final_code, offset_residual_mv, bit_errors and idd_ma of the whole circuit with the logic through d_cosim |
| offset | offset_mv at code 32, for the 50-sample sweep |

`tools/eye_measure.tcl` measures the eye and the bit errors from the waveform
that the eye and cal testbenches write. `tools/stage.tcl` is the stage solver.
`tools/loop_break.tcl` writes `build/stab/ch_stage_loop.spice`, a copy of
ch_stage with an AC source at each follower gate, for the stab testbench.

## Status

The run ends in `SIGNOFF OPEN`: every transistor row above is met, and what
is not built yet is listed in `signoff/pending` with its reason. That list
holds the real-number model and its bandwidth row, the logic testbench and
reset test, the OpenROAD flow of the search logic, the drawn core, the
datasheet, and the planted faults that come with those parts. One planted
circuit fault is in place: `tests/faults/reversed_trim.patch` wires the trim
DAC to stage 1 the wrong way round, and signoff checks that function_tt then
fails. Design failures met so far are in `doc/design_notes.rst`, and the review
table of the plan and the first cut is in `doc/design_review.rst`.
