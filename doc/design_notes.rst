Design notes
============

Each note records a failure met while raklim was built: what failed, its
cause and its fix. Figures come from ``signoff sim`` at the corner named, on
the schematic unless a note says extracted.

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
saturated and cascode their cells.

Model bins of long pfets
------------------------

A trim cell drawn as one pfet_01v8 of w=2 l=4 nf=4 stopped ngspice with
"Pclm is not positive", and w=4 l=4 nf=4 with a negative Vsat; other
totals at l=4 jumped by a factor of ten in current between neighbouring bins.
The kit bins these devices by total width. Every trim unit and every unit of
the la_bias pmos diode is now its own 1/4 instance, which also gives each unit
its own mismatch draw.

Tail headroom at the slow corners and at fs_cold
------------------------------------------------

The first cut left the second tails 14 mV into triode at ss_cold, 80 mV at
ss_hot and 43 mV at fs_cold, and the gain at fs_cold fell to 25.8 dB. Two
stacks were short. Inside a stage, vdd carries the R1 drop, the feedback
follower's Vgs, the Rf drop, the second pair's Vgs and the tail's Vdsat. Across
stages, the ls_follower output (0.81 V at the slow corners) sets the source
of the next input pair and of the driver pair, so the stage-2 and stage-3
first tails and the driver tail were also in triode. Every mirror now runs at
a quarter of the first cut's density (64/0.5 for each 100 uA), which brought
the tail Vdsat from 136 mV to 82 mV at tt. The ls_follower devices are
170 um wide, the feedback followers 320 um and their sinks carry half the
current. The smallest tail margin is now printed by the ac testbench at every
corner and held to 50 mV by the tail_margin row.

The tail margin in the extracted core
-------------------------------------

The ac testbench read Vdsat from each tail with ``@m``. The extracted la_core
is flat and its devices are renumbered, so those names vanish, and its inner
nets are named xs1_s1 where the schematic has xs1.s1. Every tail and sink is a
mirror of the bias diode at the same length and density, so the bench now takes
the diode's Vdsat for all of them and reads the tail nodes by their extracted
names. On the schematic the two methods agree within 0.2 mV at ss_hot.

Stage gain at the cold corners
------------------------------

Inside a stage the gain is gm1 Rf gm2 (R1 + R2) / (1 + T), with T = Af gm2 R1
the follower loop gain. The first cut's T was near 0.2, so the gain went as
(gm R) squared. The PTAT bias holds gm R only where gm follows I over kT. The
pairs sit in moderate inversion, and at -20 C gm R falls about 6%, which cost
about 1.6 dB a stage at fs_cold. The input pairs are now 80 um wide (12 um2 of
gate, nearer weak inversion), and R1 was raised to 105 ohm, which brings T to
about 0.55 and lets the follower loop act.

Trim step over temperature
--------------------------

With itrim a flat voltage over res_high_po, the trim step at ss_hot was 10.5%
smaller than at ss_cold. The step is 2 Iu / gm1, and gm1 of a moderately
inverted pair falls more slowly than 1/T, so the flat cell current lags.
The bench's trim reference now has part of its voltage PTAT (a quarter since
the bias mirror changed, see below), and the trim_step_ratio row holds the
ratio of the steps at 105 C and -20 C within 2% (0.988 to 1.009 over 8
samples at ss_cold). With the ratio fixed at a fixed vtt, the hot step depends
slightly on vtt, because the ss_hot corner has vtt at 1.05 V.

Input short at mid-rail
-----------------------

The transmission gate across the inputs measured 1.1 kohm at tt and 15 kohm at
ss_cold. At vtt near 1 V from a 1.71 V supply, both devices have almost no
overdrive once body effect counts. An nfet_01v8_lvt with its body at vtt still
has a threshold of 0.57 to 0.69 V at L 0.15 and would need about 1.7 pF a pin
for 5 ohm. The short is now one 3.3 V native device (nfet_03v3_nvt, 740/0.5)
with its body at vss, which keeps at least 0.75 V of overdrive and closes to
5.0 ohm at ss_hot with about 300 fF a pin. Its length must stay at 0.5 um,
because the model's threshold climbs from -0.11 V to 0.19 V between 0.5 and
0.6 um.

