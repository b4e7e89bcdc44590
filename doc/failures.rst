Design failures
===============

Each entry gives what was seen, why, and what was changed. The newest is
last.

Q far from its target at the first VQ
-------------------------------------

Symptom
   With VQ at the plan's estimate of 23 to 25 mV the first section rang
   with a Q of 6 to 42 instead of 2.8.

Cause
   The Q-source law of nfet_01v8_lvt is exp(-VQ/(m U_T)) with m of 1.15 to
   1.22, not the ideal m = 1, and the Q devices sit at about 0.3 V more
   drain voltage than the tau device, which adds about 5% of current.

Fix
   VQ was measured for Q 2.8 on a section alone rather than taken from the
   ideal law.

Q leaves its window at the corners with a PTAT VQ
-------------------------------------------------

Symptom
   With two full tau units as the Q bias and VQ0 = 31.1 mV, one section
   gave Q 2.80 at tt but 3.36 at ss_cold and 2.36 at ff_hot, outside the
   2.38 to 3.22 of the specification, while the range ratio moved only
   1.2% over the same corners.

Cause
   A PTAT VQ tracks U_T but not m, which moves from 1.22 at ss_cold to 1.15
   at ff_hot. Alpha depends on exp(-VQ/(m U_T)), so the larger VQ/U_T is,
   the more the corners move Q (the plan's second risk).

Fix
   The Q pair was cut to one tau unit in all (two devices of W = 4 um at
   the tau length), so that VQ0 falls to about 4 mV. One section loaded by
   the next, with an ideal bias current, then gave Q 2.79, 2.63 and 2.93 at
   tt, ss_cold and ff_hot (transistor level, schematic). A pair of 1.25
   units with VQ0 = 12.4 mV gave 2.76, 2.78 and 2.67, but see the next
   entry.

Q falls along the cascade
-------------------------

Symptom
   In the cascade at tt with an ideal PTAT bias, Q fell from 2.98 at
   section 1 to 2.16 at section 8 with the 1.25-unit Q pair.

Cause
   The Q-source law depends on the current density. Between 24 nA and
   3 nA of tau current the ratio of Q-device to tau-device current fell by
   8% at the same VQ, measured from the device currents of one section.
   The larger VQ0 is, the more of alpha rests on that law.

Fix
   The one-unit Q pair with VQ0 near 4 mV. Q then runs from 2.85 at
   section 1 to 2.43 at section 8 (ratio 1.17 instead of 1.38). The rest
   of the tilt stays, and the specification judges the mean.

Burst ring-down at tap 8 after a 4 kHz burst
--------------------------------------------

Symptom
   The shaped 300 mVpp burst at section 1's fn left 1.22 mVpp at tt,
   0.58 mVpp at ss_cold and 3.98 mVpp at ff_hot at tap 8 in the 20 to 25
   cycle window, against 1 mVpp. Sections 2 and 3 also missed at ff_hot,
   and sections 4 to 8 passed.

Cause
   Not a limit cycle. The large swing in sections 1 to 3 shifted their DC
   level by several millivolts while the burst lasted. The shift fell away
   within the 3-cycle ramp, which is a step to the 500 Hz end of the
   cascade, and tap 8 rang at its own fn past the window. In a section
   alone, 150 mV of 4 kHz input moved the output DC by 5.2 mV at tt and
   7.6 mV at ff_hot. Three causes were separated by holding one device's
   drain at a time. The plain PMOS mirror of each wide OTA had a gain error
   of 0.7 to 3.2% from the drain-voltage difference between its two sides
   (pfet_01v8_lvt rises about 6%/V), the largest part and the reason
   ff_hot was worst. The Q devices' drains followed the common mode of v1
   and vout (about 1.8 mV). Charge into the narrow pair's common source
   also split unevenly between its two sides.

Fix
   Each side of the wide OTA's mirror is a self-cascode (an L = 0.5 um
   device on the drain side). The Q devices sit under a native cascode on
   vtau, the narrow pair shrank to W/L = 5/1, the Q devices grew to
   W = 4.6 um to hold alpha, and VQ0 moved to 4.2 mV. The one-section shift
   fell to about 1.2 mV at every corner, and the worst burst figure to
   0.64 mVpp (ff_hot, section 1). The narrow pair's offset rose to about
   2.4 mV sigma, over its 2.1 mV share of the offset budget.

Tap 1 fn just under its window at ss_cold
-----------------------------------------

Symptom
   One of the 40 mismatch samples at ss_cold gave fn1 = 2998 Hz against
   3000 Hz, while ff_hot reached 4935 Hz.

Cause
   The MIM capacitance (11.5%) and the bias block's ratio of tap current to
   reference (4.16 at ss_cold, 4.56 at ff_hot) spread fn1 by about 25%
   either way, which is the whole window.

Fix
   The line-end device xend8 was narrowed from 13.4 to 13.32 um, which
   centres fn1 in the window: 3015 to 4963 Hz over all corners and samples.
   The corner spread itself is unchanged.

Line-end replicas in another model bin
--------------------------------------

Symptom
   Line-end replicas of W = 2 um carried 28% less current density than the
   W = 8 um tau device at the same gate voltage.

Cause
   nfet_01v8_lvt below W = 7 um falls in another model bin.

