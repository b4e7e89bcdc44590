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

Burst ring-down at tap 8 after a 4 kHz burst (open)
---------------------------------------------------

Symptom
   The shaped 300 mVpp burst at section 1's fn left 1.57 mVpp at tap 8 in
   the 20 to 25 cycle window at tt (0.70 mVpp at ss_cold, 2.1 mVpp at
   ff_hot), against 1 mVpp. A burst at section 8's fn left under 0.001
   mVpp. These runs used an ideal PTAT current bias in place of
   hohtap_bias (transistor sections, schematic).

Cause
   Not a limit cycle. The large swing in sections 1 to 3 shifts their DC
   level by about 9 mV while the burst lasts, and the shift falls away
   within the 3-cycle ramp, which is a step to the 500 Hz end of the
   cascade. Tap 8 then rings at its own fn and has not decayed by the
   window. In a section alone, 150 mV of 4 kHz input moved the output DC
   by 4.5 mV. With ideal current sources in place of the Q devices it
   moved 2.6 mV, so about half comes from the Q devices' drain voltage
   following the common mode of v1 and vout (nfet_01v8_lvt current rises
   about 17%/V with drain voltage at L = 16 um). Tail sources in the wide
   OTAs, a smaller mirror, a longer pair and a balanced pair width did not
   remove the rest.

Fix
   None yet. The row is listed as unmet with its figure.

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
