raklim datasheet
================

raklim is a self-trimming CMOS limiting amplifier for the SKY130 process, the
receive front end of a 2 Gb/s chip-to-chip lane. The inputs are terminated on
die by 50 ohm to vtt. Three Cherry-Hooper stages with source-follower feedback,
each followed by a level-shifting follower, amplify the data, and a CML driver
delivers them into 100 fF. The three stages and their followers form la_core,
which is drawn in Magic. The path has no offset-cancellation loop, so its group
delay is flat down to DC.

The input offset is trimmed once at power-up. A 6-bit PMOS current-steering DAC
on the stage-1 drains is set by a successive-approximation search in
SystemVerilog (``rtl/raklim_cal.sv``), which reads a StrongARM comparator behind
an RC low-pass on the output. During the search the inputs are shorted by a
native nfet, and after it the code is held.

Block diagram
-------------

::

           vtt
            |    rx_term: 50 ohm a side, short              la_core (drawn)
   inp/inn -+--> ch_stage -> ls_follower -> ch_stage -> ls_follower -> ch_stage -> ls_follower
            ^      ^ xn, xp                                                             |
            |      |                                                                    v
          short  trim_dac <-- vbp                             outp/outn (100 fF) <-- cml_driver
            |      ^                                                                    |
            |      | code5..code0                                                       v
            +-- raklim_cal --- cmp_clk ---> strongarm <-- rc_lpf <-------------- ls_follower
                   ^                           |
                   +----------- dec -----------+

   ibias --> la_bias --> vbl (stage tails), vbd (driver tail), vbn (follower sinks)
   itrim --> la_bias --> vbp (trim_dac)

raklim_cal is outside the raklim subcircuit. It drives code5 to code0, cmp_clk
and short, and reads dec. The sense path has its own ls_follower, so the
low-pass capacitors stay off the signal path. trim_dac outp is wired to
stage-1 xn, so raising the code raises v(outp) - v(outn).

Pins
----

The pins are those of the raklim subcircuit in ``spice/raklim.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Type
     - Range
     - Function
   * - vdd
     - input
     - supply
     - 1.71 to 1.89 V
     - supply of every block
   * - vss
     - input
     - supply
     - 0 V
     - ground
   * - vtt
     - input
     - supply
     - 0.95 to 1.05 V
     - termination supply, 50 ohm to each input
   * - inp, inn
     - input
     - analog
     - common mode at vtt
     - differential data input, 10 mVppd in the testbenches
   * - outp, outn
     - output
     - analog
     - 130 ohm loads to vdd
     - CML data output, 100 fF across outp and outn in the testbenches
   * - ibias
     - input
     - current input
     - nfet diode to vss
     - bias of every tail and sink, 100 uA at 27 C into the pin
   * - itrim
     - input
     - current input
     - pfet diode to vdd
     - reference of the trim DAC, 36.4 uA at 27 C drawn out of the pin
   * - code5 to code0
     - input
     - digital
     - 0 to vdd
     - trim code, code5 the most significant bit
   * - cmp_clk
     - input
     - digital
     - 0 to vdd
     - comparator clock, evaluates while high
   * - short
     - input
     - digital
     - 0 to vdd
     - closes the short across inp and inn while high
   * - dec
     - output
     - digital
     - 0 to vdd
     - comparator decision

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.71 to 1.89 V
   * - Temperature
     - -20 to 105 C
   * - Termination supply vtt
     - 1.0 V at tt, 0.95 V at ss_cold and fs_cold, 1.05 V at ss_hot and ff_cold
   * - ibias
     - 100 uA at 27 C, PTAT: 50 mV at 27 C, proportional to absolute
       temperature, over a res_high_po resistor
   * - itrim
     - 36.4 uA at 27 C: 0.255 V at 27 C, a third of it PTAT, over a
       res_high_po resistor
   * - Load
     - 100 fF between outp and outn
   * - Input data
     - PRBS7 of 10 mVppd at the pins, 2 Gb/s (2.5 Gb/s for the stretch row)

Both bias currents come from ``tb/bias.inc``. They rise with vdd and are valid
once vdd reaches 1.71 V. Because both are voltages over res_high_po, gm R of the
stages holds over temperature and the resistor corners, and the trim step
follows gm1 of the moderately inverted stage-1 pair.

