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
the feedback amplifier is a plain narrow OTA that shares the first forward
amplifier's mirror. The forward range is about 2.1 times the feedback range,
well above the 1.23 that the large-signal stability bound needs, so a Q above
2.63 holds for large inputs. Q is set by Q-source control, a PTAT voltage on
the sources of the feedback amplifier's bias devices.

```
            vq (Q-source line, PTAT voltage from the host)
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

The main job, every sign-off check of the cascade:

    make signoff

The tests, which run the measurements' own tests (pytest) and then
`signoff run` on every configuration in signoff/:

    make check

`.ci/run` installs what these need and calls `make check`. One bench at one
corner while designing: `make sim BENCH=ac CORNER=tt`.

The project needs `signoff`, the sign-off command installed on its machines,
together with ngspice and the sky130A kit under `$PDK_ROOT`. signoff judges
every locked row of the specification at the typical, slow and fast corners,
with 40 fixed-seed mismatch samples where matching matters. The last line of
its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in signoff/pending, which CI prints.

## Results

All figures below come from the schematic (transistor level, junction areas
and estimated wire loads, no layout) in one run of
`signoff run signoff/hohtap.toml`. The corners are tt (27 C, 1.8 V), ss_cold
(0 C, 1.62 V, resistors and capacitors high) and ff_hot (70 C, 1.98 V,
resistors and capacitors low).

| figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| selectivity of the tap currents at 1.41 kHz (dB) | at least 20 | 31.0 | 39.1 | 24.2 | met |
| burst ripple, worst section (mVpp) | at most 1 | 0.34 | 0.20 | 0.63 | met |
| burst ripple with VQ 0.2 mV off, worst (mVpp) | at most 1 | 0.38 | 0.22 | 0.65 | met |
| smallest fn(k)/fn(k+1), worst of 40 samples | at least 1 | 1.249 | 1.232 | 1.269 | met |
| fn1, 40 samples (Hz) | 3000 to 5000 | 3614 to 4133 | 3015 to 3468 | 4387 to 4963 | met |
| fn8, 40 samples (Hz) | 300 to 700 | 507 to 550 | 457 to 498 | 559 to 603 | met |
| mean section Q, 40 samples | 2.38 to 3.22 | 2.85 | 2.68 | 3.07 | met |
| mean section Q with VQ 0.2 mV off | 2.38 to 3.22 | 2.77 to 2.95 | 2.61 to 2.78 | 2.99 to 3.17 | met |
| sigma of Q over mean, worst section | at most 0.12 | 0.092 | 0.089 | 0.093 | met |
| THD at tap 1, 60 mVpp at fn1 (%) | at most 5 | 1.37 | 1.29 | 1.44 | met |
| noise at tap 8, 100 Hz to 10 kHz (uVrms) | at most 500 | 587 | 518 | 669 | missed |
| supply current (nA) | at most 300 | 295.0 | | | met |
| linear range ratio, wide over narrow | at least 1.23 | 2.08 | 2.10 | 2.06 | met |
| phase margin, worst of three loops (deg) | at least 60 | 76.9 | 82.0 | 73.8 | met |
| model against transistors, tap 8 peak gain (dB) | at most 1.5 | | | | no model yet |
| stretch: mean Q at the Q 3.5 setting | 2.975 to 4.025 | 3.52 | 3.25 | 3.90 | met |
| stretch: burst at the Q 3.5 setting (mVpp) | at most 1 | 0.57 | 0.27 | 0.86 | met |

The noise row is the one figure that is not met, and the Verilog-A model
is not built yet. Both stand in signoff/pending.

## Interface

| port | condition |
|---|---|
| vdd | 1.62 to 1.98 V, 0 to 70 C |
| vss | ground, the reference of vq |
| vin | 1.14 V common mode plus signal, from a source of 10 kOhm or less |
| ibias | PTAT reference current of 5 nA x T/300.15 K within 5%, drawn from vdd into the pin. The block holds the pin at least 0.75 V under vdd, so a source that gives nothing within 0.2 V of vdd serves. |
| vq | PTAT voltage of VQ0 x T/300.15 K through at most 100 Ohm, within 0.2 mV, measured against hohtap's own vss. VQ0 is 4.2 mV for Q 2.8 and 3.0 mV for Q 3.5. It sinks the feedback bias current, 67 nA at tt. |
| vtap1 to vtap8 | tap voltages, each loaded by the next section and at most 10 fF |
| iout1 to iout8 | tap current copies, into a diode-connected nfet_01v8 (W = L = 1 um) or a similar sink |

A VQ 0.2 mV low raises the mean Q by about 0.10 at tt, and the ideal
Q-source law puts alpha at 1, where every section oscillates with no input,
about 6 mV low (an estimate, not simulated), so the host must hold the 0.2 mV
tolerance. The ac
and burst benches are run at both ends of it (rows q_mean_vq_limits and
burst_vq_limits).

## Cells

| cell | ports | contents |
|---|---|---|
| hohtap_ota_wide | inp inn out mir vtau vdd vss | nfet_01v8_lvt pair, one diode per side, self-cascoded pfet_01v8_lvt mirror, tau bias device |
| hohtap_ota_narrow | inp inn mir out vtau vq vss | nfet_01v8_lvt pair on a wide OTA's mirror, Q bias devices with sources on vq under a native cascode |
| hohtap_tap | mir iout vdd | scaled unidirectional current copy |
| hohtap_bias | ibias vtau1 ... vtau8 vdd vss | line-end replicas under the section's native cascode, self-cascoded 1:8 mirror, line-end drivers, start-up from vdd, tilt line of seven res_high_po segments |
| hohtap_section | vin vout iout vtau vq vdd vss | A1 and A3 on one mirror, A2, two 7 pF cap_mim_m3_1, tap copy |
| hohtap_cascade | vin vq ibias vtap1 ... vtap8 iout1 ... iout8 vdd vss | bias and eight sections |

## Design records

These runs were made outside CI, each on the schematic.

- VCM. A DC sweep of a wide-OTA follower's input common mode at ss, 0 C and
  1.62 V with 22 nA of tail current kept the tail current and gm within 3% of
  their trend from 0.76 to 1.52 V (0.63 to 1.54 V at 2.8 nA), so VCM is
  1.14 V, the centre of the 22 nA window. At tt and 1.8 V the window is 0.65
  to 1.72 V. The sweep was repeated with the final OTA, with the same edges.
- Swing against the window. Under the burst at section 8's fn at ss_cold,
  the widest v1 swing is 0.875 to 1.393 V (section 6), inside the 0.63 to
  1.54 V window by at least 0.15 V (burst bench, ss_cold, section 8, in the
  sign-off run).
- Tap 8 DC offset. Twelve mismatch samples at tt (seeds 1 to 12, kit section
  tt_mm, operating point) gave a tap 8 offset against vin of 57.1 mV mean and
  9.3 mV sigma (63.6 mV without mismatch). The mean is systematic. It comes
  mostly from the drain-voltage difference between the two sides of each
  OTA, since widening the pair's output-side device by 8% cut the rise per
  section from 7.7 to 3 mV in a scratch run of an earlier OTA. Tap 1 gave
  8.5 mV mean and 7.5 mV sigma.
- Noise, attempt 1 of 3. With C1 = C2 = 7 pF and 295.0 nA of supply current
  at tt, the noise at tap 8 is 587 uV at tt, 518 uV at ss_cold and 669 uV at
  ff_hot, against 500 uV (sign-off run). The product of noise power and
  supply current is 1.02e-13 V2A at tt. A one-section comparison at equal
  fn, Q and core current (an earlier OTA, tt) gave 155.6 uV with equal time
  constants and 124.6 uV with A2's tail current halved (tau2 = 2 tau1,
  C1 = C2, Q 2.8 at gQ/g1 = 1.25), so that lever is worth about 20% in rms.
  Per-section capacitance is the other lever. Neither is in this attempt,
  and the supply row leaves 5 nA for more current.

- Bias block. The block draws 22.6 nA at tt with the reference (20.0 nA at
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

## Layout

![drawn section](doc/section_layout.png)

The section is drawn by a Magic script, layout/hohtap_section.tcl, from the
kit's device generators, and `make layout` writes
build/layout/hohtap_section.gds. It measures 126.2 um by 59.4 um (7498 um2),
the footprint of the two MIM capacitors, which face each other across a
4.5 um gap where their top plates come down to the wiring. The devices stand
in three rows under them.

| row | devices, left to right |
|---|---|
| mirrors (top) | A1's mirror (xmdc, xmd, xmo, xmoc), A2's mirror in the same order, tap copy |
| amplifiers | A1's diode, pair and diode (two fingers each), A3's pair, both start-up clamps, the seven natives (A1's equalisers, the cascodes of tau1, Q and tau2, A2's equalisers), A2's diode, pair and diode |
| bias (bottom) | dummy, xqa, xtau2a, xtau1a, xtau1b, xtau2b, xqb, dummy |

The three bias groups share one centroid in the middle of the bias row, and
the dummies at its ends have gate, source and drain on vss. The natives abut
in one thick-oxide region, 0.1 um apart because their n tip implants need
0.7 um of space. Neighbouring devices share their guard rings. The wiring
runs in metal1 tracks in the channels between the rows, reached from each
device by metal2. Metal3 and above are left to the capacitors, whose
bottom plates cover the rows on vss.

| port | track |
|---|---|
| vin, vtau | metal1, channel under the amplifier row, left edge |
| vout | metal1, channel over the amplifier row, right edge |
| iout | metal1, over the mirror row, right edge |
| vq | metal1, under the bias row, right edge |
| vdd, vss | metal1 rails on the outer guard rings of the top and bottom rows, full width |

Every device size is set in one table at the top of the script, and the rows
and channels are placed from the generators' drawn frames. A change of size
is made in that table, followed by `make layout` and
`signoff run signoff/hohtap_section.toml`. The section's configuration reads
the built GDS, so `make layout` must run before `make check`.

The configuration of kind analog, signoff/hohtap_section.toml, runs DRC,
LVS against the section's schematic and its children's (listed together as
the schematic), extraction of wiring capacitance, and the section bench on
the extracted netlist. The bench drives one section through 10 kOhm at the
1.14 V common mode, loads it with a second section, ties vq to vss through
the host's 100 Ohm, and biases vtau with a PTAT current of
23.8 nA x T/300.15 K x 8^(-(k-1)/7) into a unit tau device (W = 8 um,
L = 16 um) under a native cascode. A second-order fit of vout over vin gives
Q and fn.

| corner | section | Q, extracted | Q, schematic | fn extracted (Hz) | fn schematic (Hz) |
|---|---|---|---|---|---|
| tt | 1 | 2.872 | 2.849 | 3749 | 3935 |
| tt | 8 | 2.604 | 2.594 | 484 | 508 |
| ss_cold | 1 | 2.745 | 2.721 | 3331 | 3479 |
| ss_cold | 8 | 2.463 | 2.454 | 429 | 448 |
| ff_hot | 1 | 3.065 | 3.043 | 4256 | 4495 |
| ff_hot | 8 | 2.794 | 2.773 | 555 | 587 |

The extracted figures come from `signoff run signoff/hohtap_section.toml`,
the schematic ones from `signoff sim signoff/hohtap_section.toml section
--schematic`. Every value lies within the 2.38 to 3.22 of the section_q row.
The layout raises Q by 0.01 to 0.025. It lowers fn by about 5%, because the
extraction adds about 330 fF from each top plate to vss, of which 0.30 pF is
the overlap of metal4 on metal3 inside the capacitor that Magic counts beside
the MIM device itself.

The layout fault (tests/faults/q_stack_wrong_track.patch) drops the middle
of the Q stack onto the tau2 stack's track, and LVS catches it.
