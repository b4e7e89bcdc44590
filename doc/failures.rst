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
