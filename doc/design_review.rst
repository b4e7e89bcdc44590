Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification and the plan. They worked concrete cases by hand and with
small numerical models of ideal linear and tanh sections. Nothing was
simulated at transistor level. The cases that held are listed below with the
change made and what now covers each. No limit of the specification was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 300 mVpp burst switched on and off abruptly at 4 kHz leaves the
       500 Hz tap ringing at about 5 mVpp, 20 to 25 cycles after the burst,
       in an ideal linear cascade. The burst row could not tell ring-down
       from a limit cycle.
     - blocks a row
     - The burst is 20 full cycles at 300 mVpp with 3-cycle raised-cosine
       ramps outside them, and the window counts from the last full cycle.
       Amplitude and timing are unchanged. The ideal cascade then leaves
       about 0.17 mVpp (0.28 mVpp at Q 3.5).
     - burst and burst35 rows; ``tests/test_burst.py`` runs the ideal
       cascade through the burst measurement
   * - 2
     - The -90 degree point of tap 8 against the input is at about 402 Hz,
       and the wrapped phase crosses -90 degrees again at higher frequencies,
       so sections 2 to 8 would have been burst below their own fn.
     - blocks a row
     - The fn of section N is the -90 degree point of vtapN/vtap(N-1) (vin
       for N = 1), and the bench fails unless there is exactly one crossing.
     - burst bench; ``tests/test_fit.py`` holds the 402 Hz against 500 Hz
       case
   * - 3
     - The loops inside a section have either a right-half-plane open-loop
       pole (the resonance) or a return ratio that never crosses unity, so a
       phase margin read from them means nothing.
     - blocks a row
     - The loop bench measures only the negative-feedback loops with a
       stable open loop: the two line-end drivers and the wide OTA as a
       follower (and a Q servo, if one is added). A section's stability is
       shown by a finite positive Q in every ac run and by the burst row.
     - stability, q_mean and burst rows
   * - 4
     - Two subthreshold followers of about 15 nA have about 4 MOhm of output
       resistance each. On the 6 MOhm line they cut the 8:1 tilt to about
       2.3:1, and fn1 and fn8 both leave their windows.
     - blocks a row
     - Each line end is driven by a loop through its own line-end device,
       with at most 50 kOhm closed-loop output resistance at 14 nA, biased
       from ibias alone.
     - fn_first, fn_last and stability rows
   * - 5
     - The DC offset that a section adds is os1 - 0.64 os2 + 1.64 os3. With
       the narrow amplifier left out of the budget, the 3 sigma offset at
       tap 8 is 69 mV, not 50 mV.
     - costs margin
     - The narrow amplifier gets its own budget of 2.1 mV sigma beside
       4 mV for each forward amplifier.
     - DC mismatch run of the tap 8 offset, recorded in the README
   * - 6
     - With the kit's slope and mismatch, 40 um2 bias devices give a sigma
       of Q of about 14% at 0 C, over the 12% row. A 40-run estimate of
       sigma also scatters by about 11%.
     - blocks a row
     - Sized for 9.4% at 0 C: bias devices of at least 115 um2, PMOS mirror
       devices of at least 140 um2.
     - q_sigma_s1 to q_sigma_s8 rows
   * - 7
     - Under the burst at section 8's fn and 0 C, v1 swings about 0.29 V
       either side of VCM. With VCM at 1.2 V the trough falls below the
       window of the wide OTA, its tail current drops while the narrow
       one's does not, and alpha passes 1 in the trough.
     - blocks a row at ss_cold
     - The window budget is the internal swing plus 3 sigma of offset, and
       the burst bench prints the extremes of v1 and v2 of every section.
     - burst row at ss_cold; the crossing runs outside CI
   * - 8
     - Noise power scales as T/C. At ff_hot, 7 pF gives about 756 uV
       against the 500 uV row, and meeting it in this topology with equal
       time constants would take about 16 pF and 490 nA.
     - blocks a row
     - Noise is budgeted at ff_hot and measured at every corner. The first
       attempt is recorded with its figure, and the levers are listed
       (see case 10).
     - noise and supply rows
   * - 9
     - The alpha allowances summed to 3.0%, not the 2.7% stated, and left
       out the rise of the mean Q with mismatch.
     - costs margin
     - Re-split within 2.5%: kappa 1.0%, VQ 0.8%, drain effects 0.5%,
       mismatch 0.2%.
     - q_mean row
   * - 10
     - The noise analysis assumed equal time constants. With C1 = C2 and
       A2's bias halved (tau2 = 2 tau1), Q 2.8 needs gQ/g1 = 1.25 instead
       of 1.64, and the first-order sum falls from about 665 uV to about
       515 uV at the same current. Smaller capacitors in the early
       sections save about another 12% of noise power.
     - costs a row
     - The tau2/tau1 ratio and the per-section capacitance are levers for
       the noise attempts. A one-section comparison of the two ratios is
       recorded with the first attempt.
     - noise row and its recorded attempts
   * - 11
     - The interface gave the host only a nominal VQ. At 27 C, VQ 1 mV low
       gives Q 3.4, and 5.1 mV low makes alpha reach 1, so every section
       oscillates with no input, while every bench applies VQ exactly.
     - blocks the interface
     - The interface states that VQ must lie within 0.2 mV of
       VQ0 T/300.15 K, measured against hohtap's own vss.
     - the VQ tolerance rows of the project's configuration

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists, operating points and
waveforms, with a few short runs on copies of its decks. The findings
below were each shown by a failing case, and each is repaired or still
open as stated. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Q fell from 3.38 at section 1 to 2.38 at section 8 at tt, because
       the tau devices' drains followed the pair's common mode while the
       Q devices sat under a cascode, in another model bin. The tilt hid
       the burst row's real margin.
     - costs margin
     - All six bias devices of a section (A1's tail, A2's tail, the Q
       stack) are nfet_01v8_lvt at W of 7 um or more and L of 10 to 20 um,
       one bin, each under the same native cascode, so their ratio sets Q.
       The remaining tilt from the mirror pole was cut with W10/L16 mirror
       devices.
     - rows q_section_s1 to q_section_s8 at every corner; section_q of
       the drawn section; burst row
   * - 11
     - Q 2.8 needed a PTAT VQ of 4.2 mV within 0.2 mV, and with vq at vss
       section 1 came close to oscillation.
     - blocks use
     - Q 2.8 with vq tied to vss, set by the bias-device ratio. VQ trims
       Q around it, and the Q 3.5 setting is VQ0 = -1.2 mV.
     - every ac, burst, thd and noise run (vq at vss); q_mean_vq_limits
       and burst_vq_limits at 0.2 mV either side
   * - 12
     - Start-up was not shown. The bench reference had unlimited
       compliance and started the bias block through diodes that a host's
       reference cannot feed.
     - blocks the specification
     - The fixture's reference gives nothing at vdd = 0 and nothing within
       0.2 V of vdd. The bias block starts from vdd, and each wide OTA has
       a start-up clamp against a second stable state.
     - startup row (100 us and 10 ms ramps, every corner)
   * - 13
     - The bias replicas' drains drifted against the section tails, so fn1
       met its window by 0.5% and the supply row by 1.7%, and the
       interface gave no ibias tolerance.
     - blocks use
     - Every replica sits under the section's native cascode, the 1:8
       mirror is a tracking self-cascode, and the interface states ibias
       within 5%.
     - rows fn_first_ibias_limits and fn_last_ibias_limits (40 samples at
       each end)
   * - 14
     - The tap DC level followed vdd (tap 8 6, 64 and 130 mV over vin at
       ss_cold, tt and ff_hot), with a low-frequency supply gain near
       0.2 V/V at tap 8.
     - costs margin
     - Both pair drains of every wide OTA, and of the narrow OTA on them,
       sit one native vgs under the output.
     - supply bench: rows tap8_supply_shift and tap8_supply_ripple
   * - 15
     - Noise at tap 8 was 669 uV at ff_hot against 500 uV, 80% of each
       section's share from A1 and A3.
     - the open row
     - tau2 = 2 tau1, a bias block of half the current, a narrow pair of
       four times the area. The row is still missed (see the noise record
       in the README).
     - noise row, listed as unmet in signoff/pending
   * - 16
     - A section lost 0.21 dB of DC gain, so tap 8's peak was 1.8 dB under
       a unity-gain cascade of the fitted sections.
     - for the model
     - The drain equalisers raised a follower's DC gain from 0.976 to
       about 0.997. The model takes each amplifier's output conductance,
       and so each section's DC gain, from block runs of the drawn section
       at the corner (0.9995 at 50 Hz for section 1 at tt).
     - model bench: rows model_agreement, model_fn_first and
       model_fn_last; ``tests/test_model.py`` recovers known parameters
       from synthetic block runs and checks the compiled model against
       its equations