Extraction cost in bandwidth
----------------------------

The first drawing of la_core cost 13 to 17% of the bandwidth: 1.63 GHz on the
schematic became 1.41 GHz extracted at ss_hot, under the 1.5 GHz row. The
generator's full metal1 strips on every source and drain put about 20 fF on
each pair drain, and the p and n gate tracks 0.3 um apart coupled the two
stage outputs by 12 fF. Drains got metal1 only under their track, the gate
tracks were spread to 0.9 um, and the high-impedance nets were routed up over
the rows instead of out to the side channels, which recovered part of it. A
second floorplan with the stages side by side cut the summed capacitance of
the follower outputs by 10% but gave a lower bandwidth, because about 52 of
the 83 fF on each follower output sit inside the device rows. The rest was
recovered in the circuit: the ls_follower sinks carry 1.5 times the current,
the input pairs shrank from 100 to 80 um, and the driver pair grew to 160 um
with 130 ohm loads to keep the swing at fs_cold.

Run time of the extracted core
------------------------------

Magic extracts every finger of a transistor as a device of its own, 1266 in
the first drawing of la_core. With that netlist a dac run took 12 minutes, an
offset run 3 minutes and a comparator sample nearly 3, so the signoff run would
have passed its CPU budget several times over. ``tools/merge_fingers.tcl``
writes the fingers that share their nets back as one device, and keeps every
capacitor. The merged netlist runs about ten times faster.

Core gain after the bandwidth trade
-----------------------------------

Trading gain for extracted bandwidth moved gain from la_core into the driver,
whose pair grew to 160 um and whose loads to 130 ohm (about 8 dB in place of
the 5 dB budget). The core alone now gives 22.5 dB at fs_cold against the
25 dB row of signoff/la_core.toml, which took the driver's 5 dB from the
30 dB of the specification. The whole amplifier keeps 31.2 dB there. The row
stays open in signoff/pending.

Corner models of fingered devices
---------------------------------

The kit computes a device's corner shift of threshold from its instance width.
The first merge wrote each device in the schematic's form, w=80 nf=16, which
takes the corner shift of an 80 um device, while the drawn device is sixteen
fingers of 5 um. At fs_cold the merged core gave 31.2 dB and 311 mVppd where
Magic's own netlist gave 30.69 dB and 295.5 mVppd, under the 300 mVppd row.
The merge now writes each device as one finger with m and mult equal to the
finger count (w=5 nf=1 m=16 mult=16), and averages the junctions over the
fingers, swapping them for a finger drawn the other way round. mult keeps the
mismatch area right, because the kit divides its mismatch by the square root of
l w mult. On the landed drawing that form gave Magic's per-finger figures to
five digits at ss_cold and fs_cold (``make merge-check``, table in the
datasheet). The schematic keeps w=80 nf=16, so schematic figures at the process
corners differ from extracted ones by about 0.5 dB at fs_cold, and only the
extracted figures are signed off.

Bias line slewing at power-up
-----------------------------

With every mirror at a quarter of the first cut's density, vbn carries about
41 pF of tail gates. Fed by the 100 uA bias diode alone, it slewed for about
275 ns after vdd, longer than the 200 ns reset of the calibration conditions.
The whole-circuit run showed it first: its untrimmed-offset ramp began at
80 ns, while the chain was still waking up, and read -22 mV on 4 of 8
samples whose trimmed residuals were all below 0.7 mV. la_bias now mirrors
ibias up four times through a pmos mirror into a 256/0.5 main diode, which
charges vbn at 0.4 mA, and the untrimmed ramp starts at 120 ns. The nmos
drain of that mirror sits about 0.1 V below the reference diode's, and 4x the
width gave 3.86x the current, so it is 4.25x wide. Its ratio also drifts with
temperature, which moved the trim step ratio by about 2.5% and brought the
PTAT share of itrim from a fifth to a quarter.

Offset drift over temperature
-----------------------------

