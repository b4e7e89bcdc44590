# hohtap

hohtap is an eight-section silicon-cochlea filter cascade on SKY130 (sky130A,
transistor level) for the always-on wake-on-sound front end of a
microcontroller. Each section is a subthreshold gm-C second-order low-pass
filter with a Q of 2.8. The natural frequency falls by 8^(1/7) from one
section to the next, from 4 kHz at tap 1 to 500 Hz at tap 8. The whole
cascade draws under 300 nA from 1.8 V.

A section follows the improved section of Watts, Kerns, Lyon and Mead
(Improved Implementation of the Silicon Cochlea, section IV). Both forward
amplifiers are source-degenerated wide-range OTAs with one diode per side, and
the feedback amplifier is a plain narrow OTA whose drains join the first
forward amplifier's. The forward range is about 2.06 times the feedback
range, well above the 1.23 that the large-signal stability bound needs, so a
Q above 2.63 holds for large inputs. A2 runs at a third of A1's current
(tau2 = 3 tau1), which needs a feedback gain of only 1.13 times A1's for
Q 2.8 and lowers the noise.

The section is drawn in three variants whose capacitance rises along the
cascade: hohtap_section_s12 (4.00 pF MIMs) serves sections 1 and 2,
hohtap_section_s34 (6.82 pF) sections 3 and 4, and hohtap_section_s58
(9.52 pF) sections 5 to 8. The noise that a section adds reaches tap 8 in
proportion to 1/C, while the current that holds its fn grows as C fn, so
the late sections, which carry most of the noise and the least current, get
the most capacitance. Each variant's bias units scale with its capacitors,
so fn follows the bias line alone. Q tapers from 2.8 in sections 1 and 2 to
2.5 in section 8 at tt, because the late sections' peaks set the noise gain
at tap 8 and the ring after a burst.

Q is set by geometry alone. The tails of A1 and A2 and the feedback
amplifier's bias in each variant are unstacked nfet_01v8_lvt units of one
length and nearly one width, in one model bin, every source on the section's
own vss and every unit under its own native cascode unit on vtau, so the
ratio of their currents does not move over the corners. The Q-mode pin qmode
is a logic input: low selects one Q device (Q 2.8), high selects a second,
wider device in its place for 4.8% more Q current (Q 3.5), through two nfet
switches in each section. One q-mode input for the whole cascade
takes the pin. It is a Schmitt stage whose every static path is starved to
under a nanoampere by devices on vtau1, and it drives full-swing qhigh and
qlow lines to every section's switches, so each switch is hard on or hard
off. A weak pull-down holds an open pin low. No analog voltage sets Q, so a
host ground that sits off hohtap's vss leaves Q where it is. Both
pair drains of every forward amplifier sit one native gate-source voltage
under its output, so the tap DC level does not follow vdd and a large swing
barely shifts it.

```
 qmode -->[ q-mode input ]--> qhigh, qlow (full swing, to every section)
             |              |                         |
 vin --->[ section 1 ]-->[ section 2 ]--> ... -->[ section 8 ]
             |    |         |    |                    |    |
          vtap1 iout1    vtap2 iout2               vtap8 iout8
             ^ vtau1        ^ vtau2                   ^ vtau8
             |              |                         |
 ibias -->[ bias: line ends set by a current-density ratio of 8,
            each driven by its own loop, res_high_po tilt line ]
```

## Commands

The main job, every sign-off check of the cascade on its drawn blocks:

    make signoff

The tests, which run the measurements' and views' own tests (pytest), draw
every block and the macro, write the macro's LEF abstract, and then run
`signoff run` on every configuration in signoff/, side by side, printing
each one's output once all have finished:

    make check

`.ci/run` installs what these need and calls `make check`. One bench at one
corner while designing: `make sim BENCH=ac CORNER=tt`. `make layout` draws
the three section variants, the bias block, the q-mode input and the macro
into build/layout/, `make views` writes the macro's LEF abstract into
build/views/, `make layout-png` the pictures in doc/, `make model` compiles the section model into
build/models/, and `make crossings` runs each block's shortest bench at the
crossings of the ranges (outside CI). `make records` runs the long records
with the section model into doc/records.rst (outside CI, about ten minutes).
`make noise-breakdown` prints each section's share of the noise at tap 8
(extracted sections) and each amplifier's (schematic) at ff_hot, outside CI.
`make datasheet` writes the tables and
curves of the datasheet, doc/datasheet.rst, from the last sign-off run in
build/signoff/.

The project needs `signoff`, the sign-off command installed on its machines,
together with ngspice, Magic, netgen, KLayout and OpenVAF, xschem, Icarus Verilog and Yosys for the views' test, the sky130A kit under
`$PDK_ROOT`, and Python 3 with numpy, scipy and matplotlib. signoff judges every locked row of the specification at the
typical, slow and fast corners, with 40 fixed-seed mismatch samples where
matching matters. The last line of its output is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in signoff/pending, which CI prints.

## Results