Review of the design as built
-----------------------------

With every part of the specification built, the design was reviewed again by
reading its netlists, layout script, model flow and sign-off run folders,
with short runs on copies. The second design of the section answers its
findings as listed. Findings 17 and 19 remain open rows in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The burst row held on nominal devices only: 8 of 36 fixed-seed
       samples of the section-1 burst left more than 1 mVpp, up to
       2.79 mVpp at ff_hot. The DC shift that sections 1 to 3 build up
       under the swing, larger with a die's mirror and source-diode
       mismatch, is released at the burst's end and rings tap 8.
     - blocks use
     - Mirrors of twice the width self-cascoded by W20/L2 devices, a lower
       mean Q and the headroom of finding 19. Three recorded attempts cut
       the worst of 12 samples at ff_hot from 2.78 to 1.67 mVpp
       (schematic). Over 40 samples on the extracted sections 10, 7 and 12
       still exceed 1 mVpp at tt, ss_cold and ff_hot, the worst 2.44 mVpp
       (sign-off run; see the design records).
     - row burst_samples (40 samples, section 1, every corner), listed in
       signoff/pending
   * - 18
     - Q followed the voltage between vq and vss exponentially: 1 mV below
       vss raised the mean Q from 2.78 to 3.32.
     - blocks use
     - Every Q source on the section's own vss. qmode is a logic pin that
       selects one of two same-bin Q devices, so no analog voltage sets Q.
     - ground bench: rows ground_q, ground_q_ripple, ground_burst and
       ground_burst_ripple; fault tests/faults/q_mode_switch_swapped.patch
       (row q_section_s1)
   * - 19
     - No headroom at ss_cold under the rated swing: the A1 tail cascode
       fell to 14 mV and A1's mirror-side equaliser to 21 mV during the
       section-1 burst.
     - costs margin
     - One native cascode unit (W0.6/L12) over each bias unit lowers and
       equalises the bias drains, so every tail cascode keeps over 100 mV.
       The equaliser is not mended, because it shares too little voltage
       with the pair device under it.
     - row burst_headroom (ss_cold, section-1 burst), listed in
       signoff/pending
   * - 20
     - The model row sees small signals only, and the model bench reads
       each section's lags at the transistor cascade's fn.
     - costs trust
     - Not changed in this design.
     - none yet; noted in the closing record of the README
   * - 21
     - The noise row's out-of-reach analysis assumed a uniform scaling of
       C. A trial with r = tau2/tau1 = 3, unstacked bias devices,
       capacitance by position and a Q taper reached 494 uV at ff_hot.
     - the open row
     - r = 3, every bias device an unstacked unit of one length and the
       lower mean Q (attempt 4, 522 uV at ff_hot), then capacitance by
       position in three drawn variants sized from the per-device breakdown,
       with a Q taper from 2.8 to 2.5 (attempt 5, 473 uV at ff_hot with
       276.7 nA at tt).
     - noise row, met; attempts 4 and 5 in the design records