The figures are judged at five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
     - vtt
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - 1.0 V
   * - ss_cold
     - ss
     - 1.71 V
     - -20 C
     - high
     - 0.95 V
   * - ss_hot
     - ss
     - 1.71 V
     - 105 C
     - high
     - 1.05 V
   * - ff_cold
     - ff
     - 1.89 V
     - -20 C
     - low
     - 1.05 V
   * - fs_cold
     - fs
     - 1.71 V
     - -20 C
     - low
     - 0.95 V

Calibration
-----------

raklim_cal holds the code at 32 while rst_n is low. After reset it closes the
short and sets each bit from code5 down: six clocks to settle, one clock of
cmp_clk, one clock to read dec, and the trial bit is cleared when dec is 1.
The short opens after the last bit, and done rises 52 clocks after the reset
is released. The code is then held.

While the short is closed, trim_dac steers one more unit to stage-1 xp, which
moves the output half a step down, and the unit is dumped to vss once the
short opens. The search thus compares half a step below each trial code, so
that on settled levels it rounds to the nearest code instead of truncating to
the one below; the logic testbench checks this on the model. With rst_n
released 200 ns after the biases are valid, the switch low level of trim_dac
is still settling at the first decisions, and the search was seen to end one
or more codes from the nearest one (whole-circuit runs on the schematics over
mismatch samples at tt, ss_hot and ss_cold, which no testbench of the project
repeats). Under that reset no bound of half a step plus the comparator's
offset is given for the held code.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Logic clock
     - 100 MHz
   * - Reset
     - rst_n low for at least 200 ns after ibias and itrim are valid; at
       that minimum the search can end one or more codes from the nearest
       one (see above)
   * - Far end during the search
     - idle at up to +-2 mV at the open pins; the whole-circuit testbench
       (``tb/cal.sp``) holds it at +2 mV, the trim-only testbench
       (``tb/trim.sp``) at -2 mV
   * - Code during reset
     - 32

The closed short takes the far end's idle level below 0.2 mV. The trim-only
testbench releases reset exactly 200 ns after the bias currents are valid, on
the nominal sample only, and the whole-circuit testbench, which runs the
mismatch samples of the residual row, releases it at 300 ns, about 280 ns
after they are valid.

Results
-------

Every figure below is from the last sign-off run
(``signoff run signoff/raklim.toml``), and the core's own gain row from that of
``signoff/la_core.toml``. The Source column names what was simulated. In an
extracted core, la_core is its capacitance-only Magic extraction with the
fingers of each device merged into one finger with m and mult and the resistor
heads put back as fixed resistors, and every other block is its schematic. The
core alone (extracted) is la_core's resistive extraction. Schematic rows use
the schematics only: the stab testbench opens the follower loops in loop-break
copies of the schematics. Model rows compare the real-number model with the
extracted chain. signoff labels every row as measured on the schematic,
whatever was simulated, and that label is not used here. The merged netlist
does not yet give the drawn core's group delay (see Records of the drawn core).

A mismatch row gives its worst sample and the number of samples (the range of
the samples for a row without a limit), and a sigma row gives the sigma and its
sample count. A row judged at fewer corners shows a dash at the others.
Stretch rows are reported and gate nothing, and open rows are listed in
``signoff/pending`` with their reasons. The gain, bandwidth and group delay
rows are taken from the input pins, v(outp) - v(outn) over v(inp) - v(inn),
with the 50 ohm sources attached, so the roll-off of the input network seen
from the source (the termination and the input capacitance of the short and
of stage 1) is not in them.

.. include:: datasheet/rows.rst

Model parameters
----------------

The real-number model (``model/raklim.sv``) chains one second-order section
and a tanh limit for each stage with its level shifter, and one for the
driver, whose limit is half the driver's swing. Each section solves
x'' = w0^2 (G u - x) - (w0/q) x' with a Heun step of 0.5 ps, and its output is
L tanh(x/L). The offset at the pins is the untrimmed offset plus one trim step
for each code away from 32, half a step lower while the short is closed. A
single-pole low-pass and a latch on the rising edge of cmp_clk stand for the
sense path and the comparator.