With the step ratio within 2%, the held trim still missed 1 mV on 2 of 8
samples at ss_cold (1.07 and 1.56 mV). The earlier reading that the offset of
those samples moved by up to 3 steps was not reproduced: the largest drift is
2.1 steps, and it is the offset's own, 87 to 100% of the error in the failing
samples. The kit's mismatch varies the threshold of a MOS device and the value
of a resistor, both fixed over temperature, but a resistor mismatch reaches the
input as its ratio times Id/gm of the input pair, which rises about 1.44 times
from -20 C to 105 C. Perturbing each stage-1 device by itself gave 0.174 mV of
drift for 1% of Rf and 0.074 mV for 1% of R2, and with the kit's coefficients
Rf makes 0.31 mV of the 0.36 mV drift sigma. With Rf and R2 of res_generic_po
at 4 um (four times the old area) the worst sample was 1.012 mV, and with Rf at
6 um it is 0.91 mV over 8 samples on the schematic (hold testbench at
ss_cold).

Held trim in one run
--------------------

The held-trim testbench set ``option temp`` before ``reset``, and every
analysis still ran at -20 C, because ``reset`` reloads the circuit with the
deck's temperature. The option is now set after each ``reset``, and the log
shows the analyses at both temperatures.

Stage gain below the equation
-----------------------------

For the first cut's set (R1 30 ohm, R2 270 ohm, Rf 300 ohm, gm 7.5 mS) the
stage equation gave a gain of 5.97 and the simulation 3.96. The equation
leaves out the follower, whose gain is near 0.8 with body effect, and the
pairs' output conductance. ``make stage`` prints both columns, and the gain of
the chain is taken from the ac testbench, never from the equation.

Stability bench reading high
----------------------------