Review of the second design
---------------------------

The second design of the section was reviewed by reading its netlists,
benches and records, with short runs on a scratch copy and one run of CI on
a clean clone. The findings below are answered as listed. Finding 23 stays
an open row, and finding 24 keeps the noise row open without a claim that
it is out of reach. The CI run at 15e20a3 ended in SIGNOFF FAIL, because the
operating point failed on three ff_hot dies, and took 60 minutes. Findings
27 to 29 came from that run and from the records of the runs that mended it.
The CI run of ``.ci/run`` on a clean clone at 73da7f0 ends the cascade's
configuration in SIGNOFF OPEN with only the noise, burst_samples and
burst_headroom rows open, and the drawn section's in SIGNOFF PASS, in 20
minutes on 8 cores.
With capacitance and Q by position in three drawn variants (attempt 5,
findings 21 and 24), the CI run on a clean clone at 14868f9 ends the
cascade's configuration in SIGNOFF OPEN with only burst_samples and
burst_headroom open, and each variant's configuration in SIGNOFF PASS, in
27 minutes on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The qmode pin changed Q inside a logic low and drew microamps
       between the rails: at ff_hot section 8 oscillated with the pin at
       0.3 V, the supply rose to 17.1 uA at 0.8 V, and a pin left open had
       no defined state. One switch's gate was the pin itself and the
       other came from a minimum inverter, so both Q devices conducted
       between about 0.2 and 0.75 V.
     - blocks use
     - One q-mode input for the cascade, hohtap_qmode: a Schmitt stage
       whose every static path is starved to under a nanoampere from
       vtau1, with trips between 0.44 and 0.6 vdd at every corner, then
       full-swing qhigh and qlow lines to every section's switches, and a
       weak pull-down on the pin. The inverter in each section is gone.
     - rows q_mode_low, q_mode_high (stretch), q_mode_open, supply_mode
       and qmode_edge at every corner; fault
       tests/faults/q_mode_switch_swapped.patch (row q_section_s1)
   * - 23
     - The headroom row missed the devices that run out first: section
       1's A2 pair device xmp fell to 26.1 mV at ss_cold during the
       section-1 burst, under the 30.2 mV of the equaliser that the row
       read, and at ff_hot the row read a diode-connected device.
     - costs margin
     - The burst bench probes every pair device of A1, A2 and A3 in
       sections 1 to 3 beside the cascodes, bias units and mirror-side
       equalisers, leaves out diode-connected devices, and the row holds
       the smallest to 4 U_T at the temperature of ss_cold and of ff_hot.
       The design is not changed, so the row stays open.
     - row burst_headroom (ss_cold and ff_hot), listed in signoff/pending
   * - 24
     - The noise row's pending line asked for out_of_reach while its own
       records named an untried lever, capacitance by position.
     - blocks release
     - No out_of_reach was asked for. Capacitance and Q by position were
       built (attempt 5) and the row is met, so it left signoff/pending.
     - noise row; attempt 5 in the design records
   * - 25
     - The stretch burst was printed met from the nominal die only. Six of
       eight fixed-seed samples of the Q 3.5 burst at section 1 at ff_hot
       left more than 1 mVpp, each ring decaying.
     - costs trust
     - The README and the datasheet say that the stretch burst row is met
       on nominal devices only, and ``make burst35-samples`` runs the Q 3.5
       burst at section 1 over 40 fixed-seed samples at each corner,
       outside CI.
     - ``make burst35-samples``, its result in the README's design records
   * - 26
     - CI depended on an idle machine. On a busy machine the ground bench's
       1 MHz ripple runs, about 17 minutes each when idle, overran the
       30-minute limit of one command, and idle CI took 44 minutes.
     - blocks landing on a busy machine
     - The ground bench is split into ground_q and ground_burst, each
       figure its own run. The rippled burst runs on a 200 ns step and the
       idle current is taken from the operating point over a 2 ms record,
       with a drift row that a failed operating point would break. Benches
       save only the nodes that their figures read.
     - the CI run's wall time and its longest run, in the README; rows
       supply_settled and supply_settled_samples
   * - 27
     - The operating point failed on seven ff_hot ac runs (samples 20, 34
       and 40), and ngspice's 10 us fallback left the bias line half
       started, so the fit found no -90 degree point and the mismatch rows
       had runs without a value.
     - blocks landing
     - The fixture runs the fallback transient for 20 ms, which lands
       within a nanovolt of a 60 ms run. Runs that converge never reach it
       and kept their records byte for byte.
     - the ac rows at ff_hot over 40 samples and both ibias limits
   * - 28
     - The host's ground offset never reached a transient. The fixture gave
       it as the dc value of sin sources whose own offset was 0, so the
       ground bench's bursts ran with the host's ground on vss.
     - costs trust
     - Each sin source carries the offset as its own offset too.
     - row ground_burst, whose records at -10 and +10 mV now differ
   * - 29
     - A section-1 burst took 54 s for 8839 time points where its step
       limit needs about 3100, because every point of its PWL source was a
       breakpoint. With 168 burst runs, a fully loaded CI machine spent an
       hour.
     - blocks landing
     - A behavioural burst source without breakpoints on a 32nd of a cycle
       (within 1.1% of a 256th), KLU in every transient, a fit that no
       longer imports scipy.signal, and the rippled ground rows first.
     - the CI run's wall time and its longest run, in the README