Fix
   Every replica and copy of the tau device is at least 7 um wide.

Second operating point of the bias block
----------------------------------------

Symptom
   With the mirror cascode gate on ibias, a 12 nA test load on vtau1 moved
   the DC solution to a state with ibias near the supply, the cascode off
   and the tilt line collapsed.

Cause
   ibias rises towards the supply while line end 8 starts, which cuts the
   cascode off.

Fix
   The cascode bias is taken from a small copy at vtau8.

Line end 8 with too little phase margin
---------------------------------------

Symptom
   With a plain capacitor the loop of line end 8 had 21 to 28 degrees of
   phase margin, and a Miller capacitor across the sink made it unstable.

Cause
   The sink drives the capacitive line as a current source, which adds a
   second pole near the first.

Fix
   A zero from a pseudo-resistor (a mirror copy at zero drain voltage) in
   series with the compensation capacitor.

Start-up diodes leaking at ff_hot
---------------------------------

Symptom
   With two start-up diodes, 187 pA (3.3% of the reference) leaked at
   ff_hot, and the loop gain of line end 8 fell to 41.

Fix
   Three diodes in series, which leak 7.5 pA.

Second -90 degree crossing far above fn
---------------------------------------

Symptom
   The fit of the first transistor cascade stopped on section 6 with two
   -90 degree crossings of vtap6/vtap5, near 955 Hz and 11 kHz.

Cause
   Far above its fn a deep tap is tiny, and feedthrough in the section
   turns the phase of the ratio back through -90 degrees.

Fix
   The fit searches each section within a factor of 4 of its nominal fn,
   and fails when the sweep does not cover that band.

Failed parameter measure in the func bench
------------------------------------------

Symptom
   The selectivity measure was void at tt although every tap amplitude had
   been measured.

Cause
   The deck ran its transient both from the .tran card and from a control
   block, and the parameter measure failed on the second evaluation.

Fix
   The bench runs in plain batch mode with .save.

No start-up with a host's reference
-----------------------------------

Symptom
   With a reference that gives nothing within 0.2 V of vdd, a block
   without a start-up path from vdd stayed off after a 100 us ramp at
   every corner, with ibias at vdd - 0.2 V and under 0.1 nA from the
   supply.

Cause
   The three start-up diodes of the first cut needed ibias to rise about
   three diode drops over sense1, which only the bench's ideal source gave.

Fix
   A high-vt PMOS feeds sense1 from vdd while kick is low. A 0.2 pF MIM
   holds kick low while vdd rises, and a mirror unit lifts it to vdd once
   the block runs, which leaves under 3 pA of leakage at ff_hot.

Tap current against ibias moved with the corner
-----------------------------------------------

Symptom
   A tau unit under the section's native cascode carried 4.57 times ibias
   on vtau1 at tt, 4.35 at ss_cold and 4.82 at ff_hot with the first cut's
   block, and the line-end ratio ran from 7.34 to 8.66.

Cause
   The replicas' drains sat at 0.23 to 0.74 V while a tau device's drain
   sits near 0.26 V, and the mirror cascode held its drain within 50 mV of
   the reference only at tt.

Fix
   Every replica sits under the section's native cascode, and each side of
   the mirror is a self-cascode. The ratio is now 4.68 to 4.83, and the
   line-end ratio 7.87 to 8.01.

Self-cascode mirror of LVT devices at ff_hot
--------------------------------------------

Symptom
   The 1:8 mirror gave 8.43 at ff_hot and 8.11 at tt.

Cause
   At 0.6 nA a pfet_01v8_lvt unit needs only 0.11 V of VSG at ff_hot, which
   left the reference side's long device at 3.6 U_T of VDS and the output
   side's at 8 U_T.

Fix
   The mirror uses pfet_01v8, and both sides now sit within 5 mV. The
   ratio is 8.01 to 8.03.

Series replicas off the unit's law
----------------------------------

Symptom
   Four nfet_01v8_lvt devices of 7/16 in series carried 2.6%, 3.8% and
   0.9% more current at the tap-1 density than at the tap-8 density, taken
   against a tau unit, at tt, ss_cold and ff_hot.

Cause
   The upper devices' raised sources change the subthreshold slope in the
   model, so a stack is not one long device, and more so at the higher
   density.

Fix
   Two devices of 7/20 in series, off by 1.0%, 1.7% and 0.1%. One device
   of 7/20 tracks exactly but would carry 16.7 nA at tap 1.

Loop bench in a dead operating point
------------------------------------

Symptom
   The loop bench gave line end 8 a loop gain of -67 dB at tt, with ibias
   at 4 kV.

Cause
   The bench's reference was a current source with no compliance, and with
   ibias on a cascoded node the solver settled on the block's off state.

Fix
   The loop bench's reference has the host's compliance, as in the
   interface fixture.

Line-end 1 cascode out of saturation at ff_hot
----------------------------------------------

Symptom
   The DC loop gain of line end 1 was 373 at ff_hot against about 10^4 at
   tt and ss_cold.

Cause
   The native follower needs almost no VGS at ff_hot, so sense1 sat 24 mV
   over vtau1 and left the native cascode of the line-end device with
   31 mV of VDS.

Fix
   An nfet_01v8_lvt follower holds sense1 0.3 to 0.4 V over vtau1, and the
   gain is about 10^4 at every corner.