With the wider feedback followers, voltage injection alone read the loop gain
at +5.1 dB at 20 GHz and crossed 0 dB near 11 GHz, where the follower gate
impedance falls below the tap's, so the first bench would have printed a 0
degree margin on a stable stage. At tt voltage injection holds only up to
1 GHz. The stab testbench now combines a voltage and a current injection at
the same break (Middlebrook's method), which reads -42 dB at 20 GHz, and every
peak lies at DC.

Output swing at the slow corners
-------------------------------

With 100 ohm driver loads the eye testbench gave a swing of 311 mVppd at
ss_cold, 4% over the 300 mVppd limit, because the PTAT bias falls with
temperature, and the loads became 115 ohm. After the chain was traded for
bandwidth, the gain at fs_cold fell and the swing there to 286 mVppd
(extracted). The driver now carries 3.3 mA into 130 ohm loads.

Comparator offset set by the latch
----------------------------------

The first StrongARM had a strong tail, and its offset sigma was about 7 mV
against the 3 mV row. With the input common mode near 1.65 V, the pair drains
followed the tail node into triode within 0.3 ns, so the pair gave no gain
ahead of the latch and the latch nfets set the offset. The tail is now weak
(2/0.5) and each pair drain carries about 100 fF of nfet capacitance.

Comparator bench at its real common mode
----------------------------------------

The first comparator bench fed the StrongARM at 1.65 V. In raklim it sits
behind the sense follower at 0.83 to 1.11 V. The second bench built the sense
path from the cells, but drove the driver from ideal sources at the rest level
of an idle la_core, an ideal element between two blocks of the IP. The bench
now drives the whole raklim from its pins through 50 ohm, with the code at 32,
so the comparator sees the real chain, driver, sense follower and low-pass.
A coarse and a fine DC sweep find the null and the gain from the pins to the
comparator inputs, because the chain limits a few hundred microvolts from its
null, and the ramp then steps by 1 mV and 0.1 mV at the comparator inputs. On
the schematic at tt the sigma is 1.66 mV over 20 samples, every decision
clean, at about 23 CPU seconds a sample.

Reversed trim hook-up meets the step row
----------------------------------------

With the trim DAC wired to stage 1 the wrong way round, the dac testbench
printed steps of -0.31 to -0.48 mV over the corners, and the dac_step row
(at most 0.6 mV) passed. A lone maximum cannot reject a negative figure
smaller than the limit. The planted fault of the reversed hook-up is aimed at
function_tt, where the search rails the code.

Residual offset beyond the ramp
-------------------------------

In that faulted run the output never crossed zero during the +-3 mV residual
ramp, the residual measure failed, and signoff voided the whole run, bit
errors included. Both offset measures of the cal testbench may fail, and their
figures are printed only when the crossing was found.

Comparator output glitch
------------------------

Early in evaluation both latch outputs dip before they part, which pulled dec
briefly high, and the set-reset latch loaded the two outputs differently
depending on the state it held. Two inverters now stand on each side between
the latch and the set-reset latch. The first switches at 0.59 to 0.66 V,
below the dip, and both sides see the same load.

Search truncated the residual
-----------------------------

The logic testbench, with the model's offset, step and comparator, found the
final code one below the nearest in 13 of 38 offsets: a search on the sign of
the output ends at the highest code whose residual is not above zero, so the
residual lay between minus one step and zero. The logic cannot round, as the
comparator gives only a sign. trim_dac now has one more unit that goes to
stage-1 xp while the short is closed and to vss after it, which moves the
search half a step down. The held code then leaves at most half a step, and
the residual over 8 samples at tt fell from 0.16 to 0.62 mV to 0.01 to
0.32 mV (``signoff sim ... cal --corner tt``). The held trim over temperature
improved from 1.56 mV to 1.07 mV at worst, still over 1 mV on 2 of 8 samples.

Model bandwidth from a phase fit
--------------------------------

The first fit of each block's second-order section used the real and
imaginary parts of its response. Every block has more phase than two poles
give (stage 1 is at -113 degrees at its own -3 dB point), so the phase pulled
the sections to a Q of 0.85, and the model's bandwidth came out 2.19 GHz
against 1.85 GHz for the chain at tt. The sections are now fitted to the
magnitude alone, below 1.5 times the chain's bandwidth, and the model's
group delay is not meant to follow the transistors.

Fixed-step integration of the model
-----------------------------------

With a semi-implicit Euler step of 0.5 ps, four sections of known poles gave
a bandwidth 1.1% low. A Heun step at the same 0.5 ps gives it within 0.05%,
so the model keeps the 0.5 ps step that 2 Gb/s edges need.

Second tails short of headroom hot
----------------------------------

At ss and fs, 1.71 V, 105 C with low resistors, the second tails of stages 2
and 3 and the driver tail kept 24 to 27 mV over Vdsat. The tails carry about
28% more current there, and 2kT/q (65 mV at 105 C) adds to the effective
overdrive, so Vdsat reached 117 mV and fell only slowly with width. Those tails
now run at a third of the density (1920/0.5 for 0.94 mA) from a diode of their
own density, vbl. The first tails of stages 2 and 3 then kept 31 mV there,
because their sources sit an input-pair Vgs below the follower output, so every
stage tail mirrors vbl. The stage-1 tail current moved by less than 1% at
every corner.

Follower outputs loaded by their sinks
--------------------------------------

At the tails' density the ls_follower sinks were 384/0.5, and their drain
junction and gate overlap put about 240 fF on each follower output, over half
of that node. Each follower reached only 3.85 GHz at ss_cold, the one into the
driver 2.93 GHz. The sinks have about 0.6 V to spare, so vbn now feeds only
sinks, from a 64/0.5 diode at four times the tails' density, and the chain at
ss_cold went from 1.77 to 1.99 GHz on the schematic at no extra current.

Group delay step from the shared tail line
------------------------------------------

With the stage tails and the driver tail on one line, the group delay at
ss_hot stepped by 12 to 16 ps between 2 and 30 MHz. The offset at code 32,
amplified by the chain, unbalances the later pairs, so the driver's tail node
carries part of the signal, and its 6720 um of gate overlap fed that into the
line, whose pole with the tail gates sits near 10 MHz, and so into every stage
tail. A 1 kohm gate resistor in the driver left a step of 15 ps of its own. The
driver tail now mirrors a diode of its own, vbd, with no gate resistor, and the
step at ss_hot is 3.2 ps. The step grows with the gain ahead of the driver.

Headroom taken by the cascode
-----------------------------

The second pair is cascoded by a device with its gate at vdd, which takes the
Miller capacitance off xp. It cost 23 mV of the second tails' margin, because
the pair's Vds fell from 1.36 V to about 0.7 V and the lvt threshold rose with
it (less DIBL). A 64 um pair and R1 at 60 ohm gave the margin back. A cascode
in the driver cost 21 mV of the driver tail's margin for the same reason and
slowed its output, so the driver has none.

Wider feedback followers
------------------------

Widening the feedback followers from 320 to 640 um lowered their Vgs in the
stack but cost 7 to 13% of stage bandwidth and raised the group delay variation
at ss_hot from about 5 to 19 to 21 ps, so they stay at 320 um.

Stage solver on wide devices
----------------------------

Once the tails passed 1 mm of width, ``make stage`` stopped with "could not
find a valid modelname", because ngspice looks up the model bins of such
widths only in hsa mode. The solver runs ngspice with ``-D ngbehavior=hsa``,
as the signoff runs do.

One place for a port in the resistive extraction
------------------------------------------------

The supply straps of la_core were planned with pins at both ends. A test cell
with an nfet on a 200 um metal1 strip, labelled vss at both ends, showed that
signoff's resistive extraction keeps one label of each connected net: it
writes the first label of a net into the GDS that extresist reads, so
``port makeall`` makes one port node there and the other end is reached
through the strip. Pins at both ends would have been extracted as a rail fed
from one end. The vss and vdd pins of la_core are at half height on straps of
40.6 um (vss on metal5, about 0.46 ohm end to end, vdd on metal4), which the
extraction represents as drawn.

LVS of resistors drawn short by their heads
-------------------------------------------

With each body drawn as its netlist length less the heads, LVS failed on every
resistor (rf L=22.58 in the schematic against 16.3 in the layout), because
signoff compares a resistor's length within 1%. LVS now compares the layout
with ``build/lvs/ch_stage.spice``, which ``tools/as_drawn.tcl`` writes from
``spice/ch_stage.spice`` with each res_generic_po shortened by its heads. The
same check holds the merged netlist to that copy, so the merge puts the heads
back as plain resistors beside the body, which that check passes and LVS would
not (a plain resistor in the schematic is an element LVS cannot match). A
consequence is that ``signoff sim --schematic`` on a configuration that holds
the drawn core simulates the bodies without their heads.

Head resistance of the generator's contacts
-------------------------------------------

With bodies shortened by the first head table, a drawn r1 at w=8 measured
94.6 ohm in the resistive extraction against 101.9 ohm in the netlist. A second
measurement gave 78.56, 37.88, 24.99 and 18.64 ohm an end at w = 2, 4, 6 and
8 um, about 0.47 ohm per um of width below the first, whether the contact row
is reached at one point or across its width. With that table the drawn rf, r2
and r1 came within 0.25% of their netlist values, vias to metal2 included.

Tail current lost in the resistive extraction
---------------------------------------------

The first resistive extraction of the new core took up to 2.9% off a stage-1
tail at tt and 3 to 4% off the stage-2 and stage-3 first tails at fs_cold. The
straps were not the main cause: vss rose by at most 1.3 mV at a tail's
sources. The tails had metal1 only under their tracks, so each source and
drain reached metal through 10 um of local interconnect, and the tail and
feedback lines and the current-carrying tracks took a further 10 to 17 mV of
tail headroom. The tails now have metal1 over every source and drain, the
followers over their sources, the tail and feedback lines are 1.2 um wide and
the current-carrying tracks 0.8 um with two vias per column. Every tail and
sink current now lies within 2.7% of the capacitance-only extraction with the
heads as fixed resistors (2.2% at most for a stage tail, at fs_cold).

Run time of the resistive core bench
------------------------------------

The resistive extraction of the core holds about 105,000 resistors, most of
them on vss. Its core bench took 11 minutes a corner with ngspice's default
solver and under a minute with KLU (``options = "klu"``), with the same
printed digits. The bench runs no ``.noise``, which KLU would break.

Tap vias lost in stage 1
------------------------

Once the cascodes were drawn, LVS found the feedback-follower gates and the
r1 and r2 joints of stage 1 on nets of their own, while stages 2 and 3
matched. The tap via was centred half a grid step off the 5 nm grid, and the
edges of its 0.26 um cut rounded towards each other to 0.255 um, under the
least cut, so Magic wrote no cut. ``lay::via_at`` now puts every via's centre
on the grid first.

Bandwidth of the drawn core
---------------------------

On the schematic the resized chain reached 1.96 GHz at ss_cold. Extracted, it
gave 1.53 GHz at ss_cold and ss_hot, 22% less, against about 15% for the first
drawing: the wide resistors add poly at xp and at the stage outputs, and each
follower output runs 213 um past the next stage's tails with 113 fF of wiring
a side. Each stage reaches about 2.7 GHz, each follower 5.3 GHz and the driver
3.9 GHz at ss_cold. Trading gain gave at most 2.2% of bandwidth a dB: R2 from
225 to 190 ohm gave 0.8% for 3.0 dB, Rf from 276 to 240 ohm 4.9% for 2.2 dB,
the driver loads from 115 to 100 ohm 2.3% for 1.1 dB. Rf is 254 ohm, which
keeps 34.4 dB at fs_cold, and the bandwidth is 1.56 GHz at ss_cold, under the
design's own 1.65 GHz row, which stays open.

Group delay of the drawn core: gate and tap resistance
------------------------------------------------------

The whole chain with la_core from its resistive extraction varied in group
delay by 35.9 ps at tt, 46.0 ps at ss_cold, 48.6 ps at ss_hot, 26.8 ps at
ff_cold and 34.4 ps at fs_cold, against 15.2 and 19.3 ps for the merged
netlist at tt and ss_cold. This was first put down to the one vdd strap
coupling the stages, but that run shorted every piece of vdd, which also
shorted R1's vdd-side heads (22.9 of its 67.6 ohm) and moved the gain by
0.58 dB. With the vdd metal alone shorted, keeping every piece that touches a
device terminal, the variation stayed at 46.0 ps and the gain at 1 MHz moved
by 0.006 dB. The p and n loads of a stage land on one strap node, so the
follower drains see 1.4e-5 of the signal across the strap.

Shorting one class of extracted resistance at a time at ss_cold put about
20 ps on the 81.5 ohm between the taps tp and tn and the feedback followers'
gates, and about 7 ps on R1's heads. The kit's generator contacts a 0.15 um
finger at one end only, alternating top and bottom, and Magic lumps each
finger's poly as one resistor to its middle (about 1.8 kohm for a 10 um
finger). Every short gate now has poly bars that join the two fingers of a
unit at both ends, the feedback followers are 80 fingers of 4 um, and each
tap leaves its resistor through a via array onto wide metal. The tap to its
gates measures 9.5 ohm as extracted (6.6 ohm of gate and 2.9 ohm of wiring),
and the variation at ss_cold fell to 23.2 ps with the wiring of that
revision and to 20.2 ps with the final wiring and resistor set (CI run of
``signoff/drawn_chain.toml``, 2026-12-22), 23.3 ps at ss_hot.