Review of the drawn cascade
---------------------------

With the bias block, the q-mode input and the macro drawn, the change was
reviewed by reading its scripts, configurations, benches and the runs of
each new configuration, with short runs on scratch copies. The findings
below are answered as listed. The CI run on a clean clone at b816a2c ends
the cascade's configuration in SIGNOFF OPEN with only burst_samples and
burst_headroom open, and the bias block's, the macro's and each variant's
in SIGNOFF PASS, in 28 minutes on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Once the bias block was drawn, the stability row still judged its
       schematic, because the loop bench opened the loops in copies made
       from cells/hohtap_bias.spice. Copies of the extraction gave line
       end 8 62.7 degrees at ff_hot against 68.0 on the schematic, 2.7
       degrees over the limit.
     - costs trust
     - The loop bench is a command bench that opens each line-end loop in
       the netlist that its configuration simulates, finding the sensing
       devices by their nets and refusing a count that differs from the
       schematic's. xcomp8 is turned round, its bottom plate on ibias.
     - row stability at every corner on the extraction; the loop bench of
       the crossings; ``tests/test_loop.py`` on the schematic and on an
       extracted case, and a device missing
   * - 31
     - The planted fault that drops two of line end 8's units patched the
       schematic alone, which the cascade's configuration no longer
       simulates once the block is listed with its layout, so it would
       have gone uncaught.
     - blocks landing
     - The patch draws the slip in the layout too, and its fault entry
       rebuilds the layout.
     - the faults check of the cascade's configuration (row
       model_fn_first)
   * - 32
     - The cascade's configuration simulates every block's extraction but
       none of the wires between blocks, and the estimated loads on qhigh
       and qlow had to leave the cascade's schematic, which LVS now
       compares with the macro.
     - costs trust
     - The macro's configuration runs the func tone on the whole extracted
       macro at every corner. Its selectivity, 33.0, 39.4 and 26.3 dB at
       tt, ss_cold and ff_hot, is within 0.1 dB of the cascade's on its
       extracted blocks.
     - row macro_function
   * - 33
     - The blocks fill half of the macro (126465 of 252483 um2): the band
       under sections 5 to 8 is empty, because the bias block, 77 um tall,
       sets the band's height under the whole row.
     - costs area
     - Not changed. A second row of sections would put a long wire on a
       tap between the rows, and the bias block standing in the row would
       lengthen an already 1.17 mm macro. The area and its share are
       stated.
     - the README's Macro table
   * - 34
     - The bias block's script copied the section's painting and
       placement procedures, and the macro's script some of them.
     - costs upkeep
     - The shared procedures moved into layout/draw.tcl, which the three
       scripts source. Every block's GDS is the same in geometry and
       labels before and after (XOR on the flattened top cells).
     - ``duplicates``; ``make layout`` and each drawn configuration's DRC
       and LVS
   * - 35
     - Two more configurations would have pushed CI past 30 minutes on 8
       cores if run after the cascade's, whose last runs leave cores idle,
       and the bias block's first extraction (345 devices, the tilt line
       in 288 pieces) made every cascade run a fifth to a third longer.
     - blocks landing
     - ``make check`` runs every configuration side by side and prints
       each one's output whole once all have finished. Each tilt-line
       segment is one snake resistor, so the extraction holds 66
       devices. Merging each
       burst's ac and transient into one ngspice run was tried and gave
       no time back (Design failures, "One ngspice run for the burst's ac
       and transient gave nothing back").
     - the CI run's wall time in the README
   * - 36
     - The qmode edge is not simulated on the drawn q-mode input: on its
       extraction the edge's transient fell to steps of a few nanoseconds
       and would not finish in 12 minutes at any corner, so the cascade's
       configuration simulates the input from its schematic. The drawn
       input coupled its own output lines to the Schmitt stage's sense
       node (12.1 fF from qhigh, 6.3 fF from qlow).
     - costs trust
     - The tracks are reordered so that sense runs beside quiet nets
       (1.4 fF and 0.2 fF left). The cause of the slow transient was not
       found (Design failures, "The qmode edge would not finish on the
       drawn q-mode input"), and the gap stays open.
     - q-mode input's DRC and LVS in the bias block's configuration; row
       macro_function with the pin low; row qmode_edge on the schematic
       input only
   * - 37
     - The documents gave the burst rows without their ramps, the q-mode
       trips without their conditions, and no order of reference and
       supply.
     - costs trust
     - README and datasheet now state each.
     - burst rows; scratch runs on the extracted macro
   * - 38
     - The datasheet's layout table gave the bias block as not drawn and
       the cascade as 0.103 mm2, under half the drawn macro.
     - costs trust
     - It gives each drawn block and the macro.
     - make views; GDS bounding boxes