Line end 8 margin after the longer tilt line
--------------------------------------------

Symptom
   With the 12.8 MOhm line the loop of line end 8 had 51 to 56 degrees of
   phase margin.

Cause
   The loaded line's pole halved, and the sink mirror (five gates of
   16 um2 on 1.5 nA) put another pole near 14 kHz.

Fix
   Sink units of 1/4 and a half-unit zero resistor. The margin is 70.6 to
   75 degrees.

Late cascade after a slow ramp at ss_cold
-----------------------------------------

Symptom
   After a 10 ms ramp at ss_cold, the startup bench gave 16.8 dB of
   selectivity against 20 dB, with tap 8's current still settling in the
   20 to 30 ms window. The 100 us ramp gave 37.2 dB.

Cause
   Not the bias block, which holds its final vtau1 within 8 mV from 6 ms
   on. The sections work only once vdd passes about 1.13 V (7 ms), and
   each then slews its two 7 pF capacitors from 0 V at its own tail
   current, 2.7 nA at tap 8. Tap 1 came up at 7 ms, tap 5 at 10.5 ms,
   tap 7 at 14.5 ms and tap 8 at 18.5 ms.

Fix
   A start-up current boost from the bias block while the cascade slews
   was tried once and did not hold, since its timer ran from the boosted
   currents. The start-up clamp of the wide OTA (see the entry on its
   second stable state) mended it: 37.5 dB at ss_cold after a 10 ms
   ramp.

Second stable state of the wide OTA at power-up
-----------------------------------------------

Symptom
   With the pair drains equalised by natives whose gates sit on the
   output, the idd bench at ss_cold ended at 66 nA with tap 1 at 22 mV,
   and 3 to 7 of the 40 mismatch runs of the ac bench at ss_cold and
   ff_hot found no operating point (source stepping failed).

Cause
   The mirror-side native takes its current only while the output is up.
   With the output low it starves the mirror, the output device carries
   nothing, and the output stays low.

Fix
   A start-up clamp (xstart, nfet_01v8_lvt W0.5/L4 from vdd to the
   output, gate on the input) lifts an output that lies about 0.6 V under
   its input and is off in operation. Gating the mirror-side native from
   the input instead also removed the state, but doubled the DC shift
   under a 150 mV swing (1.0 to 1.9 mV on one section at tt), and two
   natives in parallel on output and input acted as a maximum circuit
   (3.4 to 4.3 mV). The clamp also brought the startup row at ss_cold with
   a 10 ms ramp from 16.8 dB to 37.5 dB, because each output now rises
   through the clamp instead of slewing from 0 V at its tail current.

DC shift against the mirror length
----------------------------------

Symptom
   One section at ff_hot under a 150 mV tone at its fn shifted its output
   by 7.2 mV with W20/L4 mirror devices, 1.9 mV with L8 and 1.0 mV with
   L16.

Cause
   The mirror's output conductance turns the swing of the output into an
   even-order error of its current.

Fix
   Mirror devices of L16. A narrow pair of W10/L2 in place of W5/L1 cut
   the shift from 0.85 to 0.71 mV on one section at ff_hot, and the worst
   burst figure from 0.98 to 0.68 mVpp (ff_hot, section 1).

Q tilted by the mirror pole
---------------------------

Symptom
   With W20/L16 mirror devices the nominal Q fell from 2.64 at section 1
   to 2.30 at section 8 at ss_cold and reached 3.06 at section 1 at
   ff_hot (one section with a replica bias), a spread of 1.32 against the
   1.35 that the 2.38 to 3.22 window allows.

Cause
   The mirror's gate capacitance (about 5 pF for two W20/L16 devices) puts
   a pole within a few times fn, which adds phase and raises Q. The ratio
   of that pole to fn moves with the MIM corner (11.5%) and with the
   mirror's approach to moderate inversion at the high tap currents.
   Wider devices made it worse (Q 5.3 at section 1, ff_hot, with W40).

Fix
   Mirror devices of W10/L16, and the tap copy with them at W2.5/L16. The
   cascade then gave Q 2.77 to 2.43 at ss_cold and 3.12 to 2.73 at ff_hot
   from section 1 to 8, nominal devices.

N tip implant spacing between abutted natives
---------------------------------------------

Symptom
   The first drawing of the section failed DRC with hvntm.2 between each
   pair of neighbouring natives (6 in KLayout, 12 in Magic).

Cause
   Each native's n tip implant is grown from its own diffusion. With the
   guard rings of neighbours on one centre line the implants lay 0.66 um
   apart, under the 0.7 um of the rule.

Fix
   The natives stand 0.1 um apart, so that their rings still overlap.

Both capacitors on one net
--------------------------

Symptom
   LVS found one MIM capacitor where the schematic has two, with v1 and
   vout joined.

Cause
   The wiring helper put a via1, with its metal1 pad, at the start of every
   drop, also under the via stack from a top plate, where it touched the
   vout track 0.6 um above the v1 track.

Fix
   A drop that starts on a via2 gets no via1 there.

Stale device cells after a size change
--------------------------------------

Symptom
   After the tap copy's length went from 8 to 16 um, DRC reported varactor,
   poly contact and tap rules at the tap, and LVS found a cap_var_lvt.