The model testbench (``tools/model.tcl``) takes the parameters at each corner
from the circuit with the extracted core in one ac run and one dc run: the gain
of each block in place (from the pins to f1, f1 to f2, f2 to the core output
and the core output to outp/outn), a second-order fit of each block's magnitude
up to 1.5 times the chain's bandwidth, the limits from a dc overdrive, and the
offset and step from the output's zero crossing at codes 0, 32 and 63. It then
runs the model in Icarus and compares its -3 dB bandwidth with that of the
same ac run. The table lists the parameters in the testbench's own names, with
frequencies in GHz, and the ``model_bw`` row above holds the bandwidth error.
The model's group delay is not fitted and does not follow the transistors.

.. include:: datasheet/model.rst

Search logic
------------

raklim_cal is checked in Icarus by a self-checking testbench
(``tb/raklim_cal_tb.sv``) of 50 copies of the model and the logic, with
offsets swept over the trim range and past both ends at steps of 0.5 and
0.57 mV, offsets on a code boundary with comparator offsets of up to 0.4 of a
step, and resets in mid-search. A reset test (``tb/raklim_cal_reset_tb.sv``)
looks for unknown outputs during and after reset. The block goes through the
stock OpenROAD flow on sky130_fd_sc_hd at 100 MHz (``flow/flow.tcl``), and its
slack is taken at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
library corners with a 5% derate on cell and net delays. The logic_bench,
logic_reset, flow_setup, flow_hold, flow_violations and logic_area rows above
hold the results.

Mismatch
--------

The offsets before and after the power-up trim come from the whole-circuit
testbench over the mismatch samples of the sign-off run, with the far end at
+2 mV during the search. The residual is the magnitude of the offset after the
trim and must stay under 1 mV.

.. include:: datasheet/offsets.rst

.. image:: datasheet/offsets.png
   :alt: untrimmed and residual offset of each mismatch sample, with the 1 mV limit

``make offset-sweep`` runs the untrimmed offset over 50 samples at tt outside
CI. Its run of 2026-12-22, which predates the present revision of the drawn
core, the stage-1 sinks and the resistor set and was not repeated, gave a mean of -0.45 mV and a
sigma of 2.49 mV, from -6.51 to +4.74 mV, and the trim range from code 32 to
the nearer end (at least 15.48 mV at the five corners) covers every sample.

``signoff sim signoff/raklim.toml cal --corner fs_cold --samples 8`` runs the
whole circuit over 8 mismatch samples at fs_cold, where the gain is lowest, on
the extracted core. Its run of 2026-12-22, which predates the present revision
and was not repeated, gave a swing of 335 to 407 mVppd, an
eye of 97.2 to 99.0%, no bit errors, a residual of 0.03 to 0.39 mV and a supply
current of 14.9 to 15.9 mA.

Crossings
---------

``make crossings`` runs the ac, stab, dac, eye, cal (no mismatch) and short
testbenches at the crossings of the operating ranges in ``tb/crossings.toml``,
outside CI, on the same merged netlist of the drawn core as the sign-off run.
The table is from its run of 2026-12-22, which predates the present revision
of the drawn core, the stage-1 sinks and the resistor set and was not
repeated on it. vtt is 0.95 V at
the slow cold crossing and 1.05 V at the others. Figures in bold miss their
row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain dB
     - BW GHz
     - GDV ps
     - Tail margin mV
     - Step mV
     - Range mV
     - Cell margin mV
     - Swing mVppd
     - Eye %
     - Bit errors
     - Residual mV
     - Short ohm
   * - ss, 1.71 V, -20 C, low R
     - 35.0
     - 2.09
     - 13.5
     - 77.0
     - 0.581
     - 17.73
     - 119
     - 408
     - 99.2
     - 0
     - 0.30
     - 2.98
   * - ss, 1.71 V, 105 C, low R
     - 40.6
     - 2.08
     - 15.0
     - 50.6
     - 0.573
     - 17.64
     - 131
     - 787
     - 98.4
     - 0
     - 0.30
     - 5.03
   * - fs, 1.71 V, 105 C, low R
     - 40.5
     - 2.04
     - 15.2
     - 50.1
     - 0.564
     - 17.33
     - 138
     - 774
     - 99.0
     - 0
     - 0.30
     - 4.95
   * - ff, 1.89 V, -20 C, high R
     - 41.4
     - 1.81
     - 15.8
     - 369.2
     - 0.468
     - **14.34**
     - 174
     - 648
     - 96.8
     - 0
     - 0.25
     - 2.32
   * - ff, 1.89 V, 105 C, high R
     - 47.2
     - 1.74
     - 17.1
     - 372.4
     - 0.469
     - **14.44**
     - 180
     - 1119
     - 97.5
     - 0
     - 0.26
     - 3.70
   * - ff, 1.71 V, 105 C, high R
     - 44.6
     - 1.65
     - 17.0
     - 263.3
     - 0.487
     - **15.01**
     - 173
     - 1010
     - 97.2
     - 0
     - 0.27
     - 4.07
   * - sf, 1.71 V, 105 C
     - 43.5
     - 1.93
     - 13.9
     - 236.2
     - 0.515
     - 15.86
     - 131
     - 935
     - 99.0
     - 0
     - 0.28
     - 4.15
   * - tt, 1.89 V, 105 C
     - 45.3
     - 1.98
     - 16.0
     - 293.3
     - 0.505
     - 15.55
     - 171
     - 1027
     - 98.9
     - 0
     - 0.27
     - 4.06