Trim cells and switches out of saturation
-----------------------------------------

The trim switch gates were driven to vss, so every cell drain sat one switch
Vsg (1.21 to 1.38 V) above vss whatever the supply. The 1/4 cells needed 0.39
to 0.56 V of Vsd and were in triode at every 1.71 V point, and the step from
code 31 to 32 was 13% short at fs_cold, while at tt, ff_cold and five
crossings the same level left the switches in triode instead. At ff_cold only
0.73 V lay between vdd and the stage-1 drains, less than a cell and a switch
Vdsat with 50 mV over each, so no switch size alone could fix it. The cells
and the units of the la_bias diode are now 4/4, at a quarter of the density
(Vdsat 0.19 to 0.28 V), the switches one 0.5/0.25 finger a unit, and the switch
gates swing between vdd and a level that trim_dac makes itself, one switch Vsg
below a res_high_po drop under vdd, so every cell drain sits about 0.4 V below
vdd. The smallest margins are 119 mV for a cell over the corners and
crossings. With the cells saturated the step ratio at ss_cold fell from 0.99
to 0.97, because the triode cells had lowered the cold step, and the trim
reference is now a third PTAT instead of a quarter (0.994 to 1.005 over 8
samples). No itrim level holds the range at the ff high-resistor crossings and
the step at the slow cold crossing together, so that item stays open.