Cause
   Magic's load reads a cell of that name from the working folder, so the
   generator drew the new device over the one saved by the previous run.

Fix
   The script deletes its own cells before it draws them.

Two drops of one net too close after a size change
--------------------------------------------------

Symptom
   With the narrow pair at W10/L2 the section failed DRC with met2.2 in the
   channel over the bias row, between two drops to the bias1 track 0.1 um
   apart.

Cause
   The wider amplifier row moved xcas1's drop, which comes down to the
   track from above, next to xtau1b's, which comes up from below.

Fix
   Drops of one net that meet a track closer than the metal2 spacing are
   joined along the track.

Supply ripple through line end 8's compensation
-----------------------------------------------

Symptom
   With the second bias block the supply bench gave a gain of 0.17 V/V
   from vdd to tap 8 near 700 Hz at ff_hot (0.12 at tt), against 0.012
   with the first cut's block, and vtau1 to vtau8 carried 0.19 to
   0.26 V/V of the ripple between 2 and 3.5 kHz.

Cause
   The compensation network of line end 8 returned to vss, so above a
   few hundred hertz it held ibias, the gate of xinvert8, still against
   vss while xinvert8's source moved with vdd.

Fix
   The network returns to vdd through a pfet pseudo-resistor on the 1:8
   mirror's gate. The gain fell to 0.037, 0.018 and 0.054 V/V at tt,
   ss_cold and ff_hot, and the loop margins stayed at 69.9 degrees or
   more.

Model section damped far more than the drawn one
------------------------------------------------

Symptom
   A linear section built from the block run's dc transconductances of
   section 1 at tt (244.6, 127.3 and 300.8 nS) and the node capacitances
   from the imaginary parts of its admittances at fn (7.26 and 6.93 pF)
   gives Q 2.34, where the drawn section loaded by the next one gives
   2.91 (computed from the block run's admittances, not simulated as a
   model).

Cause
   Each amplifier's output current lags its input by 0.8 to 1.9 degrees
   at the section's fn (mirror and equaliser nodes). A section's damping
   is tau1 less tau2 (r - 1), two terms of nearly equal size, so a lag of
   one degree moves Q by about a fifth.

Fix
   Each transconductor of the model carries a first-order lag, read from
   the phase of its transadmittance at the section's fn in the block run.

Model Q a few percent low in every section but the last
-------------------------------------------------------

Symptom
   With the lags, and with the next section on vout during the block run
   so that its load went into the output capacitance, the model cascade's
   Q was 2.81 against 2.91 in section 1 at tt, and 3% low in sections 1 to
   7, while section 8 agreed (2.55 against 2.57). Tap 1's peak was 0.25 dB
   low.