Every locked row holds at every crossing, and the phase margin is 180 degrees
(loop gain under 0 dB) at each. The trim range at ff with high resistors
misses the design's own 15.2 mV. The largest step (0.581 mV at ss, 1.71 V,
-20 C with low resistors) over the smallest range is 0.041, where 0.6 mV over
15.2 mV allows 0.0395, so no itrim level meets both, and the item is listed in
``signoff/pending``. The 50-sample sweep asks for 10.0 mV of range at 4 sigma.

Records of the drawn core
-------------------------

``make merge-check`` runs ac and eye at ss_cold and fs_cold on the merged
netlist and on Magic's extraction finger by finger, both with the resistor
heads as fixed resistors. Its run of 2026-12-22 predates the present revision
of the drawn core and of the merge (which now carries the pairs' source wiring
and the wiring in front of the signal gates) and was not repeated:

.. list-table::
   :header-rows: 1

   * - Figure
     - Merged, ss_cold
     - Fingers, ss_cold
     - Merged, fs_cold
     - Fingers, fs_cold
   * - Gain dB
     - 36.274
     - 36.274
     - 34.369
     - 34.369
   * - Bandwidth GHz
     - 1.5613
     - 1.5601
     - 2.0484
     - 2.0462
   * - GDV ps
     - 19.269
     - 19.284
     - 13.824
     - 13.836
   * - Swing mVppd
     - 473.59
     - 473.51
     - 388.89
     - 388.77
   * - Eye %
     - 98.619
     - 98.638
     - 99.030
     - 99.061

Every figure agrees within 0.1% except the bandwidth at fs_cold (0.11%).


``signoff/drawn_chain.toml`` runs the same ac testbench on the whole chain with
la_core from its resistive extraction at the five corners, and the table below
sets its gain, bandwidth and group delay variation beside those of the merged
netlist from the sign-off run of ``signoff/raklim.toml``. Each difference is
the resistive figure less the merged one, and that of the bandwidth is taken
as a share of the merged bandwidth.

.. include:: datasheet/drawn_chain.rst

Plots
-----

The gain and group delay are those of the ac testbench, from the input pins
to outp and outn, at the five corners.

.. image:: datasheet/gain.png
   :alt: differential gain against frequency at the five corners

.. image:: datasheet/group_delay.png
   :alt: group delay against frequency from 1 MHz to 10 GHz at the five corners

The eye is that of the eye testbench at 2 Gb/s, at the corner with the
smallest vertical eye, folded over two unit intervals of one PRBS7 period.

.. image:: datasheet/eye.png
   :alt: 2 Gb/s eye at the corner with the smallest vertical eye

The layout of la_core is 57.2 um by 664.3 um.

.. image:: la_core_layout.png
   :alt: la_core layout
   :height: 600px

Generating the tables and plots
-------------------------------

The files under ``doc/datasheet/`` are written by ``tools/datasheet.tcl``
(``make datasheet``) from the last sign-off runs in ``build/signoff``. It reads
the rows and limits from ``signoff/raklim.toml``, ``signoff/raklim.limits.toml``
and ``signoff/la_core.toml``, and from each run ``spec/values.csv`` and
``spec/table.md``, the figures of the run of ``signoff/drawn_chain.toml``
(``spec/values.csv``), the ac curves (``spec/ac/CORNER/ac.txt``), the eye
(``spec/eye/CORNER/eye.txt``) and the model parameters
(``spec/model/CORNER/model.par``). A missing or unreadable input stops it with
an error, and gnuplot draws the plots.