Stage-1 follower cut off by the trim current
--------------------------------------------

At 800 mVppd in, the stage-1 feedback follower on the side whose input device
was off cut off. Its sink (10/0.5 on vbn, about 62 uA at tt) was smaller than
the trim current into that side (about 70 uA at code 32, 139 uA at the code
ends), so the follower's source and the pair drain crept up by about 300 mV in
35 ns until the trim cells left saturation. Each edge came later the longer
the run before it, and the PRBS7 zero crossings spread over 55 ps at tt and
117 ps at fs_cold on the merged netlist. A larger sink on the PTAT vbn would
have to be sized cold, where the nearly flat trim current is largest against
it, and would then carry about 1.6 times as much hot. The stage-1 sinks now
mirror a 0.64/0.5 diode on a line of their own (vbs), fed by six trim units
from vbp, and carry 1.63 to 1.99 times the trim full scale over the corners.
A 0.42 um diode needed only four units, but its mirror ratio moved from 23 to
32 over the corners and left 1.50 at ff_cold. The zero crossings at 800 mVppd
now spread over 16.4 ps at tt and 11.7 ps at fs_cold on that revision, and
over 14.6 ps at tt and 24.9 ps at ss_hot, the worst corner, on the final
circuit (CI run of 2026-12-22). The follower sources
swing over 73 mV at tt and no further through the longest run, and an edge
after seven bits comes at most 2 ps later than one after five, where it came
10 ps later at tt before. The stage-1 second tail gives up about
12 mV of margin to the larger follower Vgs, and the gain falls by 0.5 dB at tt
and 0.9 dB at fs_cold while the bandwidth rises by 2 to 4%.


