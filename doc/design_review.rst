Design review
=============

The plan of raklim was reviewed before any circuit was drawn. Each finding below
is a case worked through the plan that fails, with its severity, the fix taken
into the design (or the reason for none) and the test or run that covers it.
Findings 1 to 9 come from the review of the plan, findings 10 to 15 were met
while the first cut was simulated, and findings 16 to 30 come from a second
review of the plan and of the first cut, in which the suspect cases were
simulated, and from the work that followed it. Findings 31 to 41 come from the
review of the drawn core, of the plan as changed after it, and of a resistive
extraction of the core. Findings 42 to 50 come from the whole chain run on
that resistive extraction, an 800 mVppd input probed inside stage 1, and a
second review of the plan after them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The trim step was sized as Iu/gm1. Steering one unit from one side to the
       other moves the difference by 2 Iu, so the step doubles, and the PTAT cell
       current makes it 1.26 times larger again at 105 C.
     - serious
     - The step at the pins is 2 Iu/gm1. One unit is 1.56 uA (25 uA over the 16
       units of the la_bias diode), which gives 0.39 mV at tt and 0.48 mV at
       ss_hot.
     - dac_step row at every corner (dac testbench)
   * - 2
     - An input follower in front of stage 1 put its threshold mismatch straight
       at the input and left the 6-bit range near 1.9 sigma.
     - serious
     - No input follower. The pins terminate to vtt, the stage-1 pair takes the
       inputs directly and has W L of 6 um2 per device.
     - offset_untrimmed and offset_residual over 8 samples (cal testbench);
       ``make offset-sweep`` runs the untrimmed offset over 50 samples outside CI,
       result in the table below
   * - 3
     - With a constant bias each stage goes as (gm R)^1.6, so the chain loses
       about 8 dB between ff_cold and ss_hot and drops under 30 dB at ff_cold.
     - serious
     - The bench current is a PTAT voltage over a res_high_po resistor
       (tb/bias.inc), so gm R holds over temperature and the resistor corners.
     - gain row at every corner (ac testbench)
   * - 4
     - PTAT current times the poly temperature coefficient makes the I R drops
       1.6 times larger at ss_hot than at ss_cold, so a stack sized at one slow
       corner fails at the other.
     - serious
     - Both slow corners are simulated and the ac testbench prints the smallest
       tail margin (tail_margin_mv). The first cut does not meet the 50 mV
       margin at the slow corners (finding 12).
     - gain, bandwidth and function rows at ss_hot and ss_cold; tail_margin_mv
   * - 5
     - trim_dac outp wired to stage-1 xp reverses the loop sign, so the search
       rails the code and half of the data bits are wrong.
     - serious
     - trim_dac outp goes to stage-1 xn in raklim. The dac testbench prints the
       signed step, negative for a reversed hook-up (-0.31 to -0.48 mV over the
       corners with the fault planted). The locked dac_step row is a lone
       maximum of 0.6 mV, which such a step meets, so the row alone does not
       catch the reversal (finding 15).
     - planted fault tests/faults/reversed_trim.patch against function_tt;
       step_mv of the dac testbench, read by hand
   * - 6
     - A termination to vdd draws 8 mA that the budget left out.
     - moderate
     - vtt is a 1.0 V termination supply and the bench sources have their
       common mode at vtt. idd adds the vdd and vtt currents.
     - idd row (cal testbench)
   * - 7
     - The follower loop gain can stay under 0 dB, where a phase margin cannot be
       read and the row would fail on a stable stage.
     - moderate
     - The stab testbench prints 180 degrees beside the peak loop gain when the
       loop gain never reaches 0 dB.
     - stability row at every corner (stab testbench)
   * - 8
     - Stage 3 driving the CML driver directly is held under its bandwidth budget
       by the driver's input capacitance.
     - moderate
     - A third ls_follower sits between stage 3 and the driver (la_core).
     - bandwidth row at ss_hot
   * - 9
     - The per-run time caps alone nearly filled the CPU budget of the signoff
       run.
     - moderate
     - The signoff run is budgeted at 180 CPU minutes. The trim-step sweep was
       cut from 3 to 0.6 CPU minutes by tracking the null (finding 13).
     - wall time of the signoff run and CPU time of its longest testbench, in
       the README
   * - 10
     - The RC low-pass on the output adds a doublet near 16 MHz. Its capacitor
       against the driver's 100 ohm loads gives a group delay step of R C,
       68 ps from 1 MHz to 1 GHz at tt.
     - serious
     - The low-pass is fed through its own ls_follower from the outputs, so no
       capacitor hangs on the signal path.
     - gdv row at every corner (ac testbench)
   * - 11
     - Minimum-size trim switches in triode connect the large drain capacitance
       of each current cell to the stage-1 drains above a few MHz, a doublet that
       added 32 ps of group delay variation.
     - serious
     - The switches are sized to stay saturated, so each cascodes its cell and
       the stage-1 drains see a high impedance at every frequency.
     - gdv row at every corner (ac testbench)
   * - 12
     - The stack vdd, R1 drop, follower Vgs, Rf drop, second-pair Vgs and tail
       Vdsat does not leave the second tail 50 mV at ss_hot or ss_cold, and the
       ls_follower output starves the stage-2, stage-3 and driver tails.
     - serious
     - Every mirror runs at a quarter of the first cut's density, the
       followers are wider, and the smallest margin is a row of its own
       (finding 19).
     - tail_margin row at every corner (ac testbench)
   * - 13
     - One DC sweep of +-25 mV for each of the 64 codes took 3 CPU minutes.
     - moderate
     - After the first code the sweep window follows the last two nulls.
     - dac testbench run time
   * - 14
     - The untrimmed offset sigma over 50 samples was 3.81 mV against the
       3.7 mV budget, so the +-12.2 mV trim range covered 3.2 sigma.
     - moderate
     - The stage-1 pair has 12 um2 of gate (6 um2 in the first cut), and the
       trim range is at least 15.2 mV from code 32 to either end (finding 18).
     - ``make offset-sweep``, result below; dac_range row; offset_untrimmed
       and offset_residual over 8 samples (cal testbench)
   * - 15
     - The plan expected a negative dac step to fail the dac_step row. The row
       has a lone maximum, and signoff fails a negative figure only when its
       magnitude is over the limit, so a reversed hook-up with steps of
       -0.31 to -0.48 mV passes dac_step.
     - serious
     - The reversed-trim fault is aimed at function_tt. With it planted, the
       search rails the code at 63, the residual offset lies beyond the
       +-3 mV ramp and 64 of 127 bits are wrong at tt. The dac testbench still
       prints the signed step, so the reversal shows there as a negative
       figure.
     - planted fault tests/faults/reversed_trim.patch against function_tt

   * - 16
     - The closed input short measured 1.1 kohm at tt, 0.7 kohm at ss_hot and
       15 kohm at ss_cold, because a transmission gate at mid-rail from 1.71 V
       has no overdrive. With the far end idling at +5 mV at the pins, the
       search trimmed it out as offset. The whole-circuit bench kept the far
       end quiet, so it passed.
     - serious
     - The short is a 3.3 V native nfet with its body at vss, 5.0 ohm at
       ss_hot and about 300 fF a pin. The whole-circuit bench holds the far end
       at +2 mV at the open pins during the search, the trim-only bench at
       -2 mV. The short costs about 1.2% of the bandwidth seen from the source
       at ff_cold and at ff, 1.71 V, 105 C; the ac bench, which measures from
       the pins, does not see it.
     - short_on row at every corner (short testbench); function and
       offset_residual (cal testbench, +2 mV); trim_far_end row at every corner
       (trim testbench, -2 mV)
   * - 17
     - The trim current followed the PTAT bias while the offset does not, so
       with the code held, 5 of 8 samples trimmed at ss_cold were 1.2 to 2.5 mV
       off at ss_hot. Each run trimmed and measured at one temperature.
     - serious
     - la_bias takes the trim cells' current from the input itrim. The bench's
       itrim is a voltage over res_high_po with a quarter of it PTAT, because a
       flat voltage left the hot step 10.5% below the cold one. The steps now
       agree within 1.2%, but the offset of some samples drifts by up to
       1.5 mV over the range, and the held trim misses 1 mV on 2 of 8 samples
       (1.56 mV at worst). The row is open in signoff/pending.
     - trim_held and trim_step_ratio rows, 8 samples at ss_cold (hold
       testbench)
   * - 18
     - With the PTAT cells the trim range at ss_cold was 32 steps of 0.31 mV,
       9.9 mV or 2.6 sigma. CI's sample 2 (-12.0 mV untrimmed) would rail
       there.
     - serious
     - itrim is set from the corner with the smallest range, so the range from
       code 32 to either end is at least 15.2 mV and the largest step at most
       0.6 mV at every corner.
     - dac_step and dac_range rows at every corner (dac testbench); the
       crossings
   * - 19
     - At a slow nfet with low resistors (fs or ss, 1.71 V, -20 or 105 C) the
       second tail left saturation by 43 to 117 mV, the gain fell to 25.8 to
       27.4 dB and the swing to 166 to 216 mVppd.
     - serious
     - fs_cold is a corner of the lock, and every tail keeps 50 mV at every
       corner (finding 12).
     - every row at fs_cold; tail_margin row; the crossings
   * - 20
     - The fast hot high-resistor crossing had 1.58 GHz and 20.5 ps on the
       schematic, before extraction.
     - moderate
     - Recorded outside CI with the extracted core (finding 26).
     - ``make crossings``, table in the README
   * - 21
     - The comparator bench fed the StrongARM at 1.65 V, where in raklim it
       sits behind the sense follower at 0.83 to 1.11 V.
     - moderate
     - The cmp testbench builds the sense path from the cells at each corner's
       common mode and nulls the path's own offset before its ramp. No resize
       was needed.
     - cmp_offset row, 20 samples at tt; a clean decision at every corner
   * - 22
     - The stab bench retyped la_core and raklim, so a fault in their netlists
       never reached it, and it printed the loop gain at the 20 GHz sweep end,
       where voltage injection reads high.
     - moderate
     - tools/loop_break.tcl writes loop-break copies of ch_stage, la_core and
       raklim from their files, and the bench combines voltage and current
       injection, which holds at every frequency.
     - stability row at every corner (stab testbench); tests/loop_break.test
   * - 23
     - Breaking one follower gate of a stage would leave the other half loop
       closed and read L / (2 + L) instead of L, so a stage with a 28 degree
       margin could print 180 degrees.
     - none
     - Does not hold: the stab testbench opens both follower gates of a stage
       together, drives them differentially and takes the loop gain from the
       differential return.
     - stability row at every corner (stab testbench)
   * - 24
     - The bias currents were ideal from t = 0, 300 ns before reset, so a slow
       bias line could not show. Once ramped with vdd, the 41 pF of tail gates
       on vbn slewed for about 275 ns from the 100 uA diode, past the 200 ns
       reset.
     - moderate
     - Both bench currents rise with vdd. la_bias mirrors ibias up four times
       so vbn charges at 0.4 mA, the vbn filter resistor is 100 ohm, and the
       trim-only bench releases reset 200 ns after the currents are valid,
       with no ramp.
     - trim_far_end row at every corner (trim testbench)
   * - 25
     - Size comments disagreed with the simulated operating point (la_bias
       said 25 uA and 1.56 uA a unit where tt gave 21.8 and 1.37 uA, and the
       driver and termination were off too).
     - minor
     - Every size comment was rewritten from the operating point at tt of the
       final sizes.
     - operating point at tt, read when the comments were written
   * - 26
     - Extraction of the first drawing cost 13 to 17% of the bandwidth: 1.41
       GHz at ss_hot and 1.405 GHz at ss_cold against the 1.5 GHz row.
     - serious
     - Layout changes and a circuit trade (finding in the design notes): the
       level shifters carry 1.5 times the current, the input pairs are 80 um,
       the driver pair 160 um with 130 ohm loads.
     - bandwidth and gdv rows on the extracted core at every corner
   * - 27
     - In the extracted core the tails cannot be probed by device, and the
       inner nets carry flat names, so the tail margin went unmeasured.
     - moderate
     - The ac testbench takes Vdsat from the bias diode, of which every tail
       and sink is a mirror at the same length and density, and reads the
       tail nodes by their extracted names.
     - tail_margin row on the extracted core
   * - 28
     - A search on the sign of the output keeps the highest code whose
       residual is not above zero, so it truncates: with a 0.5 mV step an
       offset of -11.417 mV ended at code 54 (-0.417 mV) where code 55 leaves
       +0.083 mV. The logic testbench found 13 such cases in 38 offsets.
     - moderate
     - One more DAC unit goes to stage-1 xp while the short is closed and is
       dumped to vss after it, so the search compares half a step below the
       held code and ends on the nearest one. The residual at tt over 8
       samples went from 0.16 to 0.62 mV down to 0.01 to 0.32 mV.
     - logic_bench row (model and logic), offset_residual and trim_held rows
       (transistors)
   * - 29
     - The stage solver predicted a gain of 3.2 where the simulated stage gave
       2.4, because its equation left out the feedback follower's gain and the
       pairs' output conductance.
     - moderate
     - The solver takes gm, gds and gmbs of the cell's own devices from one
       operating point through the kit's models at I0/2 and uses the half
       circuit with the follower's gain and output resistance. It now predicts
       within 3.6% of the simulated gain over the ten ratios of the default grid.
     - ``make stage GAIN=3.2 SWING=0.4`` (error column), tests/stage.test
   * - 30
     - Fitted to the phase as well as the magnitude, a second-order section
       per block put the model's bandwidth 18% above the chain's at tt,
       because each block has more delay than two poles give.
     - moderate
     - The sections are fitted to the magnitude alone, up to 1.5 times the
       chain's bandwidth, and a section that misses its block by more than 2%
       there stops the model testbench.
     - model_bw row at every corner, tests/model.test

   * - 31
     - The finger merge wrote each device as w=80 nf=16. The kit computes its
       corner shift of threshold from the instance width, so the merged core
       took the schematic's shift instead of that of its 5 um fingers: at
       fs_cold it gave 31.2 dB and 311 mVppd where Magic's own netlist gave
       30.69 dB and 295.5 mVppd, under the 300 mVppd row.
     - serious
     - Each merged device is one finger with m and mult equal to the finger
       count, junctions averaged. The gain margin of finding 32 covers the
       swing.
     - ``make merge-check`` (ac and eye at ss_cold and fs_cold on both
       netlists, recorded in the datasheet); every row on the merged netlist
   * - 32
     - At fs_cold the chain did not limit at 10 mVppd: the core gave about
       +-65 mV, the driver stayed linear and the swing was gain times input,
       with no margin on the faithful netlist. la_core alone gave 22.5 dB
       there against its own 25 dB row.
     - serious
     - The stages were resized (cascoded second pair, every stage tail at a
       third of the density, dense follower sinks, resistors drawn wide) for
       about 35 dB at fs_cold. Rows of the design's own hold 33 dB, 1.65 GHz
       and 330 mVppd at every corner.
     - core_gain row of la_core on its resistive extraction; gain_margin,
       bandwidth_margin and swing_margin rows at every corner; an 8-sample
       whole-circuit run at fs_cold, recorded
   * - 33
     - vdd and vss reached the core through two 3 um metal3 lines with their
       pins at the stage-1 end, while every tail mirrors a diode outside the
       core. With the rails' resistance alone the tails of stages 2 and 3 fell
       15 to 24% and the core's gain 3.6 to 4.7 dB.
     - serious
     - Straps of 40.6 um on metal5 (vss) and metal4 (vdd) along the whole
       height, pinned at half height, because signoff's resistive extraction
       keeps one label of a connected net, so pins at both ends would be
       extracted as a rail fed from one end.
     - core_gain row on the resistive extraction (``signoff/la_core.toml``,
       parasitics rc, every corner); a recorded comparison of every tail
       current on both extractions at tt and fs_cold
   * - 34
     - At ss and fs, 1.71 V, 105 C with low resistors, the second tails and
       the driver tail kept 24 to 27 mV over Vdsat, and at 1.5 to 2 times the
       width they would keep only 38 to 50 mV, because 2kT/q adds to Vdsat
       hot.
     - moderate
     - Every stage tail runs at a third of the density from its own diode
       (vbl), and the driver tail from a diode of its own (vbd).
     - tail_margin row at every corner; the crossings
   * - 35
     - The 32 cells of bit 5 ran in triode at fs_cold, because the switch gate
       at 0 V held the cells' drains one switch Vsg below vdd, so the step
       from code 31 to 32 was 13% short.
     - moderate
     - The cells are 4/4 at a quarter of the density, and the switch gates
       swing down to a level a resistor drop and a switch Vsg below vdd, so
       every cell keeps at least 119 mV and every switch 120 mV.
     - dac_cell_margin row at every corner and crossing (dac testbench); every
       step at most 0.6 mV
   * - 36
     - The held trim missed 1 mV on 2 of 8 samples. The drift is the offset's
       own: the stage-1 Rf and R2 mismatch reaches the input as its ratio times
       Id/gm of the input pair, which rises 1.44 times from -20 C to 105 C. A
       narrow res_high_po would not help, because its contact heads make up
       most of these values and carry a mismatch of their own.
     - serious
     - Rf is res_generic_po at 6 um and R2 at 4 um, three and two times the
       old width at the same value.
     - trim_held row, 8 samples at ss_cold (hold testbench); the gdv rows
   * - 37
     - The comparator testbench drove the driver from ideal sources at an idle
       core's rest level, an ideal element between two blocks of the IP.
     - moderate
     - The testbench drives the whole raklim from its pins through 50 ohm.
     - cmp_offset row, 20 samples at tt
   * - 38
     - At ff with high resistors the trim range was 14.39 to 14.99 mV against
       15.2 mV, because the step spreads by 1.22 over corners and crossings.
     - moderate
     - Not met at the crossings: the largest step over the smallest range is
       0.041 where 0.6 mV over 15.2 mV allows 0.0395, so no itrim level holds
       both; the five corners keep at least 15.48 mV. Listed in
       signoff/pending.
     - dac_range row at every corner; the crossings
   * - 39
     - The core's configuration judged four corners (no ss_cold), and the ac
       testbench could not run on the schematic, because its probes used the
       extracted names.
     - minor
     - ``signoff/la_core.toml`` has every corner of the lock. The merged netlist
       names inner nets as the schematic does, and the ac testbench takes a
       flat_names parameter for signoff's own extraction.
     - la_core configuration; the ac testbench on the schematic, the merged
       netlist and the resistive extraction
   * - 40
     - Every res_generic_po end carries its poly head and contacts (about
       80 ohm at w = 2 um), which the kit's model and the capacitance-only
       extraction leave out, so r1 drawn as 105 ohm was about 265 ohm and the
       core gave 40.5 dB at tt on the resistive extraction against 28.8 dB.
     - serious
     - Each body is drawn shorter by its two heads (``layout/heads.tcl``,
       measured in Magic's resistive extraction), LVS compares the bodies as
       drawn (``tools/as_drawn.tcl``), and the merged netlist puts the heads
       back as fixed resistors, as the resistive extraction has them. The
       resistors are 4 to 8 um wide, so the heads are smaller against the
       bodies.
     - core_gain row on the resistive extraction; ``signoff/drawn_chain.toml``
       (the whole chain on the resistive extraction against the merged
       netlist at tt and fs_cold, recorded)
   * - 41
     - The whole chain on that resistive extraction peaked by 1.3 to 1.4 dB
       near 1 GHz and its group delay varied by 99 to 146 ps, because R1 at
       2.5 times its value gave the follower loops gain, which the
       schematic's stab testbench could not see.
     - serious
     - As finding 40. The stab testbench opens the loops in copies of the
       schematic, whose values are the drawn values, bodies and heads.
     - gdv and stability rows at every corner; ``signoff/drawn_chain.toml``
   * - 42
     - On la_core's resistive extraction the whole chain's group delay varied
       by 35.9 ps at tt, 46.0 at ss_cold, 48.6 at ss_hot, 26.8 at ff_cold and
       34.4 at fs_cold, where the merged netlist gave 15.2 and 19.3 ps at tt
       and ss_cold. About 20 ps at ss_cold came from the 81.5 ohm between the
       taps tp and tn and the feedback followers' gates (32 fingers of 10 um,
       each contacted at one end, and 18.5 ohm of wiring) and about 7 ps from
       R1's heads.
     - serious
     - Every short gate is contacted at both ends (poly bars join the two
       fingers of a unit at each end), the feedback followers are 80 fingers
       of 4 um, and each tap leaves through a via array onto wide metal
       (9.5 ohm from tap to gates as extracted). The whole chain runs in CI on
       the resistive extraction.
     - gain, bandwidth and gdv rows of ``signoff/drawn_chain.toml`` at every
       corner
   * - 43
     - The reason first given for that excess, the one vdd strap coupling the
       stages, was not reproduced. Shorting every piece of vdd also removed
       R1's vdd-side heads (22.9 of its 67.6 ohm) and moved the gain by
       0.58 dB. With the vdd metal alone shorted the variation stayed at
       46.0 ps and the gain moved by 0.006 dB.
     - moderate
     - An experiment changes one thing and shows that it did, for example by
       the gain at 1 MHz, which must not move where only metal is shorted.
       The design note is corrected and the item left the pending list.
     - rows of ``signoff/drawn_chain.toml``
   * - 44
     - The merged netlist carried each R1 head as 18.64 ohm, measured to the
       contact row's metal1. Measured to the strap it was 22.9 and 22.4 ohm,
       so R1 was 67.6 ohm as drawn against 60 designed, two thirds of it head.
     - moderate
     - Heads are measured to the metal that the wiring uses
       (``tools/wire_ohms.py`` on the resistive extraction), each body is set
       so that body and heads give the designed value, and R1 is 16 um wide.
     - agreement table of the merged netlist and the resistive extraction at
       every corner, in the datasheet from the same CI run
   * - 45
     - At 800 mVppd the stage-1 feedback follower on the side whose input
       device was off cut off, because its 62 uA sink was smaller than the
       trim current into that side (70 uA at code 32, up to 139 uA). The pair
       drain crept up by about 300 mV in 35 ns, and the PRBS7 zero crossings
       spread over 55 ps at tt and 117 ps at fs_cold.
     - serious
     - The stage-1 sinks mirror a diode on their own line (vbs) fed by six
       trim units from vbp, so they follow the trim current over temperature
       and carry 1.63 to 1.99 times its full scale into one side.
     - eye, bit-error and spread rows at 400 and 800 mVppd at every corner;
       sink_ratio row (dac testbench)
   * - 46
     - Without the loops' series resistance their peaking went too: with the
       follower gate path shorted the resistive chain gave 1.44 GHz at
       ss_cold, under the specification's 1.5 GHz.
     - serious
     - Bandwidth is judged on the resistive extraction as well as on the
       merged netlist, and the stage tails and resistor set were solved again
       on the drawn netlist.
     - bandwidth row of ``signoff/drawn_chain.toml``; bandwidth_margin
   * - 47
     - Contacting the followers' 10 um fingers at both ends would still leave
       about 27 ohm of gate as Magic extracts it, because it lumps each
       finger's poly at the finger's middle, and ss_cold near 37 ps.
     - serious
     - 80 fingers of 4 um contacted at both ends: 6.6 ohm of gate and
       2.9 ohm of wiring from tap to gates as extracted.
     - gdv row of ``signoff/drawn_chain.toml``
   * - 48
     - With the gate path shorted the resistive chain still gave 25.6 ps and
       1.44 GHz at ss_cold. The rest of the signal wiring cost about 11% of
       bandwidth, which the merged netlist did not hold.
     - serious
     - xp and the stage outputs, where a fF costs 0.33 and 0.2% of bandwidth,
       run on 0.5 and 0.6 um lines. The wiring and gate poly in front of
       every signal gate, and the pairs' shared source wiring, are measured
       and carried into the merged netlist as fixed resistors.
     - bandwidth and gdv rows of ``signoff/drawn_chain.toml``; agreement
       table
   * - 49
     - Sinks on the PTAT vbn sized to exceed the trim full scale cold would
       carry about 1.6 times as much hot with low resistors, and their
       follower Vgs would come out of the stage-1 second tail's margin.
     - moderate
     - The stage-1 sinks follow the trim reference, so the ratio holds cold
       without the hot excess. The stage-1 second tail gives up about 12 mV.
     - sink_ratio row; tail_margin row at every corner
   * - 50
     - CI took 157 CPU minutes, and the drawn chain's resistive run and the
       overload eyes add about 25, over the 180 allowed.
     - moderate
     - The comparator and held-trim testbenches find each null with a coarse
       dc sweep and a fine one around it, which gives the same figures in a
       third of the time (a dc point of the whole circuit costs about 0.2 s).
     - ``time bash .ci/run`` on a fresh clone, recorded in the README
       (21.7 minutes and 112 CPU minutes on 8 cores with the new runs)
   * - 51
     - Reset released at its 200 ns minimum: trim_dac's switch low level
       still settles during the first decisions, and mismatch samples ended
       off the nearest code.
     - minor
     - None; residual row met; claim narrowed.
     - none; cal releases reset at 300 ns

Untrimmed offset over 50 samples
--------------------------------

``make offset-sweep`` runs the offset testbench at tt over 50 mismatch samples
of ``signoff sim`` (la_core extracted, the other cells schematic). Its last
run, on 2026-12-22 on the final circuit, gave a mean of -0.45 mV and a sigma
of 2.49 mV, from -6.51 mV to +4.74 mV. The trim range from code 32 to the
nearer end is at least 15.48 mV at every corner (dac testbench), 6.2 sigma,
and every sample lies inside it. The first cut gave a sigma of 3.81 mV
(-9.02 mV to +6.50 mV) with a range of +-12.2 mV at tt.
