Design notes
============

Each note records a failure met while the first cut was built: what failed,
its cause and its fix. Figures come from schematic simulations through
``signoff sim`` at the corner named, unless a note says otherwise.

Group delay step from the offset low-pass
-----------------------------------------

The first raklim put rc_lpf (10 kohm and 1 pF a side) straight on outp and
outn. The ac testbench gave 68 ps of group delay variation at tt against the
25 ps limit, with the delay peaking near 10 MHz. A series R C on a node of
resistance R0 is a pole-zero pair whose group delay step is R0 C, here about
100 ohm times 1 pF. Only the capacitor matters, so a larger resistor cannot
help. The low-pass is now fed by its own ls_follower from outp and outn, and
the driver output sees only the follower's gate.

Group delay step from the trim switches
---------------------------------------

With the sense path buffered, 39 ps remained, all of it in stage 1. The trim
switches were 0.42/0.15 devices in triode. Above a few MHz the drain
capacitance of each current cell is a short to ground, and the switch
resistance then loads the stage-1 drains, which it does not do at DC. The
switches are now 0.5/0.5 to 16/0.5, scaled with the bit, so they stay
saturated and cascode their cells. The chain group delay variation at tt fell
to 4.1 ps.

Model bins of long pfets
------------------------

A trim cell drawn as one pfet_01v8 of w=2 l=4 nf=4 stopped ngspice with
"Pclm is not positive", and w=4 l=4 nf=4 with a negative Vsat; other
totals at l=4 jumped by a factor of ten in current between neighbouring bins.
The kit bins these devices by total width. Every trim unit and every unit of
the la_bias pmos diode is now its own 1/4 instance, which also gives each unit
its own mismatch draw.

Tail headroom at the slow corners
---------------------------------

The second pair's tail has 87 mV over Vdsat at tt, but -14 mV at ss_cold and
-79 mV at ss_hot (tail_margin_mv of the ac testbench). The stack holds two
lvt gate-source drops with body effect (the feedback follower alone drops
0.72 V at tt) beside the R1 and Rf drops. The stage gain holds because the
tail stays close to its current, and the gain, bandwidth and eye rows are met
at both slow corners. The stage solver now skips resistor sets whose R1 and Rf
drop more than a given budget (``--drop``), which is how the kept set was
chosen. The margin itself is still short and stays listed.

Stage gain below the equation
-----------------------------

For the kept set (R1 30 ohm, R2 270 ohm, Rf 300 ohm, gm 7.5 mS) the stage
equation gives a gain of 5.97 and the simulation 3.96. The equation leaves out
the follower, whose gain is near 0.8 with body effect, and the pairs' output
conductance. ``make stage`` prints both columns, and the gain of the chain is
taken from the ac testbench, never from the equation.

Output swing at the slow cold corner
------------------------------------

With 100 ohm driver loads the eye testbench gave a swing of 311 mVppd at
ss_cold, 4% over the 300 mVppd limit, because the PTAT bias falls with
temperature. The loads are now 115 ohm.

Reversed trim hook-up meets the step row
----------------------------------------

With the trim DAC wired to stage 1 the wrong way round, the dac testbench
printed steps of -0.31 to -0.48 mV over the corners, and the dac_step row
(at most 0.6 mV) passed. The sign is right, but a lone maximum cannot reject a
negative figure smaller than the limit. The planted fault of the reversed
hook-up is now aimed at function_tt. With it planted, the cal testbench at tt
ends the search at code 63 and counts 64 bit errors.

Residual offset beyond the ramp
-------------------------------

In that faulted run the output never crossed zero during the +-3 mV residual
ramp, the residual measure failed, and signoff voided the whole run, bit
errors included. Both offset measures of the cal testbench are now allowed to
fail, and their figures are printed only when the crossing was found, so the
other figures of the run still count and the offset rows go unmeasured.

Comparator offset set by the latch
----------------------------------

The first StrongARM had a strong tail, and its offset sigma was about 7 mV
against the 3 mV row. With the input common mode near 1.65 V, the pair drains
followed the tail node into triode within 0.3 ns, so the pair gave no gain
ahead of the latch and the latch nfets set the offset. The tail is now weak
(2/0.5) and each pair drain carries about 100 fF of nfet capacitance, which
cut the latch share to about a quarter. The cmp testbench now gives a sigma of
2.02 mV over 20 samples at tt.

Comparator output glitch
------------------------

Early in evaluation both latch outputs dip to about 0.8 V before they part,
which pulled dec briefly to 1.0 V, and the set-reset latch loaded the two
outputs differently depending on the state it held. Two inverters now stand
on each side between the latch and the set-reset latch. The first switches
near 0.6 V, below the dip, and both sides see the same load.