The cascade's figures below come from one run of
`signoff run signoff/hohtap.toml` in which every section and the bias
block are the extracted layouts of their cells (wiring capacitance from
Magic) and the q-mode input is its schematic with junction areas (see
Layout for why). The wires between blocks are not in that run. signoff's
own table calls these figures schematic, because the configuration is of
kind models. The macro row comes from `signoff run
signoff/hohtap_cascade.toml` on the whole extracted macro and the tilt row
from `signoff run signoff/hohtap_bias.toml` on the extracted bias block
alone. The model rows compare the cascade of eight Verilog-A section models
with the transistor cascade (see Model). The runs were those of the CI run
of `.ci/run` on a clean clone at commit b816a2c. The corners are tt (27 C,
1.8 V), ss_cold (0 C, 1.62 V, resistors and capacitors high) and ff_hot
(70 C, 1.98 V, resistors and capacitors low).

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| selectivity of the tap currents at 1.41 kHz (dB) | at least 20 | 33.0 | 39.3 | 26.3 | met |
| the same on the extracted macro (dB) | at least 20 | 33.0 | 39.4 | 26.3 | met |
| the same after power-up, 100 us and 10 ms ramps (dB) | at least 20 | 32.7 | 36.3 | 26.3 | met |
| ripple 20 to 25 cycles after a burst with 3-cycle raised-cosine ramps, worst section (mVpp) | at most 1 | 0.37 | 0.43 | 0.41 | met |
| the same ripple after a section-1 burst, 40 samples (mVpp) | at most 1 | 0.09 to 3.54 | 0.12 to 3.71 | 0.06 to 3.17 | missed (15, 16 and 12 samples over) |
| smallest vds of the pair devices, cascodes, bias units and equalisers, sections 1 to 3, section-1 burst (U_T) | at least 4 | | 1.07 | 0.92 | missed |
| smallest fn(k)/fn(k+1), worst of 40 samples | at least 1 | 1.288 | 1.283 | 1.268 | met |
| fn1, 40 samples (Hz) | 3000 to 5000 | 3620 to 4155 | 3284 to 3808 | 4014 to 4544 | met |
| fn8, 40 samples (Hz) | 300 to 700 | 484 to 512 | 432 to 459 | 546 to 574 | met |
| fn1 with ibias 5% low and high, 40 samples each (Hz) | 3000 to 5000 | 3444 to 4354 | 3125 to 3990 | 3818 to 4763 | met |
| fn8 with ibias 5% low and high, 40 samples each (Hz) | 300 to 700 | 461 to 537 | 411 to 482 | 519 to 602 | met |
| mean section Q, 40 samples | 2.38 to 3.22 | 2.65 | 2.57 | 2.75 | met |
| Q of sections 1 to 8, nominal devices | 2.38 to 3.22 | 2.81 to 2.50 | 2.67 to 2.47 | 3.01 to 2.53 | met |
| sigma of Q over mean, worst section | at most 0.12 | 0.074 | 0.077 | 0.069 | met |
| mean section Q, qmode at 0.3 vdd | 2.38 to 3.22 | 2.66 | 2.59 | 2.76 | met |
| mean section Q, qmode left open (100 GOhm to vdd) | 2.38 to 3.22 | 2.66 | 2.59 | 2.76 | met |
| taps 20 to 25 ms after a 10 ms qmode edge, rising and falling (mVpp) | at most 1 | 0.0002 | 0.0008 | 0.0001 | met |
| mean Q, host's ground 10 mV below and above vss | 2.38 to 3.22 | 2.66 | 2.59 | 2.76 | met |
| mean Q, 10 mVpp at 1 MHz on the host's ground (step fit) | 2.38 to 3.22 | 2.69 | 2.62 | 2.79 | met |
| ripple 20 to 25 cycles after a section-1 burst with 3-cycle raised-cosine ramps, host's ground 10 mV off and with the ripple (mVpp) | at most 1 | 0.37 to 0.40 | 0.41 to 0.45 | 0.40 to 0.41 | met |
| THD at tap 1, 60 mVpp at fn1 (%) | at most 5 | 2.65 | 2.66 | 2.59 | met |
| noise at tap 8, 100 Hz to 10 kHz (uVrms) | at most 500 | 399 | 348 | 474 | met |
| supply current (nA) | at most 300 | 276.4 | | | met |
| supply current, qmode at 0.3 and 0.7 vdd (nA) | at most 300 | 278.7, 281.9 | | | met |
| supply current, 40 samples (nA) | at most 300 | 267.2 to 289.7 | | | met |
| change of the supply current over its 2 ms record, 40 samples (nA) | at most 0.5 | 0.22 worst | | | met |
| linear range ratio, wide over narrow, both wide amplifiers | at least 1.23 | 2.06 | 2.08 | 2.05 | met |
| phase margin, worst of three loops (deg) | at least 60 | 66.3 | 68.6 | 62.7 | met |
| tap 8 DC shift from 1.62 to 1.98 V supply (mV) | at most 10 | 1.52 | 1.55 | 1.51 | met |
| gain from vdd ripple to tap 8, 100 Hz to 10 kHz (V/V) | at most 0.1 | 0.042 | 0.035 | 0.049 | met |
| tilt of the drawn bias block alone, tau unit current on vtau1 over vtau8 | 4.29 to 16.7 | 8.011 | 8.003 | 8.017 | met |
| model against transistors, tap 8 peak gain (dB) | at most 1.5 | 0.014 | 0.014 | 0.013 | met |
| model cascade's fn1 (Hz) | 3000 to 5000 | 3886 | 3536 | 4291 | met |
| model cascade's fn8 (Hz) | 300 to 700 | 500 | 448 | 562 | met |
| stretch: mean Q in the Q 3.5 mode (qmode at 0.7 vdd) | 2.975 to 4.025 | 3.47 | 3.36 | 3.63 | met |
| stretch: ripple 20 to 25 cycles after a burst with 3-cycle raised-cosine ramps in the Q 3.5 mode, nominal devices (mVpp) | at most 1 | 0.52 | 0.59 | 0.62 | met |

Every burst row applies 20 full cycles of 300 mVpp at the section's fn
with 3-cycle raised-cosine ramps outside them, and reads every tap from 20
to 25 cycles after the last full cycle (Design review, finding 1). The
figures hold for that burst only. The same 20 cycles switched on and off
abruptly at zero crossings, with no ramps, leave tap 8 over 1 mVpp in that
window at tt, ss_cold and ff_hot (scratch runs on the extracted macro, burst
at section 1's fn). That ring is the late sections' linear response to the
abrupt edges, not a limit cycle, and it falls under 1 mVpp one to two
cycles later.

The noise row is met in attempt 5, capacitance and Q by position (see the
design records). The 40-sample burst row and the headroom row, after three
recorded attempts each, are missed and stand in signoff/pending with their
records in the design records, so the run ends in SIGNOFF OPEN. With the
bias block extracted, the cascade's netlist draws its mismatch in another
order, so the 40 dies differ from the earlier runs' (15, 16 and 12 over
against 12, 14 and 8, worst 3.71 mVpp against 2.50). The three planted
circuit faults are caught, the switch fault on section 1 of the first
variant and the line-end fault, drawn in the bias block's layout too, on
model_fn_first. Each drawn variant, the bias block with the q-mode input,
and the macro pass their own configurations with SIGNOFF PASS (see
Layout). The datasheet, doc/datasheet.rst, holds the full table with each
row's run and source.

On three of the ac runs (ff_hot sample 27 with ibias nominal, sample 6
with ibias 5% low and sample 17 with ibias 5% high) and on the idle-current
run at tt with qmode at 0.7 vdd, gmin and source stepping fail and ngspice
falls back to a transient. The fixture runs that transient for 20 ms, so
it ends settled (see doc/failures.rst), and signoff notes each such run.
The idle current at ff_hot depends on which path finds the operating point,
by about 1%, which is not traced yet (see doc/failures.rst).

The stretch burst in the Q 3.5 mode is met on nominal devices only.
`make burst35-samples` (outside CI) runs the Q 3.5 burst at section 1 over
40 fixed-seed samples at each corner. Run at 59178aa (extracted sections),
it left 28, 30 and 25 of 40 samples over 1 mVpp at tt, ss_cold and ff_hot,
the worst 4.08, 3.53 and 4.93 mVpp, each from sample 23. The cause was
not traced on these dies. At Q 2.8 the same failure follows the DC shift
that a die's mismatch builds up in the first sections (see Burst over
mismatch, cause).

