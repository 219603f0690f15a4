Design review
=============

The plan of raklim was reviewed before any circuit was drawn. Each finding below
is a case worked through the plan that fails, with its severity, the fix taken
into the design (or the reason for none) and the test or run that covers it.
Findings 1 to 9 come from the review of the plan. Findings 10 and later were met
while the first cut was simulated and are kept here in the same form.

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
       Vdsat does not leave the second tail 50 mV at ss_hot or ss_cold.
     - moderate
     - Not fixed in the first cut. The gain, bandwidth and eye rows still hold at
       both slow corners, with the tail in triode at ss_hot.
     - tail_margin_mv of the ac testbench at every corner
   * - 13
     - One DC sweep of +-25 mV for each of the 64 codes took 3 CPU minutes.
     - moderate
     - After the first code the sweep window follows the last two nulls.
     - dac testbench run time
   * - 14
     - The untrimmed offset sigma over 50 samples is 3.81 mV against the
       3.7 mV budget, so the +-12.2 mV trim range covers 3.2 sigma, not 3.4.
     - moderate
     - Not fixed in the first cut. All 50 samples lie inside the range. A
       larger stage-1 pair is the fix, at some cost in bandwidth, since the
       three stages share one cell.
     - ``make offset-sweep``; offset_untrimmed and offset_residual over 8
       samples (cal testbench)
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

Untrimmed offset over 50 samples
--------------------------------

``make offset-sweep`` runs the offset testbench at tt over 50 mismatch samples.
The result of its last run is recorded here.

The run on the first cut (schematic, tt, samples 1 to 50 of ``signoff sim``)
gave a mean of -0.61 mV and a sigma of 3.81 mV, from -9.02 mV to +6.50 mV.
Every sample lies inside the trim range of +-12.2 mV at tt, which is 3.2 sigma.
The sigma is 3% over the 3.7 mV budget of the plan. The stage-1 pair alone
accounts for about 3.2 mV of it.