Cause
   The next section's input gate couples to its own v1 (about 26 fF),
   which moves with a phase of its own, so the load on vout has a negative
   real part (about -1.8 nS against a2's 127 nS at 3.9 kHz). A capacitance
   cannot carry it, and section 8 has no next section.

Fix
   Each model section carries its own input capacitances to ground, v1 and
   vout, read from the input current in the block run, and the block run
   no longer loads vout with the next section. Every tap's peak then
   agreed within 0.05 dB and every section's Q within 0.7% at tt, ss_cold
   and ff_hot (model bench, extracted section).

Q rose over the corners with bias devices of unequal width
-----------------------------------------------------------

Symptom
   The first sizing of the second design (A1's tail one W35.5/L20 device,
   A2's one W11.83, the Q devices W11.2, W7.1 and W7.83, all at L = 20)
   gave a mean Q of 2.67, 2.85 and 3.04 at ss_cold, tt and ff_hot
   (schematic), and the Q-to-tau1 current ratio moved 1.9% over the
   corners though every device was in one bin at one length.

Cause
   The kit shifts the threshold at the process corners by a factor of
   (0.983 + 0.017 x 7 um / W), so at ss and ff (19 mV of shift) a W35.5
   device drifts about 0.25 mV against a W7.1 one.

Fix
   Every bias device is a repeated unit of nearly one width (7.1 to 8.2 um).
   The same ratio then moved 0.1% and the mean Q 2.87, 2.91 and 2.97.

A Q 3.5 step below the bin
--------------------------

Symptom
   The Q 3.5 mode needs about 4% more Q current. A switched device of 4%
   of the Q units would be under 1 um wide, outside the bin of the other
   bias devices.

Cause
   The bin of nfet_01v8_lvt that the bias group uses starts at W = 7 um.

Fix
   Two Q devices of 7.17 and 8.2 um, each on its own switch, take turns
   beside two common units, and an inverter in each section drives the
   switch of the Q 2.8 device.

Section bench rejected its served position
------------------------------------------

Symptom
   signoff stopped with "the deck of bench section never uses {served}",
   and ngspice stopped on braces nested inside a .param expression.

Cause
   served was read only inside another .param expression, and ngspice does
   not accept braces within one.

Fix
   position = {served == 1 ? first_position : last_position}, with the
   positions in the configuration's own include.

A W20 self-cascode made the mirror row too tall
-----------------------------------------------

Symptom
   make layout stopped with "the bottom plates' vss via ... lies under the
   capacitors' edge" after the self-cascodes went from W5/L0.5 to W20/L2.

Cause
   A single W20 finger made the mirror row 20 um tall and pushed the
   capacitors up.

Fix
   Each self-cascode is drawn in two W10 fingers with the outer strips on
   the source.

Equaliser sizes traded the equaliser's headroom for the pair's
----------------------------------------------------------------

Symptom
   Longer equalisers raised the A1 mirror-side equaliser's smallest vds at
   ss_cold from 15 to 59 mV (W2/L8) and 100 mV (W1/L8), but the pair device
   under it fell to 5 and 1 mV and the burst rose to 1.07 and 2.46 mVpp.

Cause
   The equaliser and the pair device share the voltage from the mirror's
   gate to the pair's source, 163 mV at the input's peak, less than 4 U_T
   for each.

Fix
   None within the equaliser. Twice the mirror width (a lower vsg) raised
   the equaliser to 30 mV. The burst_headroom row stays open.

Ground bench step fit read Q low
--------------------------------

Symptom
   Under the 1 MHz ripple, Q fitted to the taps' response to a 5 mV input
   step came out 2.69 against 2.84 from the ac fit, with the late sections
   up to 0.3 low.

Cause
   The step response grows along the cascade into the amplifiers'
   nonlinear range.

Fix
   A 1 mV step (Q 2.865 against 2.84), a residual limit of 3% because
   adjacent taps are not exactly second order, and each ripple period read
   at ten evenly spaced instants so that extra time points do not bias the
   mean.

Line end 8 did not settle under three times the bias-group area
-----------------------------------------------------------------

Symptom
   With the bias units at L = 20 the idle supply current read 241 nA in
   the idd bench (mean from 40 to 60 ms after power-up) against 277 nA at
   the operating point. A record with a 50 us step showed vtau8 swinging
   between 0.14 and 0.26 V and the ibias pin between 0.9 and 1.6 V from 5 to
   60 ms, and it settled only after 150 ms.

Cause
   Each vtau tap carried a section's bias group of about 1750 um2 of gate,
   three times the first design's, which line end 8 drives from nA
   currents.

Fix
   The units are L = 10 (the same bin), which halves the gate area. A copy
   at tt then settled within 10 ms (schematic), the sign-off run reads
   276.2 nA as at the operating point, and the worst sigma(Q) over 40
   samples is 0.076. Halving line end 8's compensation capacitor settled it too but left
   48 degrees of phase margin at ff_hot. Line end 1's compensation went from
   1.8 to 3.9 pF to keep 60 degrees with the lighter load.

The q-mode pin set Q inside a logic low
---------------------------------------

Symptom
   At ff_hot a pin at 0.3 V left section 8 oscillating, 0.8 V drew 17 uA,
   and an undriven pin had no state.

Cause
   xswitchb's gate was the pin itself, fully on at about 0.2 V at ff_hot,
   while the in-section minimum inverter turned xswitcha off only near
   0.75 V, so both Q devices conducted in between and the inverter drew
   crowbar current.

Fix
   One starved Schmitt input for the whole cascade drives full-swing qhigh
   and qlow lines, with trips between 0.44 and 0.6 vdd and under a
   nanoampere at a valid level, and a pull-down on the pin.

An open qmode pin failed the operating point
--------------------------------------------

Symptom
   With the pin open, the ac bench found no operating point at ff_hot and
   fell back to a transient one at ss_cold, which collapsed line end 8 and
   failed the fit.

Cause
   ngspice ramps the sources to reach the operating point. On the way the
   open pin floats high until the bias starts, then every section's q
   switches swap at once, and the solver fails there.

Fix
   The fixture holds an open pin low through a conductance that acts only
   below 99% of the supply and before t = 0, so it is zero at the solution
   and in every transient. The pull-down alone sets the pin there.

Wide pfets mirrored less current
--------------------------------

Symptom
   In the q-mode input's first sizing, a pfet_01v8 source of W = 4.2 um
   carried less current than one of W = 0.42 um at the same gate voltage,
   and the Schmitt stage's trips moved with it.

Cause
   In weak inversion the kit's pfet_01v8 model carries less current at a
   fixed vsg at W = 4.2 um than at W = 0.42 um (a scratch sweep of the
   input's devices). The model's width bins were not traced further.

Fix
   Every mirroring pfet of the input is W = 0.42 um, and its ratios are set
   by length and count. The longest nfet_01v8 is L = 16 um, because W =
   0.42 um and L = 20 um fails the operating point at ss and 0 C.

The ground bench overran the time-out on a busy machine
-------------------------------------------------------

Symptom
   A clean-clone CI run on a machine with four other simulations ended in
   SIGNOFF FAIL, because the ground bench's three runs under the 1 MHz
   ripple did not finish inside signoff's 30 minutes for one command.
   Idle, each took about 17 minutes and the whole CI 44.

Cause
   Each run held a 5 ms step record and a burst record of 11 to 14 ms, both
   on a 100 ns step, in one command, and the idle-current bench ran 60 ms
   from a dead supply for each of 41 runs.

Fix
   The mean Q and the burst are separate benches. The rippled burst runs
   on a 200 ns step (5.0 to 7.0 minutes on one core, its figure within
   0.006 mVpp of the 100 ns record at every corner), and the idle current
   is the mean of the second millisecond of a 2 ms record from the
   operating point, with a drift row that a failed operating point would
   break.

The q-mode input defeated the operating point on three dies
-----------------------------------------------------------

Symptom
   In the CI run at 15e20a3, the ac bench at ff_hot found no -90 degree
   point in section 1 on samples 20, 34 and 40 (12 of its runs, and the
   section-1 burst on samples 34 and 40), so the mismatch rows of the ac
   bench had runs without a value and the run ended in SIGNOFF FAIL. Every
   such run's log shows gmin and source stepping failing, then the
   transient operating point. On sample 20 that point has vtau8 at 53 mV
   and taps 2 to 8 at 0.48 V.

Cause
   The operating point fails in the q-mode input. With the cell replaced by
   two ideal sources on qhigh and qlow, sample 40's operating point
   converges at once. The die itself starts: a 20 ms transient of sample 20
   from a dead supply ends with vtau1 at 235 mV, vtau8 at 158 mV and tap 8
   at 1.146 V, as on nominal devices.

Fix
   A nodeset on qhigh and qlow mends sample 34 only; nodesets on ibias,
   vtau1, vtau8 and the taps, and more gmin and source steps, mend none;
   rshunt = 1e13 mends sample 20 only. An .optran line was tried too, but
   this ngspice ignores the dot form and takes only the optran command.
   Where gmin and source stepping fail, ngspice's last resort is a
   transient of only 10 us, which stops with the bias line half started
   (on sample 34, vtau1 at 0.49 V, vtau8 at 53 mV and ibias at the host's
   compliance limit). The fixture now gives the command
   ``optran 1 1 1 10u 20m 0``, so that transient runs 20 ms. On sample 34
   it ends with vtau1 at 239 mV and ibias at 1.205 V, within a nanovolt of
   a 60 ms run. In ``signoff sim signoff/hohtap.toml ac --corner ff_hot
   --samples 40`` all 120 mismatch runs then give a value. The seven runs
   that reach the transient are the only ones whose ac.data changed, and
   the other 117 are byte for byte as before. The qmode pin is driven to
   0.3 or 0.7 of the supply in those runs, outside the input's hysteresis,
   so the transient cannot leave the stage in the wrong state.

Burst runs took three times the steps they needed
-------------------------------------------------

Symptom
   A section-1 burst took 54 s on one idle core for 8839 time points,
   although its 4.05 us step limit needs only about 3100. With 168 burst
   runs, the CI run took an hour.

Cause
   The burst came from a PWL source with 64 points a cycle. Every point is
   a breakpoint, and after each one ngspice restarts at a tenth of the
   interval and takes several steps to grow back.

Fix
   The burst is now a behavioural source with the same raised-cosine
   envelope and no breakpoints, and transients use KLU. The same run takes
   3083 points and 20 s. Its ripple moved from 0.4362 to 0.4475 mVpp and
   its least headroom from 26.74 to 26.69 mV. A run of the new source on a
   quarter of the step gives 0.4409 mVpp and 26.66 mV, so both records are
   within 1.5% of it. KLU alone changed the ripple by less than 1 nV.

   The step limit was then raised to a 32nd of a cycle. Against the run on
   a 256th of a cycle, the section-1 ripple at tt is 0.4413 against 0.4409
   mVpp, and at ff_hot 0.6142 against 0.6209 mVpp, where a 64th gave 0.6297.
   Section 8's ripple and every least headroom moved by under 0.1 mV.

The host's ground offset never reached a transient
--------------------------------------------------

Symptom
   The rippled Q runs of the ground bench at tt gave the same record, to
   every digit, with the host's ground at -10 mV, 0 and +10 mV.

Cause
   The fixture gave the offset as the dc value of two sin sources whose
   own offset was 0. A transient takes the sin source's offset and drops
   the dc value, so every transient of the ground bench ran with the host's
   ground on vss. The ac runs took the offset, so the burst's frequency
   moved with it and hid the fault.

Fix
   Each sin source now carries the offset as its own offset too.

Two operating points 1% apart at ff_hot
---------------------------------------

Symptom
   With KLU in the idle-current deck, the current at ff_hot fell from
   319.89 to 317.18 nA on nominal devices and from 320.28 to 317.57 nA
   with qmode at 0.3 vdd, and the drift over the record fell from 0.23 nA
   to under 0.001 nA. Q 3.5 mode did not move (320.85 nA).

Cause
   Not traced. With the sparse solver the operating point came from source
   stepping or from the 20 ms transient, and with KLU from gmin stepping.
   The two points differ by about 0.5 mV on the bias mirror's gate and
   0.1 mV on comp8 and qlow, so every bias current differs by about 1%.
   From the transient's point, a 500 ms record at qmode 0.3 vdd holds
   320.28 nA to seven digits, so both are steady in ngspice.

Fix
   None in the design yet. The idle-current deck uses KLU. The supply rows
   are judged at tt, where 42 of the 43 idle-current runs of the sign-off
   run (nominal devices, both qmode levels and 40 samples) reached their
   point by gmin stepping and sample 39 by source stepping, none by the
   transient.

Sigma of Q at 0.11 in the smallest variant
------------------------------------------

Symptom
   With four L = 10 um tau1 units and two Q units, the first variant gave
   sigma(Q)/Q of 0.110 in section 2 over 40 samples at tt against 0.12,
   with two dies at Q 3.65 and 3.95, while section 1 gave 0.075.

Cause
   The variant's smaller capacitors take two thirds of the bias units, and
   Q follows the ratio of the Q current to the tau1 current about six times
   over, so the units' mismatch reached Q through half the gate area.

Fix
   The first variant's bias units are L = 20 um at twice the width, four
   times the area, which gave 0.041 and 0.042 in sections 1 and 2.

The extraction raised the first variant's Q over its window
-----------------------------------------------------------

Symptom
   Sized on the schematic with 0.35 pF of estimated wiring on each
   capacitor node, section 1 gave Q 3.04 at ff_hot, and 3.26 once
   extracted, over the 3.22 of the specification.

Cause
   The first variant's wiring is only 0.23 pF a node, and the parasitic
   capacitance of its mirrors weighs most against its 4.00 pF capacitors,
   so the mirror's pole sits nearest fn and raises Q most.

Fix
   The Q devices were narrowed by 1.4% on the extracted variant, which gave
   3.02 at ff_hot. Each variant's Q is now set from its extraction.

The section bench could not pick a variant
------------------------------------------

Symptom
   A wrapper subcircuit in each variant configuration's own include,
   around the variant that it serves, stopped signoff with "bench section
   instantiates none of the cells". With ngspice's .if choosing the
   variant in the deck, every run stopped on "Undefined parameter [rrdl]".

Cause
   signoff looks for the configuration's cell among the deck's own
   instances, not in the configuration's includes. With any .if in a deck,
   ngspice evaluates the kit's unused model lines, and rrdl is defined only
   in the high-resistance corner file.

Fix
   The section bench drives each of the three variants in its own chain on
   its own bias, and writes only the chain that the configuration names.

A larger dc shift under the burst in the first variant
------------------------------------------------------

Symptom
   With capacitance by position, section 1 shifted by 1.78 mV under its
   burst at tt (1.22 mV in the single section of 6.05 pF), the nominal
   section-1 burst left 0.77 mVpp at ss_cold against 0.32 mVpp, and 20 of
   40 samples at ss_cold were over 1 mVpp against 11.

Cause
   Found on scratch copies of the schematic: the smaller capacitors and
   currents of the first variant with the full amplifiers. The s34 variant
   in its place shifted section 1 by 0.68 mV, a lower Q left the shift as
   it was, and narrower source diodes cut it.

Fix
   The first variant's wide amplifiers (hohtap_ota_wide_s12) take source
   diodes of W12 in place of W20, which gave 1.00 mV of shift, 0.43 mVpp at
   ss_cold and 14 of 40 samples, with the Q devices narrowed to hold Q.

The macro came out at twice its size
------------------------------------

Symptom
   The first macro measured 2340 x 397 um where the sum of its blocks and
   gaps gave 1170 x 198 um, with every wire twice as long and far from the
   blocks' ports.

Cause
   Magic read box values in lambda (10 nm) in the macro's script, which
   runs no device generator. The blocks' scripts work in internal units of
   5 nm only because the generators leave Magic in them.

Fix
   The macro's script sets its units and snap to internal before it draws.

The macro's stubs sat off the sections' tracks
----------------------------------------------

Symptom
   Magic's full rules gave two poly.5 markers inside section 5 of the
   macro, which the same variant drawn alone at the same offset did not
   show, and every metal1 stub met its track 0.135 um low.

Cause
   getcell puts a cell's bounding box, as Magic sees it, at the box. The
   script took the bounding box from the .mag file's shapes, whose lowest
   shape (the p-well at y = 0.135 um) is not where Magic's box starts.

Fix
   The script asks Magic for each block's bounding box after loading it and
   places and reads ports by that box. Both the markers and the offset went.

Metal2 notches at the macro's via arrays
----------------------------------------

Symptom
   KLayout's m2.2 and Magic's met2.2 flagged 24 and 96 spacings under
   0.14 um where the straps and the blocks' supply drops meet the rings.

Cause
   Each array of four via2 cuts carried its own metal2 and metal3 pads, and
   the 0.32 um wire between them left gaps of 0.05 um.

Fix
   A solid 1.2 um square of metal2 and of metal3 under every array.

The bias block's script lost Magic's port command
-------------------------------------------------

Symptom
   The first bias block stopped with "wrong # args: should be port net x y
   edge" at its first label.

Cause
   A procedure of the script named port replaced Magic's own command, which
   `port make` then called.

Fix
   The procedure is named edge_port.

Metal1 notches at the bias block's self-cascodes
------------------------------------------------

Symptom
   KLayout gave 36 m1.2 and Magic 254 met1.2 markers along the self-cascode
   row of the bias block.

Cause
   The 0.23 um metal1 jogs that take the self-cascodes' drops outwards ran
   beside 0.32 um via pads and left 0.025 um notches against the strips.

Fix
   Each jog is drawn as tall as the pad.

The bias block's capacitors too close
-------------------------------------

Symptom
   256 capm.11 markers between the bias block's neighbouring MIM
   capacitors.

Cause
   A 1.0 um gap between plates is under the 1.34 um that a capacitor's
   plate needs to metal3 of another capacitor.

Fix
   A 1.5 um gap between the plates.

Line end 8 lost phase margin once drawn
---------------------------------------

Symptom
   Broken copies of the extracted bias block, run as scratch loop decks,
   gave line end 8 61.5 degrees at ff_hot against 68.0 degrees on the
   schematic copy.

Cause
   xcomp8's bottom-plate parasitic on comp8 shunts xzero8, and the wiring
   on ibias, the dominant node, adds a pole with xzero8's resistance.

Fix
   xcomp8 is turned round, its bottom plate on ibias, which gave back about
   1 degree: 66.4, 68.7 and 62.7 degrees at tt, ss_cold and ff_hot on the
   extraction. The loop bench, which had opened the loops in copies of the
   schematic, now opens them in the netlist that its configuration
   simulates, the extraction once the block is drawn, so the stability row
   judges the drawn block (the same 66.4, 68.7 and 62.7 degrees).

A bias-block fault went through once the block was drawn
--------------------------------------------------------

Symptom
   tests/faults/line_end_units_dropped.patch removed two of line end 8's
   units from the bias block's schematic, which the cascade's configuration
   no longer simulates once the block is listed with its layout, so the
   fault would have left model_fn_first met.

Cause
   A configuration of kind models simulates a drawn block's extraction and
   runs no LVS, so a slip in the schematic alone changes nothing it runs.

Fix
   The patch draws the same slip in the layout (the two units left in place
   with every terminal on vss) and the cascade's configuration rebuilds the
   layout for it. On a copy with the patch, LVS of the bias block against
   the patched schematic matched, and the model bench at tt gave
   fn1 = 5725 Hz and fn8 = 742 Hz, outside their windows.

The xschem symbol wrote an empty subcircuit
-------------------------------------------

Symptom
   The testbench's netlist held an empty .subckt hohtap_cascade, which
   would hide the real one.

Cause
   A symbol of type subcircuit makes xschem netlist the schematic of the
   same name, and the macro has none.

Fix
   The symbol is of type primitive with the subcircuit call as its format,
   and the views' test refuses a netlist that defines hohtap_cascade.

One ngspice run for the burst's ac and transient gave nothing back
------------------------------------------------------------------

Symptom
   A burst run spends about 4 s loading the cascade twice, once for the ac
   run that finds fn and once for the transient, about 700 s of core time
   in a sign-off. One run with the burst frequency as a parameter, changed
   by alterparam and reset after the ac analysis, took 17.3 s against
   16.5 s for the two runs apart (section 1, tt).

Cause
   reset instantiates the circuit again, which is where the load's time
   goes (the kit's model files alone load in 0.3 s).

Fix
   None in the bench. The configurations run side by side in `make check`
   instead, so the drawn blocks' checks fill the cores that the cascade's
   last runs leave idle.

The qmode edge would not finish on the drawn q-mode input
---------------------------------------------------------

Symptom
   With the q-mode input's extraction in the cascade's configuration, the
   qmode_edge runs with the pin rising (qstart 0) were still running after
   12 minutes at every corner, where they had taken 34 to 39 s. A scratch
   copy at tt took 3 minutes to reach 6 ms: as qhigh rose through 1 V, the
   steps fell to 4 to 10 ns and every node of the input moved in a
   sawtooth of about 1 us (qhigh dropping 3.6 mV and recovering).

Cause
   Not found in full. The schematic input, even with its nodes loaded by
   the extraction's capacitance to ground (60 fF on sense, 32 fF on qhigh,
   24 fF on qlow), ran the same 6 ms in 13 s, and so did the extraction
   with the couplings of qhigh and qlow to other signal nets removed, or
   with every capacitor on sense removed. The drawn input had 12.1 fF
   from qhigh and 6.3 fF from qlow to sense, the Schmitt stage's own
   input, along shared channels. Tried on scratch copies: those tracks
   reordered so that sense runs beside quiet nets (qhigh to sense 1.4 fF,
   qlow to sense 0.2 fF; kept), 300 fF from the mirror gate to vdd,
   drivers of four times the current, and 120 fF on each q-mode line.
   None brought the run under 70 s for 6 ms.

Fix
   The cascade's configuration simulates the q-mode input from its
   schematic. Its drawn cell is checked in its own configuration (DRC,
   LVS, extraction) and in the extracted macro, whose macro_function row
   runs with the pin held low. The qmode edge on the drawn input is not
   simulated.

The drawn tilt line slowed every cascade run
--------------------------------------------

Symptom
   With the bias block's extraction in the cascade's configuration, a CI
   run's ac runs took 8.7 s on average against 6.4 s, its burst runs 26 s
   against 22.7 s and its rippled ground runs a fifth longer, which put
   the sign-off on course for about 33 minutes on 8 cores.

Cause
   The tilt line was drawn as an array of 288 separate res_high_po pieces
   joined in metal1, so the extraction held 345 devices and 661
   capacitors for the bias block's 58, and most of a short run's time is
   spent setting up the kit's device instances.

Fix
   Each segment is one snake of 32 pieces from the generator. The
   extraction holds 66 devices and 110 capacitors, and the section-1
   burst at tt took 2.8 s for its ac run and 12.7 s for its transient
   (beside two other sign-off runs). bias_tilt stayed 8.003 at ss_cold,
   and line end 8's margin at ff_hot went from 62.73 to 62.68 degrees.