That CI run took 27 minutes 54 seconds on 8 cores, against an aim of 30.
`make check` runs the six configurations side by side. The cascade's spent
1414 s in its rows and 203 s in its faults; the bias block's, the macro's
and each variant's finished within the first two minutes, the macro's
slowest check being its DRC (93 s). The longest single runs were the
section-1 bursts under the 1 MHz ground ripple, 6.7 to 8.3 minutes each on
the fully loaded machine, which start first, and the Q fits under the same
ripple, 5.6 to 6.4 minutes (from the run folders' file times). A burst run
took 24 s and an ac run 7 s on average. The three earlier CI runs of the
section variants took 21 minutes 43 seconds to 27 minutes 15 seconds with
four configurations one after the other, so the time varies by a quarter
from run to run on this machine, and the margin to the 30 minutes is small.
Two CI runs on the way were stopped: one with the q-mode input extracted,
whose qmode edge runs had not finished after 12 minutes, and one with the
tilt line in 288 separate pieces, which was heading for about 33 minutes
(see Design failures). One ngspice run for a burst's ac analysis and
transient was tried and gave no time back.

## Interface

| port | condition |
|---|---|
| vdd | 1.62 to 1.98 V, 0 to 70 C |
| vss | hohtap's ground. The host's ground (the return of vin's source, of ibias and of the qmode level) may sit 10 mV above or below it and carry 10 mVpp at 1 MHz against it. |
| vin | 1.14 V common mode plus signal, from a source of 10 kOhm or less |
| ibias | PTAT reference current of 5 nA x T/300.15 K within 5%, drawn from vdd into the pin. The block holds the pin at least 0.75 V under vdd, so a source that gives nothing within 0.2 V of vdd serves. |
| qmode | CMOS logic level referred to the host's ground, from a driver of 1 kOhm or less: low (0.3 vdd or less) for Q 2.8, high (0.7 vdd or more) for Q 3.5. On the input's schematic with 50 fF on each line and 20 ms ramps, it switches between 0.44 and 0.60 vdd with 76 to 178 mV of hysteresis (design records, Q-mode input). On the drawn macro the input lags by milliseconds, so its trips move with the pin's slew rate. With 20 ms ramps at tt, ss_cold and ff_hot they fall outside 0.44 to 0.60 vdd with over 178 mV of hysteresis, and with 400 ms ramps at tt the hysteresis is under 76 mV (scratch runs on the extracted macro, qhigh read at vdd/2). The host must therefore drive the pin to the low and high levels above. A weak pull-down, which takes 0.09 to 0.22 nA from a host that holds the pin high, selects Q 2.8 when the pin is left open. |
| vtap1 to vtap8 | tap voltages, each loaded by the next section and at most 10 fF |
| iout1 to iout8 | tap current copies, into a diode-connected nfet_01v8 (W = L = 1 um) or a similar sink. Each is a quarter of its section's A2 mirror current, which scales with the variant's node capacitance, so for one swing at one fn taps 1 and 2 give 0.59 times and taps 5 to 8 1.39 times the current of taps 3 and 4. |

The ground bench runs the cascade with the host's ground 10 mV above and
below vss and with 10 mVpp at 1 MHz between them (rows ground_q,
ground_q_ripple, ground_burst and ground_burst_ripple). With the ripple, Q is
fitted to the taps' response to a 1 mV input step, because an ac analysis
cannot carry the ripple. The host's reference must be applied with the supply, because
while it is absent with vdd up the start-up path draws microamperes from
vdd, well over the specification's 300 nA. The cascade starts normally
once the reference arrives. With the reference applied, it starts from a
dead supply after supply ramps of 100 us and 10 ms (row startup).

## Cells

| cell | ports | contents |
|---|---|---|
| hohtap_ota_wide | inp inn out mir drainp drainn tail vdd vss | nfet_01v8_lvt pair, one diode per side, native drain equalisers, pfet_01v8_lvt mirror (W10/L16) self-cascoded by W20/L2 devices, start-up clamp |
| hohtap_ota_narrow | inp inn drainp drainn tail vss | nfet_01v8_lvt pair on a wide OTA's equalised drains |
| hohtap_tap | mir iout vdd | scaled unidirectional current copy |
| hohtap_bias | ibias vtau1 ... vtau8 vdd vss | line-end replicas under the section's native cascode, self-cascoded 1:8 mirror, line-end drivers, start-up from vdd, tilt line of seven res_high_po segments with a dummy segment at each end |
| hohtap_qmode | qmode vtau qhigh qlow vdd vss | Schmitt stage starved from vtau (a pull-down leg of two gate-source drops, a pull-up leg of four long pfets, a keeper from qhigh for the hysteresis), starved drivers of qhigh and qlow, pull-down on the pin |
| hohtap_section_s12 | vin vout iout vtau qhigh qlow vdd vss | section for positions 1 and 2: A1 and A3 on one pair of drains, A2, the bias group (four tau1 units, one tau2 device, one common Q unit, xqa for Q 2.8 and xqb for Q 3.5, all L = 20 um) under seven native cascode units, the q-mode switches on qlow and qhigh, two 4.00 pF cap_mim_m3_1, tap copy |
| hohtap_section_s34 | vin vout iout vtau qhigh qlow vdd vss | section for positions 3 and 4: as s12 with six tau1 units, two tau2 units and two common Q units at L = 10 um under eleven cascode units, and two 6.82 pF MIMs |
| hohtap_section_s58 | vin vout iout vtau qhigh qlow vdd vss | section for positions 5 to 8: as s12 with eight tau1 units, three tau2 units and three common Q units at L = 10 um under fifteen cascode units, and two 9.52 pF MIMs |
| hohtap_cascade | vin qmode ibias vtap1 ... vtap8 iout1 ... iout8 vdd vss | bias, q-mode input on vtau1 and eight sections (s12, s12, s34, s34, s58, s58, s58, s58) |

## Design records

These runs were made outside CI. Each names its run and netlist. The VCM,
swing, DC shift, supply, bias block and noise attempts 1 to 3 entries were
made on the first design of the section and were not rerun on the second.

- VCM. A DC sweep of the input common mode of a wide-OTA follower with A1's
  tail group at ss, 0 C and 1.62 V (a scratch deck on the schematic) kept the
  tail current within 3% of its value at 1.14 V and the follower's error
  under 10 mV from 0.845 to 1.490 V at section 1's current (30.9 nA), 0.755
  to 1.530 V at section 6's and 0.715 to 1.545 V at section 8's. At tt and
  1.8 V the section 1 window is 0.745 to 1.700 V. VCM stays at 1.14 V. The
  tail's native cascode raised the floor of the window by about 0.1 V over
  the first cut's.
- Swing against the window. Under the burst at section 8's fn at ss_cold,
  the widest v1 swing is 0.884 to 1.389 V (section 6), inside section 6's
  window by 0.13 V at the bottom (burst bench in the sign-off run, extracted
  sections).
- DC shift under a large swing. During the burst at section 1's fn at
  ff_hot, the mean of taps 1, 2 and 3 rose by 0.87, 1.96 and 2.25 mV over
  their level before it, against 1.23, 2.65 and 3.24 mV for the first cut
  (burst bench at ff_hot, section 1; the first cut rerun from its own commit
  on its schematic). Sections 1 to 3 add 0.87, 1.09 and 0.29 mV, against
  1.23, 1.42 and 0.59 mV.
- Headroom under the burst. The burst bench prints the smallest
  drain-source voltage over the whole record of every tail cascode, bias
  unit, pair device of A1, A2 and A3 and mirror-side equaliser of sections 1
  to 3, leaving out diode-connected devices, and the project row
  burst_headroom holds the smallest of them to 4 U_T at the corner's own
  temperature (94 mV at 0 C, 118 mV at 70 C) during the section-1 burst at
  ss_cold and ff_hot. The attempts below were made while the row read the
  cascodes, bias units and equalisers alone. The table gives section 1 at
  ss_cold (`signoff sim signoff/hohtap.toml burst --corner ss_cold
  --schematic --samples 0 --at section=1` and the same bench on scratch
  copies).

  | device | first design (W10/L4 cascodes) | L = 20 units, W0.5/L12 cascode units | as built (L = 10 units, W0.6/L12 cascode units, mirrors W10/L16) |
  |---|---|---|---|
  | xcas1 (tail1 - bias1) | 23 | 103 | 106 |
  | bias1, biasq | 193, 226 | 113, 113 | 111, 112 |
  | xa1 xep | 15 | 16 | 30 |

  (smallest vds in mV). Attempt 1 replaced the three W10/L4 natives by one
  narrow native unit over each bias unit, which sets every bias drain about
  95 mV lower and equal within 1 mV, because each unit carries one bias
  unit's current. Attempt 2 sized A1's equalisers: W2/L8 gave the equaliser
  59 mV, the pair device under it 5 mV and the burst 1.07 mVpp, and W1/L8
  gave 100 mV, 1 mV and 2.46 mVpp, because the equaliser and the pair
  device share the voltage from the mirror's gate to the pair's source,
  163 mV near the input's peak at 1.62 V. Attempt 3 lowered the mirror's
  vsg: twice the width (as built) gave the equaliser 30 mV and four times
  59 mV, with the pair unchanged. Every tail cascode and bias unit now
  holds 4 U_T, and A1's mirror-side equaliser does not. The row stays in
  signoff/pending. It needs about 60 mV less mirror vsg. Four times the
  mirror width raised Q through the mirror's pole, so the tau units had to
  widen by 7% to hold the mean Q, and Q then fell from 3.08 in section 1 to
  2.48 in section 8 at ff_hot and to a mean of 2.55 at ss_cold (scratch
  copy, schematic).
  With every pair device probed, the same design reads 26.3 mV (1.11 U_T) at
  ss_cold and 28.4 mV (0.96 U_T) at ff_hot, from A2's xmp in section 1 near
  the input's peak. At ss_cold A3's xmn follows at 28.2 mV, A1's xep at
  30.1 mV, A3's xmp at 36.4 mV and A1's xmp at 38.1 mV, while the tail
  cascodes keep 105 mV and the bias units 111 mV; at ff_hot the bias units
  keep 128 mV (`signoff sim signoff/hohtap.toml burst --corner C
  --samples 0 --at section=1`, extracted section, before the q-mode input
  was added, which changes no device of the signal path). The three
  attempts stand and no fourth was made, so the row stays in
  signoff/pending.
- Q-mode input. A scratch testbench swept the pin of hohtap_qmode
  (schematic) from 0 to 0.3, 0.7 and 1 vdd and back with 20 ms ramps and
  holds, with eight sections' switch gates and 50 fF on each line, and took
  each trip where qhigh crosses vdd/2. Nominal devices:

  | corner | rising trip | falling trip | hysteresis | supply at 0.3 / 0.7 vdd | peak on the slow edge | pin current, host high |
  |---|---|---|---|---|---|---|
  | tt | 0.523 vdd | 0.470 vdd | 95 mV | 0.16 / 0.13 nA | 1.8 nA | 0.15 nA |
  | ss_cold | 0.557 vdd | 0.447 vdd | 178 mV | 0.09 / 0.08 nA | 0.6 nA | 0.09 nA |
  | ff_hot | 0.593 vdd | 0.532 vdd | 121 mV | 0.60 / 0.24 nA | 2.9 nA | 0.22 nA |

  Over 12 fixed-seed samples at each corner the trips stayed within 0.442
  and 0.600 vdd, the hysteresis was at least 76 mV, the supply at 0.3 vdd
  at most 0.66 nA and the peak on the slow edge at most 3.2 nA. qhigh and
  qlow sit within 0.4 mV of the rails. With the pin open and only 100 GOhm
  to vdd, the operating point puts it at 4 to 7 mV. The cell takes its bias
  from vtau1, where its 44 um2 of gate is a twentieth of a section's load,
  because vtau8 would need eight times the area and line end 8 is the slow
  one to settle. The loop bench does not include that load.
- Supply and tap 8 level. The supply bench (sign-off run) puts tap 8 within
  7.2 mV of vin at 1.62 and 1.98 V at every corner, and moves it by 1.66 to
  1.83 mV over that supply range, where the first cut moved it by about
  120 mV. A small ripple on vdd reaches tap 8 with a gain of 0.003 to 0.007
  at 100 Hz and at most 0.054 over the band. The twelve-sample DC mismatch
  record of the tap 8 offset (57.1 mV mean, 9.3 mV sigma) is the first
  cut's and was not rerun.
- Noise, attempt 1 of 3, the first cut. With C1 = C2 = 7 pF and 295.0 nA of
  supply current at tt, the noise at tap 8 was 587 uV at tt, 518 uV at
  ss_cold and 669 uV at ff_hot (sign-off run, schematic).
- Noise, attempt 2 of 3. Q set by the bias group's geometry with vq at vss,
  tau2 = 2 tau1, drain equalisers, a narrow pair of W10/L2, mirrors of
  W10/L16 and the bias block at half its current gave 491 uV at tt, 402 uV at
  ss_cold and 627 uV at ff_hot with 284.6 nA at tt (`signoff sim` noise and
  idd, schematic sections). A per-device .noise breakdown at ff_hot gave A1
  52%, A3 34% and A2 14% of the power, nearly all of it shot noise of the
  channels, and sections 3 to 7 about 70% of it. The bias block's share was
  0.3%.
- Noise, attempt 3 of 3. Mirrors of W5/L16, which cut the pole that raises Q
  at ff_hot, lowered the mean Q at ff_hot from 2.99 to 2.86 and gave
  473 uV, 393 uV and 596 uV at tt, ss_cold and ff_hot with 287.7 nA
  (`signoff sim`, extracted sections, 7 pF). That version missed fn1 at the
  low ibias end at ss_cold (2939 Hz), because the extraction adds about
  0.35 pF to each capacitor node, so the MIMs were trimmed to 6.6 pF and Q
  retuned: 503 uV, 417 uV and 635 uV in the sign-off run with 288.1 nA.
  Noise power at a fixed fn and Q falls as the capacitance, and the current
  that keeps fn rises with it, so 500 uV at ff_hot needs about 1.6 times the
  core's 240 nA, which the 300 nA supply row does not leave. The row stays
  unmet with its best figure of 596 uV (attempt 3 at 7 pF).
- Noise, attempt 4, the second design. tau2 = 3 tau1 with 6.05 pF MIMs,
  every bias device an unstacked unit of one length, mirrors self-cascoded
  by W20/L2 devices at twice the width, and the mean Q lowered to 2.70 at tt
  gave 438 uV at tt, 378 uV at ss_cold and 522 uV at ff_hot with 276.2 nA
  at tt (sign-off run, extracted sections). On the way, the second design
  at a mean Q of 2.85 gave 502, 440 and 591 uV with 275.1 nA, and at 2.74
  470, 410 and 557 uV with 279.3 nA (`signoff sim` noise and idd, schematic
  sections without the extraction's wiring). The row stays missed by 4% at
  ff_hot, the best figure so far. Capacitance by position is not built.
- Noise, attempt 5, capacitance and Q by position. The per-device
  breakdown of .noise at ff_hot on attempt 4 (`make noise-breakdown`,
  extracted sections) gave sections 1 to 8 8.9, 11.2, 13.9, 16.3, 17.4,
  15.6, 10.6 and 5.5% of the noise power at tap 8, and the bias block
  0.7%. At a fixed sum of C fn (the core current), the sum of w_k/C_k is
  least for C_k in proportion to sqrt(w_k/fn_k), which over three groups of
  positions (1 and 2, 3 and 4, 5 to 8) gives 0.68, 1.12 and 1.54 times
  attempt 4's node capacitance and about 6% less rms noise. The three drawn
  variants take 4.00, 6.82 and 9.52 pF MIMs, to which the extraction adds
  0.23, 0.35 and 0.47 pF, with four, six and eight tau1 units, so each
  variant's tau current follows its capacitance and fn follows the bias
  line alone. Each variant's Q devices set its own Q, which tapers from
  2.81 in section 1 to 2.50 in section 8 at tt. The noise came to 399 uV
  at tt, 348 uV at ss_cold and 474 uV at ff_hot with 276.4 nA at tt and
  at most 289.8 nA over 40 samples (CI run at 14868f9, extracted
  variants), so the row is met, and the worst section-1 burst sample went
  from 3.39 to 2.50 mVpp. The breakdown at ff_hot moved to
  14.4, 18.3, 13.8, 16.3, 12.9, 11.6, 7.9 and 4.2%, with A1 56%, A3 33%
  and A2 10% of it on the schematic. Section 1's Q hardly reaches tap 8:
  lowering it from 3.26 to 3.02 at ff_hot moved the noise from 473.6 to
  473.0 uV, because the first sections' noise passes the cascade only below
  fn8, where no section peaks. The first sizing of the first variant, four
  L = 10 tau1 units, left sigma(Q)/Q of section 2 at 0.110 over 40 samples
  at tt, with two dies at Q 3.65 and 3.95, and its units were made L = 20
  at twice the width (0.042). The variants' burst is in Burst over
  mismatch, attempts.
- Q over the corners, second design. With every bias device a unit of
  nearly one width and one length, the Q-to-tau1 current ratio moved by
  0.1% from ss_cold to ff_hot (operating points, schematic), and the mean Q
  rises from ss_cold to ff_hot, mostly through the mirror's pole. The
  rise is largest in the first variant (2.67 to 3.01 in section 1,
  extracted), whose smaller capacitors put the mirror's pole nearest fn.
  The Q devices of a variant are within 6% of its tau1 units' width,
  because a device of 14.5 um carries 2.3% more current density than one
  of 7.31 um at ss and 0 C and 0.5% more at ff and 70 C (operating points,
  L = 10 um), a drift that would move Q by several percent over the
  corners.
- Burst over mismatch, cause. On 12 fixed-seed samples of the section-1
  burst at ff_hot (`signoff sim signoff/hohtap.toml burst --corner ff_hot
  --schematic --samples 12 --at section=1`), the ripple is always at tap 8
  and follows the DC shift of taps 2 to 4 over the burst (mean over burst
  cycles 13 to 23 less the level before it, correlation 0.69 with tap 3's).
  The nominal die shifts taps 1 to 4 by +3.6, +1.1, +2.0 and +2.4 mV (first
  sizing, mean Q 2.89 at ff_hot), and the failing dies by +4 to +7 mV. The
  late sections' Q of the same die multiplies it: in one trial the die with
  q8 of 2.64 left 2.27 mVpp with less shift than the die with q8 of 2.49,
  which left 1.36 mVpp (q8 fitted from an ac run on each die).
  Scratch copies of the nominal die showed the shift's dependences. Without
  the mirror self-cascodes it doubled (+7 mV), with W20/L2 self-cascodes in
  place of W5/L0.5 it fell by a quarter, a narrow pair of four times the
  width did nothing, and a forward pair of twice the width against the
  same diodes turned it negative (-0.8 mV at tap 3) while twice the diode
  width doubled it.
- Burst over mismatch, attempts. The same 12 samples at ff_hot,
  schematic, gave for each design the count over 1 mVpp and the worst:

  | attempt | design | over 1 mVpp | worst (mVpp) |
  |---|---|---|---|
  | 1 | second design as first sized (mean Q 2.89 at ff_hot) | 7 | 2.78 |
  | 2 | W20/L2 mirror self-cascodes, mean Q 2.74 at ff_hot | 5 | 2.27 |
  | 3 | mirrors at twice the width, tau units 3% wider, cascode units, mean Q 2.72 | 7 | 1.67 |

  Tried on the way and not kept: bias units of 1.41 times the width (5,
  2.27), a forward pair of twice the width (5, 1.61), which centres the
  shift but costs about 20 mV of the equaliser's headroom, and mirrors of
  four times the width (5, 1.51), which needed 7% wider tau units and left
  the mean Q at 2.55 at ss_cold. The seed draws move when the device count
  changes, so the counts are noisy. The sign-off run on the extracted
  sections, with 40 samples, leaves 10, 7 and 12 samples over 1 mVpp at tt,
  ss_cold and ff_hot, the worst 2.30, 2.16 and 2.44 mVpp, against 0.44,
  0.32 and 0.62 mVpp on nominal devices. The row stays open in
  signoff/pending. The shift comes from the mismatch of the mirrors' long
  devices and the source diodes, which area cuts only as its square root,
  and a lower Q in the late sections needs a Q taper that one drawn section
  cannot give.
  The section variants changed the row as follows (`signoff sim
  signoff/hohtap.toml burst --corner tt,ss_cold,ff_hot --samples 40 --at
  section=1`, extracted variants, the same seeds for both sizings):

  | design | nominal, tt / ss_cold / ff_hot (mVpp) | over 1 mVpp of 40, tt / ss_cold / ff_hot | worst (mVpp) |
  |---|---|---|---|
  | attempt 3 (CI run at 73da7f0) | 0.44 / 0.32 / 0.61 | 13 / 11 / 14 | 3.39 |
  | variants, source diodes of the pair's width | 0.64 / 0.77 / 0.61 | 16 / 20 / 14 | 2.59 |
  | variants, first variant's diodes at three fifths of the pair's width | 0.37 / 0.43 / 0.43 | 12 / 14 / 8 | 2.50 |

  In the first sizing, section 1 itself shifted by 1.78 mV at tt under its
  burst, against 1.22 mV in attempt 3, and taps 1 to 4 by 2.76 mV against
  2.13 mV. Scratch copies on the schematic placed the cause in the first
  variant's smaller capacitors and currents: the s34 variant at positions
  1 and 2 shifted section 1 by 0.68 mV, a Q of 2.61 in place of 2.85 left
  the shift as it was, and a mirror of half the width raised it. Narrower
  source diodes in the first variant's wide amplifiers (W12 in place of
  W20, hohtap_ota_wide_s12) bring section 1's shift to 1.00 mV and raise
  its Q, which its Q devices take back. The row stays open.
- Crossings. `make crossings` ran func, range, loop, startup and ac at ff,
  70 C and 1.62 V with resistors and capacitors low, at ss, 0 C and 1.62 V
  with them low, and at ff, 70 C and 1.98 V with them high (extracted
  sections, schematic bias block, nominal devices), on the second design.
  Every row held: selectivity 26.3, 27.2 and 40.0 dB, range ratio 2.05 to
  2.08, phase margin 63.4 degrees or more, startup 26.3 dB or more after
  both ramps, mean Q 2.81, 2.83 and 2.61, fn1 4349, 4258 and 3523 Hz, fn8
  566, 559 and 457 Hz.
- Bias block. The block alone (scratch operating points, schematic) draws 22.6 nA at tt with the reference (20.0 nA at
  ss_cold, 26.7 nA at ff_hot), from an operating point of the block alone
  with three tau units on every tap. A tau unit under the section's native
  cascode carries 4.75, 4.68 and 4.83 times ibias on vtau1 at tt, ss_cold
  and ff_hot, and 7.93, 7.87 and 8.01 times its vtau8 current, where the
  first cut's block gave 4.57, 4.35 and 4.82 and 7.99, 7.34 and 8.66. The
  residual spread comes from the two-device line-end replicas and from
  xend8's width. The line ends hold their voltage within 0.2 kOhm while
  line end 1 sources or line end 8 sinks 14 nA more, and each can take the
  other direction only up to the line current (about 6 nA, 5.4 nA at
  ss_cold). Without its start-up devices the block stays off at every
  corner after a 100 us ramp, and with them it starts at every corner
  after 100 us and 10 ms ramps. Leakage from the start-up devices once up
  is under 3 pA at ff_hot.
  Line end 8's compensation was later returned to vdd for supply rejection
  (see doc/failures.rst), which left the block's current unchanged.

## Model

models/hohtap_section.va is a Verilog-A model of one section, compiled by
OpenVAF. Its state is the two node voltages v1 and vout and one lag state
for each amplifier:

    lag1 dy1/dt + y1 = tanh((vin - v1) / vl1)
    lag2 dy2/dt + y2 = tanh((v1 - vout) / vl2)
    lagq dyq/dt + yq = tanh((v1 - vout) / vlq)
    c1 dv1/dt   = i1 y1 + iq yq - go1 (v1 - vcm) + input coupling
    c2 dvout/dt = i2 y2 - go2 (vout - vcm) + input coupling
    iout        = tap_ratio i2 (1 + y2) / 2

The input carries cin to ground, cin1 to v1 and cin2 to vout. The
saturation currents set each amplifier's large-signal limit, the linear
ranges (saturation current over the gm at balance) its small-signal gm, and
the output conductances go1 and go2 the section's DC gain. The lags stand
for the mirror and equaliser nodes, whose phase of one to two degrees at fn
moves Q by several percent, because a section's damping is the difference of
two nearly equal terms.

No parameter is stored. The model bench (`python3 -m hohtap.model`, a
command bench of the cascade's configuration) runs at the corner that
signoff gives it:

1. the transistor cascade, for its tap responses and for each section's
   vtau, input, v1 and output levels at its operating point;
2. block runs of the extracted section, eight at once, each at its own
   cascade levels with v1 and vout held by sources: DC sweeps of vin and of
   vout give the saturation currents (a tanh with a linear term fitted by
   scipy), and three ac runs, one node driven at a time, give the
   admittances from which the gms, the lags at each section's fn, the node
   and input capacitances and the output conductances follow; the tap's
   DC current gives tap_ratio;
3. a cascade of eight model sections with those parameters, in ac.

It prints model.gain_err_db, the magnitude of the difference between the
last tap's peak gain in the model cascade and in the transistor cascade, the
model cascade's fn1, fn8 and mean Q, and writes the parameters into
parameters.csv in its run folder. The row model_agreement holds the first to
1.5 dB, and the project's rows model_fn_first and model_fn_last hold the
model's fn1 and fn8 to the specification's windows.

| corner | tap 8 peak, transistors (dB) | tap 8 peak, model (dB) | difference (dB) |
|---|---|---|---|
| tt | 19.777 | 19.763 | 0.015 |
| ss_cold | 19.589 | 19.574 | 0.014 |
| ff_hot | 20.014 | 20.001 | 0.013 |

The figures come from the model bench in the sign-off run (extracted
section variants, schematic bias block and q-mode input) of the CI run at
14868f9. Each position's block runs use the variant that the cascade
places there. The circuit fault
tests/faults/line_end_units_dropped.patch drops two of line end 8's six
units, which raises every saturation current that the model takes by half
and moves the model's fn1 out of its window, so the row model_fn_first
fails.

The records too long for CI use this model. They were made by `make records`
on the first design (commit a851c29) and were not rerun on the second: THD and compression against
input level at every tap's peak, with the dynamic range against the
transistors' noise, and every tap's envelope under a one-second chirp and a
generated speech-like input. doc/records.rst holds them, each with its run,
its corner and a spot check on the transistor cascade. Taps 3 to 8 reach
1 dB of compression at 2.85 to 4.21 mVpp of input, because the narrow feedback
amplifier limits first and its loss of gain lowers Q, which gives dynamic
ranges of 24.8 to 40.4 dB over taps and corners. The model reads tap 1's gain
within 0.1 dB of the transistors and its THD at 60 mVpp 0.19 to 0.24 points
low.

## Layout

![drawn section variants](doc/section_variants.png)

The section is drawn in three variants by one Magic script,
layout/hohtap_section.tcl, from the kit's device generators, and
`make layout` writes build/layout/hohtap_section_s12.gds, _s34.gds and
_s58.gds, running Magic once for each with HOHTAP_VARIANT naming it. The
sizes common to every variant (amplifiers, mirrors, tap copy, switches,
cascode unit, dummies) stand in one table at the top of the script, and
each variant has its own table of bias units, source diodes and
capacitors, with its bias rows and cascode rows. The section's, the bias
block's and the macro's scripts share their painting and placement
procedures, which layout/draw.tcl holds.

| variant | positions | size (um) | area (um2) | MIMs (um) | bias units | cascode units |
|---|---|---|---|---|---|---|
| hohtap_section_s12 | 1, 2 | 117.71 x 104.51 | 12302 | 44.7 x 44.7 | 8, L = 20 um | 7 |
| hohtap_section_s34 | 3, 4 | 125.02 x 84.31 | 10540 | 58.4 x 58.4 | 12, L = 10 um | 11 |
| hohtap_section_s58 | 5 to 8 | 146.22 x 85.31 | 12474 | 69.0 x 69.0 | 16, L = 10 um | 15 |

The two MIM capacitors face each other across a 4.5 um gap where their top
plates come down to the wiring, and cover the mirror, amplifier and cascode
rows. The devices stand in seven rows.

| row | devices, left to right |
|---|---|
| mirrors (top) | A1's mirror (xmdc, xmd, xmo, xmoc), A2's mirror in the same order, tap copy |
| amplifiers | A1's diode, pair and diode (two fingers each), A3's pair, both start-up clamps, the four equalisers (A1's xep and xen, A2's xen and xep), A2's diode, pair and diode |
| cascodes, upper | the Q stack's units, then A2's, set in by half a unit |
| cascodes, lower | A1's units |
| bias, three rows | the bias group in common centroid, with a dummy at each end of a row and the q-mode switches at the right of the middle row |

| variant | lower bias row | middle bias row | upper bias row |
|---|---|---|---|
| s12 | tau1, qc, tau1 | qa, tau2, qb | tau1, spare, tau1 |
| s34 | tau1, qc, tau2, tau1 | tau1, qa, qb, tau1 | tau1, tau2, qc, tau1 |
| s58 | tau1, tau2, tau1, spare, qc, tau1 | tau1, qc, qa, qb, tau2, tau1 | tau1, qc, spare, tau1, tau2, tau1 |

In s34 each of the tau1, tau2 and qc groups is point-symmetric about the
middle of the centre row, and xqa and xqb, which are never on together,
straddle that point. In s12 the four tau1 units stand at the corners, qc
in the middle of the lower row and tau2 between xqa and xqb. In s58 the
lower and upper rows are point-symmetric, and the third qc and tau2 units
stand in the middle row beside xqa and xqb. The rows have one length in each variant, because
the middle and upper rows drop into one channel, and a spare at the units'
length fills an empty slot with every terminal on vss. The dummies at the
row ends have a 4 um gate with gate, source and drain on vss. The natives
of a row stand 0.1 um apart because their n tip implants need 0.7 um of
space. The cascode units (W = 0.6 um, L = 12 um) form one block of two
abutted rows in one thick-oxide region, the four equalisers a second one
in the amplifier row. Neighbouring devices share their guard rings.

The wiring runs in metal1 tracks in the channels between the rows, reached
from each device by metal2. The lower cascode row drops into the channel
over the upper bias row and the upper one into the channel under the
amplifier row. The bias channels and both cascode channels are joined by
metal2 risers at the left edge, and tail1 by one riser at the left end of
the cascode block. Metal3 and above are left to the capacitors, whose bottom
plates are on vss and reach it at their outer edges.

| port | track |
|---|---|
| vin, vtau | metal1, channel under the amplifier row, left edge |
| vout | metal1, channel over the amplifier row, right edge |
| iout | metal1, over the mirror row, right edge |
| qhigh, qlow | metal1, channel over the middle bias row, right edge |
| vdd | metal1 rail on the mirror row's outer guard ring, full width |
| vss | metal1 rail on the lower bias row's outer guard ring, full width |

A change of size is made in the tables, followed by `make layout` and
`signoff run signoff/hohtap_section_sNN.toml`. The script stops if two nets
that share a track's height would meet along it, or if a variant's bias
rows differ in length. LVS names the extracted nets after the schematic,
so benches probe inner nets such as v(xdut.xs1.tail1) on the drawn
variants too.

Each variant has its own configuration of kind analog,
signoff/hohtap_section_s12.toml, _s34.toml and _s58.toml, which includes
the locked section limits and runs DRC, LVS against the variant's schematic
and its children's, extraction of wiring capacitance, and the section
bench on the extracted netlist. The bench biases vtau with a PTAT current
of 6.37 nA x T/300.15 K x 8^(-(k-1)/7) into one tau unit (W = 7.31 um,
L = 10 um) under the section's native cascode, where k is the first
cascade position that the variant serves (served = 1) or the last
(served = 2), which the configuration gives in its own include
(benches/section_served_s12.spi and the others). A section at the same
bias, itself driven through 10 kOhm from the 1.14 V common mode, drives the
section under test, a third section loads it, and qhigh and qlow are held
at vss and vdd through 1 kOhm each. A second-order fit of vout over vin
gives Q and fn. signoff finds the cell that a configuration simulates only
among the deck's own instances, so the deck drives a chain of each
variant on its own bias and writes the one that its configuration names.

| variant | corner | first position | Q, extracted | last position | Q, extracted |
|---|---|---|---|---|---|
| s12 | tt | 1 | 2.755 | 2 | 2.708 |
| s12 | ss_cold | 1 | 2.622 | 2 | 2.588 |
| s12 | ff_hot | 1 | 2.944 | 2 | 2.878 |
| s34 | tt | 3 | 2.706 | 4 | 2.687 |
| s34 | ss_cold | 3 | 2.631 | 4 | 2.619 |
| s34 | ff_hot | 3 | 2.807 | 4 | 2.780 |
| s58 | tt | 5 | 2.556 | 8 | 2.524 |
| s58 | ss_cold | 5 | 2.519 | 8 | 2.497 |
| s58 | ff_hot | 5 | 2.607 | 8 | 2.564 |

The figures come from the three variant configurations in the CI run at
b816a2c (the same to the table's last digit as at 14868f9), each ending in SIGNOFF PASS (DRC clean in KLayout's and Magic's
rules, LVS matched). Every value lies within the 2.38 to 3.22 of the
section_q row; the lowest, 2.497 for s58 at ss_cold and position 8, is
0.12 above the floor, and the highest, 2.944 for s12 at ff_hot, 0.28 under
the ceiling. The bench's lone section reads a little lower than the same
position in the cascade (2.755 against 2.814 for section 1 at tt). The
bench drives it from a section at its own bias and loads it with another,
where the cascade drives section 1 from vin; the difference was not
traced further.

The layout fault (tests/faults/q_stack_wrong_track.patch) drops the drain
of xqa onto the tau1 track in the middle bias channel of every variant,
and LVS catches it in s58's configuration.

### Bias block and q-mode input

![drawn bias block and q-mode input](doc/bias_blocks.png)

layout/hohtap_bias.tcl draws both cells in the section's manner, one at a
time as HOHTAP_BLOCK names it: every size in one table at the top, each
device from the kit's generator, rows of abutted devices with metal1 tracks
in the channels between them, reached by metal2.

| cell | size (um) | area (um2) | devices |
|---|---|---|---|
| hohtap_bias | 362.07 x 77.37 | 28013 | 58 |
| hohtap_qmode | 103.98 x 27.62 | 2872 | 25 |

The tilt line fills the left of the bias block as a row of nine snakes
from the kit's res_high_po generator, each 32 pieces (W = 0.35 um, L =
57.5 um) bent into one device, so the extraction gives one resistor of
L = 1839.9 um for each L = 1840 um segment of the schematic. The seven
segments stand in series in the middle, each one's right contact joined to
the next one's left across their shared guard ring, and a dummy segment at
each end has both contacts on vss, so the first and last working segments
see the same neighbours as the rest. vtau1 to vtau8 leave the line at the
joints and run straight up to the top edge.

The devices stand in a column to the right of the line.

| rows, bottom to top | devices |
|---|---|
| replicas, lower | dummy, xend8_1, xcopy, xend8_2, xend8_3, dummy |
| cascodes | the natives of the replicas, in the replicas' columns |
| replicas, upper | dummy, xend8_4, xend8_5, xend1, xend8_6, dummy, then xzero1 and xfollow1 |
| sink | xsinkdiode, xsink1 to xsink4, xstart_reset |
| mirror, three rows | xinvert8, xmirror1 to 3, xstart_sense; xmirror4, xmirror_ref, xmirror5 between dummies; xmirror6 to 8 between dummies |
| self-cascodes | xmirror1c to 4c, xmirror_refc, xmirror5c to 8c, xzero8, xstart |
| capacitors | xcomp1, xcomp8 and xstart_hold over the mirrors |

The six line-end units, xcopy and xend1 share one geometry family and stand
in two rows in common centroid, with xcopy and xend1 point-symmetric about
the centre. The eight mirror units stand three by three about xmirror_ref.
xcomp8's bottom plate sits on ibias, the dominant node, because its plate
parasitic on comp8 shunts xzero8 and cost line end 8 about 1 degree of
phase margin the other way round. The q-mode input stands in four rows:
the sinks on vtau, the switches with the pull-down leg's drops, the
pull-up leg's four long pfets, and the mirror with the sources and the
drivers.

Every port is a metal2 stub at the cell's edge: vtau1 to vtau8 on the bias
block's top edge and ibias, vdd and vss on its bottom edge; vtau, qhigh and
qlow on the q-mode input's top edge and qmode, vdd and vss on its bottom
edge. The schematic lost its estimated wire loads, which the extraction
replaces, and gained the two dummy segments.

signoff/hohtap_bias.toml (kind analog) runs DRC, LVS and extraction on both
cells and the locked bias_tilt row on the bias block alone. Its bench
(benches/bias.sp) loads each line end with the section that the cascade
puts there (eight schematic sections chained as in the cascade, and the
q-mode input on vtau1), draws ibias from the host's PTAT source with its
0.2 V compliance, and measures the current of one tau unit (W = 7.31 um,
L = 10 um) under the section's native cascode on vtau1 over that of one on
vtau8. The layout fault tests/faults/bias_replica_wrong_track.patch drops
xcopy's drain on the neighbouring drain8 track, so the 1:8 mirror loses its
reference, and LVS catches it. signoff/hohtap.toml lists the bias block
with its layout, so every cascade row runs on its extraction. The q-mode
input stays a schematic there: on its extraction the qmode edge's transient
fell to steps of a few nanoseconds as qhigh rose and would not finish in 12
minutes at any corner, and the cause was not found (see Design failures).
Its tracks keep the Schmitt stage's sense node beside quiet nets, which
took the coupling from qhigh to sense from 12.1 fF to 1.4 fF. The drawn
input is checked by its own DRC, LVS and extraction and runs, with the pin
held low, in the extracted macro.

### Macro

![drawn macro](doc/hohtap_cascade.png)

layout/hohtap_cascade.tcl places the drawn blocks in a fixed floorplan and
wires them with its own straight wires. The eight sections stand in one
row from vin on the left to tap 8 on the right, in the cascade's order of
variants (s12, s12, s34, s34, s58, s58, s58, s58), their bottom edges in
line. The bias block and the q-mode input stand under sections 1 to 4,
and a channel of metal3 tracks between them and the row carries vtau1 to
vtau8, qhigh and qlow along the macro. A gap before every section and
after the last (6.6 um before section 1, 10.2 um between sections) holds
metal2 columns at a 1.2 um pitch: the tap from one section's
vout to the next one's vin and up to the top edge, the tap current up to
the top edge, qhigh and qlow and the next section's vtau down to their
tracks, and a vdd and a vss strap. Each section's edge ports reach their
columns by metal1. A vdd ring outside a vss ring runs round the macro,
metal3 along the top and bottom and metal2 up the sides, and the straps
join it at the top and, where no block stands below, at the bottom. The
blocks' supplies drop straight to the bottom rings. The script reads each
block's ports from its .mag, so a block can be redrawn without touching
the macro's script, and it stops if two metal1 stubs of different nets
would meet or if a block's drop would cross a column.

| | size (um) | area (um2) |
|---|---|---|
| macro | 1170.34 x 215.74 | 252483 |
| blocks: two s12, two s34, four s58, bias block, q-mode input | | 126465 |

The blocks fill half of the macro. The rest is the band under sections 5
to 8, which the bias block's height sets, the gaps and the rings.

Every port is a pin on metal at the macro's edge. Positions are the pin's
centre along its edge, from the macro's lower left corner.

| port | layer | edge | position (um) | direction |
|---|---|---|---|---|
| vin | met2 | bottom | x = 8.00 | input |
| ibias | met2 | bottom | x = 260.89 | input |
| qmode | met2 | bottom | x = 389.07 | input |
| vtap1 to vtap8 | met2 | top | x = 133.51, 261.42, 396.64, 531.86, 688.28, 844.70, 1001.12, 1157.54 | output |
| iout1 to iout8 | met2 | top | x = 132.31, 260.22, 395.44, 530.66, 687.08, 843.50, 999.92, 1156.34 | output |
| vdd | met2 | left | the outer ring's side, y = 1.59 to 214.15 | power |
| vss | met3 | left | stub of the inner ring, y = 3.50 to 5.50 | ground |

The signal pins are 0.32 um wide. The macro's configuration,
signoff/hohtap_cascade.toml (kind analog), runs DRC in KLayout's and
Magic's rules, LVS of the flattened macro against cells/hohtap_cascade.spice
and its children, extraction, the lef check, and the locked macro_function
row, the func tone and measure on the extracted macro at every corner.
The cascade's schematic lost its estimated loads on qhigh and qlow,
because LVS compares it with the drawing, so the cascade's own
configuration simulates no wire between blocks, and only macro_function
runs with them.

### Views

| view | file | made by |
|---|---|---|
| LEF abstract | build/views/hohtap_cascade.lef | `make views` (Magic's `lef write -hide`: pins on their metal, every other shape an obstruction) |
| Verilog blackbox | verilog/hohtap_cascade.v | by hand; vdd and vss under `ifdef USE_POWER_PINS` |
| xschem symbol | xschem/hohtap_cascade.sym | by hand; pins in the subcircuit's order |
| xschem testbench | xschem/hohtap_cascade_tb.sch | by hand; supply, the PTAT reference, vin through 10 kOhm, qmode low, diode loads |

`make check` makes the LEF before the sign-off, and the macro's
configuration hands it to signoff's lef check. tests/test_views.py compiles
the blackbox with iverilog and reads it with yosys, each with and without
USE_POWER_PINS, checks its ports and directions against the subcircuit,
netlists the testbench with `xschem -n -s -q -x`, checks that the netlist
calls hohtap_cascade with its nodes in the subcircuit's port order, and
runs the deck in ngspice at tt, where the reference pin sits 0.85 V under
vdd with 5.0 nA, every tap sits at 1.140 to 1.141 V and every tap current
flows into its load (0.5 to 1.7 nA). A test whose tool is missing fails.
