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
 ibias (100 uA at 27 C, PTAT over res_high_po) -> la_bias -> vbn (every tail and sink)
 itrim (35 uA at 27 C, a quarter PTAT, over res_high_po) -> la_bias -> vbp (trim_dac)
```

## Results

RESULTS_TABLE

## Cells

Every leaf is a hand-written SPICE subcircuit in its own file under `spice/`.
`la_core` (three stages and three followers) and `raklim` (every analog block)
are netlists of instances only. la_core is drawn (`layout/`), and every
testbench of `signoff/raklim.toml` simulates its extracted netlist.

| Cell | Ports | Function |
|---|---|---|
| rx_term | vdd vss vtt inp inn short | 50 ohm from each input to vtt, native nfet short across the inputs |
| ch_stage | vdd vss inp inn outp outn xp xn vbn | Cherry-Hooper stage with follower feedback |
| ls_follower | vdd vss inp inn outp outn vbn | level-shifting source followers |
| cml_driver | vdd vss inp inn outp outn vbn | differential pair with poly loads |
| trim_dac | vdd vss vbp code5 .. code0 outp outn | 6-bit binary PMOS current-steering DAC |
| rc_lpf | vss inp inn outp outn | series res_high_po and MIM capacitor a side |
| strongarm | vdd vss inp inn clk dec | StrongARM latch with a NAND set-reset latch |
| la_bias | vdd vss ibias itrim vbn vbp | ibias mirrored up four times into the main NMOS diode, PMOS diode for itrim |

The ports of raklim are vdd, vss, vtt, inp, inn, outp, outn, ibias, itrim,
code5 to code0, cmp_clk, short and dec. trim_dac outp is wired to stage-1 xn,
so raising the code raises v(outp) - v(outn). The offset sense path takes its
own ls_follower, so the low-pass capacitors stay off the signal path.

Every tail and sink mirrors the 256/0.5 main diode of la_bias, which carries
ibias mirrored up four times so that the 41 pF of tail gates charges within the
reset, at a density low enough that the tail Vdsat is about 80 mV at tt. The
trim cells mirror a PMOS diode fed by itrim, so the step (2 Iu / gm1) follows
the ratio of two voltages over the same resistor type. itrim is a quarter PTAT
because gm1 of the moderately inverted input pair falls more slowly than 1/T.

The search logic `rtl/raklim_cal.sv` holds the code at 32 in reset, then sets
each bit from code5 down: six clocks to settle, one clock of cmp_clk, one clock
to read dec, and the trial bit is cleared when dec is 1. The inputs are shorted
from reset release until done rises, about 52 clocks later.

## Calibration conditions

ibias and itrim are valid once vdd reaches 1.71 V, and rst_n is held low for at
least 200 ns after that. The far end may idle at up to +-2 mV at the open pins
during the search, which the short (at most 5.0 ohm at ss_hot) takes below
0.2 mV. The code is held after the search over the whole temperature range.

## Layout

`layout/la_core.tcl` draws la_core in Magic from the kit's device generators,
reading every size from `spice/ch_stage.spice` and `spice/ls_follower.spice`,
and draws every wire itself. Each stage is mirrored about its centre line,
the pairs are interdigitated or cross-coupled between dummies, and the load and
feedback resistors of both sides stand side by side between dummies.
`make layout` draws `build/layout/la_core.gds` and runs `signoff run
signoff/la_core.toml`: DRC in KLayout and Magic, LVS against
`spice/la_core.spice`, extraction (capacitance only), the core's own gain row
at four corners, and the planted layout fault
(`tests/faults/crossed_second_pair.patch`, second-pair gates from the wrong
sides), which LVS catches. The core is 57.2 um by 630.2 um.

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
| `make stage GAIN=3.2 SWING=0.4` | candidate (Rf, R2/R1) sets of ch_stage with their predicted and simulated gain, bandwidth and group delay variation; marks the flattest (optional `DROP=0.17`, `RATIOS="0.5 1 2"`) |
| `make sim CORNER=ss TEMP=105` | ac and eye testbenches at the configured corner of that process nearest TEMP, run at TEMP |
| `make layout` | draws la_core and signs it off as above |
| `make cal SEED=3` | whole circuit at tt on the schematic with one mismatch draw of ngspice's own seed: untrimmed offset, final code, residual offset, bit errors |
| `make offset-sweep` | untrimmed offset over 50 mismatch samples at tt, into `build/offset-sweep` |
| `make crossings` | ac, stab, dac, eye, cal and short at the crossings of `tb/crossings.toml`, outside CI, into `build/crossings` |
| `make test` | builds the logic, the loop-break copies and the layout, runs the Tcl tests, runs `signoff run` on each configuration in `signoff/`, prints `signoff/pending` |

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
| dac | step_mv, the signed largest step between adjacent codes referred to the pins, and range_mv, from code 32 to the nearer end |
| cmp | offset_mv of one comparator sample, behind the real sense path at its common mode |
| cal | offset_untrimmed_mv, final_code, offset_residual_mv, bit_errors and idd_ma of the whole circuit with the logic through d_cosim, far end at +2 mV during the search |
| trim | offset_residual_mv and final_code of a trim alone, far end at -2 mV, reset released 200 ns after the biases |
| hold | hold_mv, the residual of a code found at -20 C measured at 105 C and the reverse, and step_ratio, the steps at 105 C over -20 C |
| short | short_ohm, the closed short between the pins, and cpin_ff |
| offset | offset_mv at code 32, for the 50-sample sweep |
| core | gain_db and bw_ghz of la_core alone (`signoff/la_core.toml`) |

`tools/eye_measure.tcl` measures the eye and the bit errors from the waveform
that the eye and cal testbenches write. `tools/stage.tcl` is the stage solver.
`tools/loop_break.tcl` writes loop-break copies of ch_stage, la_core and raklim
into `build/stab/` for the stab testbench.

## Status

STATUS_TEXT