Resistor heads measured to the wrong metal
------------------------------------------

The merged netlist carried each head of R1 as 18.64 ohm, measured from the
body to the contact row's metal1. The wiring leaves on the metal2 track above
it, and measured there the heads were 22.9 and 22.4 ohm, so R1 was 67.6 ohm
as drawn against 60 ohm designed, two thirds of it head. The heads are now
measured to the metal that the wiring uses, as the star point where the paths
to the devices on that net part (``tools/wire_ohms.py`` on the resistive
netlist), and each body is drawn so that body and heads give the designed
value. R1 is 16 um wide. Its heads do not fall as one over the width, because
about 8 ohm of each end is contact and strap, so they stay near half of R1,
and a wider R1 buys little more. On the final layout (resistive netlist of
the CI run of 2026-12-22, ``tools/wire_ohms.py``) Rf's heads at 10 um, which
the table interpolates to 21.2 ohm, measure 21.9 and 23.5 ohm, so Rf is about
233 ohm as drawn against 230, and R2's output-side head reads 44.2 ohm
against the table's 40.9, about 1% of R2. The merged netlist carries the
table's values, which is part of what separates it from the resistive run.
The wiring in front of the signal gates, measured on the layout before the
last resistor change, reads within 2.5% of its carried values on the final
one (tap 9.69 against 9.49 ohm, pin 68.9 against 67.3 ohm).

Comparator and held-trim benches over the CI budget
---------------------------------------------------

The comparator testbench took about 3 CPU minutes a sample, 20 samples in CI,
and 185 s of it went on one dc sweep of the whole circuit at 0.1 mV steps over
80 mV, about 0.2 s a point. The held-trim testbench spent most of its time the
same way. Both now find each null with a coarse sweep and a fine one over a
window around its crossing, at the old fine step. On two samples each, the
offsets, codes, residuals and step ratios came out the same to the printed
digits, in about a third of the time. The dac testbench also spends its time
in dc points (about 0.12 s a point) and not in re-parsing the circuit for
each code: the code sources altered in place gave the same run time.

Bandwidth lost to wide wiring
-----------------------------

The first layout without the gate resistance drew the loop nets, the pair
drains and the stage outputs on 1.2 um lines and the follower outputs on
1.6 um, and put the input pairs on 32 fingers. Its resistive chain gave
1.398 GHz at ss_cold, under the specification's 1.5 GHz, because the added
capacitance (xp 38.8 to 54.5 fF, stage outputs 43.6 to 54.0 fF, follower
outputs 116 to 161 fF) took what the peaking had given. Scaling each group's
extracted capacitance back in the merged netlist at ss_cold showed that xp
costs about 0.33% of bandwidth a fF, the stage outputs 0.2% and the follower
outputs 0.02%. The pairs are back on 16 fingers, the input pair's drain
tracks 0.4 um tall, and xp and the stage outputs run on 0.5 and 0.6 um lines
(xp 40.7 fF).

Merged netlist against the resistive extraction
-----------------------------------------------

With the heads in place the merged netlist still gave 0.8 to 1.4 dB more gain
than the resistive extraction, up to 9.4% more bandwidth and 2.3 ps less
group delay variation. Shorting the wiring of one net group at a time put the
gain on the pairs' shared source wiring, which carries the differential
current and degenerates each half (1.48 ohm for the input pair and 1.86 ohm
for the second pair with each finger carrying an equal share, 0.62 and
0.77 ohm with the sources tied). The bandwidth and group delay came from the
wiring and gate poly in front of the signal gates: 53.8 ohm from a level
shifter to the next input pair, 38.3 ohm from a pair drain to the second
pair, 20.2 ohm from a stage output to its level shifter, 67.3 ohm from a pin
to the input pair and 9.5 ohm from a tap to its feedback followers. The merged
netlist carries each of them as a fixed resistor (``layout/heads.tcl``). In
the CI run of 2026-12-22 (``signoff/drawn_chain.toml`` and the ac testbench of
``signoff/raklim.toml``) it agrees with the resistive extraction within
0.34 dB and 1.43 ps at the five corners and within 4.63% of bandwidth at four
of them. At ff_cold its bandwidth is 5.52% higher, over the 5% tolerance, and
that item is listed in signoff/pending.

Resistor set and tails solved again on the drawn chain
------------------------------------------------------

Without the loops' series resistance their peaking went too, and the merged
chain gave 1.505 GHz at ss_cold and 27.4 ps at ss_hot with the stage-1 sinks
on vbs. Each change alone, on the merged netlist at ss_cold: Rf from 254 to
230 ohm gave 3.3% more bandwidth for 1.6 dB, R2 from 222 to 200 ohm 0.7% and
4 ps less variation for 2.1 dB, R1 from 60 to 50 ohm 10 ps less variation but
9.5% less bandwidth, and the stage tails 9% up 4.4% more bandwidth and 2.4 dB
more gain, at 11 mV of the first tail's margin at fs_cold. Rf 230 ohm,
R1 55 ohm and the tails 9% up gave 1.539 GHz and 23.7 ps at ss_hot and
33.5 dB at fs_cold on the resistive extraction, with 60.7 mV of tail margin,
but the held trim missed 1 mV on one of 8 samples (1.10 mV at ss_cold, its
code found cold two steps from the one found hot), because the shorter Rf
body has more mismatch. Rf is now 10 um wide, which brought the held trim to
0.71 mV over the 8 samples, and its larger area added enough capacitance to
lift the merged netlist's variation at ss_hot to 25.3 ps, so R1 is 54 ohm.
The resistive chain then gives 1.502 GHz and 23.3 ps at ss_hot, the
tightest of the corners and only just over the specification's 1.5 GHz. The
design's own 1.65 GHz stays open.

Trim range after the tails went up
----------------------------------

With the stage tails 9% up, gm1 rose and the trim step fell by about 5%, so
the range from code 32 fell to 14.75 mV at ff_cold and 14.87 mV at tt
against the design's own 15.2 mV. The trim reference is now 0.255 V at 27 C
instead of 0.245 V (36.4 uA of itrim), which gives 15.37 mV at ff_cold with
the largest step at 0.573 mV (fs_cold). The stage-1 sinks follow the same
reference, so their ratio to the trim current did not move.
