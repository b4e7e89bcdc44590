hohtap silicon-cochlea filter cascade
=====================================

hohtap is an eight-section silicon-cochlea filter cascade on SKY130 (sky130A,
transistor level) for the always-on wake-on-sound front end of a
microcontroller. Each section is a subthreshold gm-C second-order low-pass
filter with a Q of 2.8, and the natural frequency fn falls by 8^(1/7) from one
section to the next, from 4 kHz at tap 1 to 500 Hz at tap 8. Every tap gives
its voltage and a one-sided copy of its output current. The whole cascade,
bias block and reference current included, is specified for under 300 nA from
1.8 V, and no figure is trimmed.

Block diagram
-------------

::

               qmode (logic low for Q 2.8, high for Q 3.5)
                |              |                         |
    vin --->[ section 1 ]-->[ section 2 ]--> ... -->[ section 8 ]
                |    |         |    |                    |    |
             vtap1 iout1    vtap2 iout2               vtap8 iout8
                ^ vtau1        ^ vtau2                   ^ vtau8
                |              |                         |
    ibias -->[ bias: line ends at a current-density ratio of 8, each
               held by its own loop, res_high_po tilt line ]

    section:

                 +--------------[ A3 narrow ]<-------------+
                 |                (+v1, -vtap)             |
                 v                                         |
    vin -->[ A1 wide ]---+--- v1 --->[ A2 wide ]---+------ vtap --> next section
           (+vin, -v1)   |           (+v1, -vtap)  |
                        C1                        C2
                         |                         |
                        vss                       vss

    A2's mirror --->[ tap copy ]---> iout

A section is the improved section of Improved Implementation of the Silicon
Cochlea (section IV-E). The forward amplifiers A1 and A2 are
source-degenerated wide-range OTAs with one diode per side. The feedback
amplifier A3 is a plain narrow OTA whose drains join A1's, so that the two
share A1's mirror. C1 and C2 are MIM capacitors (cap_mim_m3_1) of 4.00 pF in
sections 1 and 2, 6.82 pF in sections 3 and 4 and 9.52 pF in sections 5 to 8,
with tau currents in proportion. A2 runs
at a third of A1's current (tau2 = 3 tau1). The tap copy is one PMOS on the gate
of A2's mirror. A2's output current is proportional to the time derivative of
the tap voltage, so every iout is a one-sided band-pass output.

The bias block turns the host's PTAT reference current into the eight tau
voltages of a res_high_po tilt line. Its two ends are held by loops at a
current-density ratio of 8, which sets fn1/fn8, and every tap current follows
ibias.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Type
     - Condition
   * - vdd
     - supply
     - 1.62 to 1.98 V, 0 to 70 C
   * - vss
     - ground
     - hohtap's ground. The host's ground (the return of vin's source, of the
       reference and of the qmode level) may sit 10 mV above or below it and
       carry 10 mVpp at 1 MHz against it.
   * - vin
     - analog input
     - 1.14 V common mode (vcm) plus signal, from a source of 10 kOhm or less
   * - ibias
     - current input
     - PTAT reference current of 5 nA x T/300.15 K within 5%, drawn from vdd
       into the pin. The block holds the pin at least 0.75 V under vdd, so a
       host source that gives nothing while vdd is down and nothing within
       0.2 V of vdd serves.
   * - qmode
     - logic input
     - CMOS logic level referred to the host's ground, from a driver of
       1 kOhm or less: low (0.3 vdd or less) for Q 2.8, high (0.7 vdd or
       more) for Q 3.5. On the input's schematic with 50 fF on each line and
       20 ms ramps, it switches between 0.44 and 0.60 vdd with 76 to 178 mV
       of hysteresis (Design records, Q-mode input). On the drawn macro the
       input lags by milliseconds, so its trips move with the pin's slew
       rate. With 20 ms ramps at tt, ss_cold and ff_hot they fall outside
       0.44 to 0.60 vdd with over 178 mV of hysteresis, and with 400 ms
       ramps at tt the hysteresis is under 76 mV (scratch runs on the
       extracted macro, qhigh read at vdd/2). The host must therefore drive
       the pin to the low and high levels. A weak pull-down, which takes
       0.09 to 0.22 nA from a host that holds the pin high, selects Q 2.8
       when the pin is left open.
   * - vtap1 to vtap8
     - analog output
     - tap voltages, each loaded by the next section and at most 10 fF
   * - iout1 to iout8
     - current output
     - tap current copies, sourced from vdd into a diode-connected nfet_01v8
       (W = L = 1 um) or a similar sink. For one swing at one fn, taps 1 and 2
       give 0.59 times and taps 5 to 8 1.39 times the current of taps 3 and 4,
       as their sections' currents follow their capacitance.

Every testbench drives and loads the cascade in this way. The host's
reference must be applied with the supply, because while it is absent with
vdd up the start-up path draws microamperes from vdd, well over the
specification's 300 nA. The cascade starts normally once the reference
arrives. With the reference applied, it starts from a dead supply after
supply ramps of 100 us and 10 ms (the startup row).

Operation
---------

The fn of every section is proportional to ibias, so the 5% tolerance of the
reference moves fn1 and fn8 by about the same fraction. The rows
fn_first_ibias_limits and fn_last_ibias_limits hold fn1 and fn8 at both ends
of that tolerance.

Q is set by geometry alone. The tails of A1 and A2 and the bias of A3 are
twelve unstacked nfet_01v8_lvt units of L = 10 um and W of 7.1 to 8.2 um, in
one model bin, each with its source on the section's own vss and under its
own native cascode unit on vtau, so the ratio of their currents does not move
over the corners. qmode selects one of two Q devices (7.17 um for Q 2.8,
8.2 um for Q 3.5) beside two common units, through two nfet switches and an
inverter in each section. No analog voltage sets Q, and the ground rows hold
the mean Q and the section-1 burst with the host's ground 10 mV off vss and
with 10 mVpp at 1 MHz on it. The forward linear range is about twice the feedback range, well
above the 1.23 that the large-signal stability bound needs, so a Q above 2.63
holds for large inputs.

The burst rows apply 20 full cycles of 300 mVpp at a section's fn with
3-cycle raised-cosine ramps outside them, and read every tap from 20 to 25
cycles after the last full cycle. The ripple figures hold for that burst
only. The same 20 cycles switched on and off abruptly at zero crossings,
with no ramps, leave tap 8 over 1 mVpp in that window at tt, ss_cold and
ff_hot (scratch runs on the extracted macro, burst at section 1's fn). That
ring is the late sections' linear response to the abrupt edges, not a limit
cycle, and it falls under 1 mVpp one to two cycles later.

Both pair drains of every forward amplifier sit one native gate-source voltage
under its output. The tap DC level therefore does not follow vdd, and a large
swing barely shifts it. A ripple on vdd reaches tap 8 with a gain of at most
0.081 between 100 Hz and 10 kHz (ff_hot), so 20 mVpp of supply ripple gives
about 1.6 mVpp at tap 8.

Electrical characteristics
--------------------------

The corners are tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V, resistors and
capacitors high) and ff_hot (70 C, 1.98 V, resistors and capacitors low). The
mismatch rows use 40 fixed-seed samples at each corner. A corner's cell holds
the range over its runs for a row with a window, and the worst run for a
one-sided limit. The worst column gives the run nearest the limit over every
corner. Status is signoff's verdict on the row. A stretch row is printed and
gates nothing.

The source column gives what was simulated. The cascade benches simulate every
section and the bias block as their Magic extractions (wiring capacitance
only) and the q-mode input as its schematic, without the wires between
them, which only the macro's own row (macro_function) simulates with every
block drawn. The range bench simulates the
OTAs from their schematics alone. The loop bench simulates the wide OTA from
its schematic and the bias block from its extraction, with each line-end
loop opened at the devices that sense that line end, found by their nets.
The model bench's fn rows come from the cascade of eight
Verilog-A section models, whose parameters come from block runs of the drawn
section, and its agreement row compares that model with the transistor
cascade. The section_q row is the extracted section alone, bias_tilt the
extracted bias block alone, and macro_function the extracted macro.

.. include:: datasheet_table.rst

Curves
------

.. include:: datasheet_curves.rst

Layout and area
---------------

.. figure:: section_variants.png
   :width: 100%

   The three drawn section variants (s12, s34, s58), from ``make layout-png``,
   which draws build/layout/hohtap_section_s12.gds, _s34.gds and _s58.gds as
   written by ``make layout``.

The section is drawn in three variants by one Magic script from the kit's
device generators. The two MIM capacitors face each other across a 4.5 um
gap, and the devices stand in rows of mirrors, amplifiers, native cascode
units and three bias rows, most of them under the capacitors. The bias group
of each variant stands in three rows about one centroid with a dummy at each
row end, as the pseudoquad of Improved Implementation of the Silicon Cochlea
(section IV-C) does for its bias transistors.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Part
     - Area
     - Basis
   * - section, positions 1 and 2 (s12)
     - 117.71 um x 104.51 um, 12302 um2
     - drawn, the bounding box of the GDS
   * - section, positions 3 and 4 (s34)
     - 125.02 um x 84.31 um, 10540 um2
     - drawn, the bounding box of the GDS
   * - section, positions 5 to 8 (s58)
     - 146.22 um x 85.31 um, 12474 um2
     - drawn, the bounding box of the GDS
   * - bias block (hohtap_bias)
     - 362.07 um x 77.37 um, 28013 um2
     - drawn, the bounding box of the GDS
   * - q-mode input (hohtap_qmode)
     - 103.98 um x 27.62 um, 2872 um2
     - drawn, the bounding box of the GDS
   * - eight sections
     - 95580 um2
     - the sum of the eight drawn sections, without the wiring and rings
       between them
   * - cascade macro (hohtap_cascade)
     - 1170.34 um x 215.74 um, 252483 um2
     - drawn, the bounding box of the GDS, as the macro's LEF abstract gives
       it. The blocks fill 126465 um2 of it, and the rest is wiring, rings
       and empty space.

Changes from the original design
--------------------------------

The original is the 5 V, 2 um cascade of Improved Implementation of the
Silicon Cochlea (sections IV and V). hohtap keeps its section: wide-range
forward amplifiers with one diode per side and a narrow feedback amplifier
(section IV-B), one mirror shared by A1 and A3 (section IV-D), a tilted tau
line with a global Q-source line (section IV-C), a common centroid of the bias
devices (section IV-C) and a scaled unidirectional current copy at each tap
(section IV-D). The changes below were made for the 1.8 V supply, for this kit
and for the specification's rows. The records that they cite are in the
project's Design records, Design review and Design failures.

Headroom and the one-diode window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The original's one-diode amplifier takes a common mode of 2.1 to 4.9 V from
5 V, and two diodes per side 3.9 to 4.9 V (section IV-A). At 1.8 V two diodes
per side no longer fit, so every forward amplifier keeps one diode per side.
The window of a wide-OTA follower at ss_cold and 1.62 V runs from 0.845 to
1.490 V at section 1's current (Design records, VCM), and the input common
mode is fixed at 1.14 V at every corner. The pairs are nfet_01v8_lvt of W/L 10,
which keeps the floor of the window 40 mV lower than W/L 5, and the tail's
native cascode costs about 0.1 V of it. The widest swing of v1 under the burst at ss_cold stays inside the window by 0.13 V (Design
records, Swing against the window).

Offsets along the DC path
~~~~~~~~~~~~~~~~~~~~~~~~~

Every section is DC-coupled to the next, so the offsets of the sixteen forward
amplifiers and the eight feedback amplifiers add up along the cascade. Each
section adds os1 - 0.64 os2 + 1.64 os3 (Design review, finding 5), and tap 8
must stay inside the window of section 8. The original treats offset as a
minor matter with 6 um x 6 um pairs (section IV-C). hohtap gives each forward
pair 40 um2 and each feedback pair 20 um2, within a budget of 4 mV sigma for
each forward amplifier and 2.1 mV for the feedback one, and the drain
equalisers (below) remove the supply term of the offset. The only DC mismatch
record of the tap 8 offset (twelve samples, 57.1 mV mean, 9.3 mV sigma) is of
the first cut and was not rerun on this design.

Q set by geometry, with a logic Q mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the original, Q follows a global voltage VQ on the source of the feedback
bias transistor, tuned against ground (section IV-C). With this kit the law is
exp(-VQ/(m U_T)) with m of 1.15 to 1.22, so a PTAT VQ left Q outside its
window at the corners (Design failures, Q leaves its window at the corners
with a PTAT VQ), and 1 mV between vq and vss moved the mean Q from 2.78 to
3.32 (Design review, Review of the design as built, finding 18). Q is
therefore set by the ratio of the bias units alone, every source on the
section's own vss, and the Q-source control is a logic pin that swaps one Q
device for a 14% wider one. Each unit is one unstacked device of one length,
because series stacks and parallel devices, or devices of unequal width,
drift apart over the corners (Design failures, Q rose over the corners with
bias devices of unequal width).

Unequal time constants
~~~~~~~~~~~~~~~~~~~~~~

The original's sections have equal time constants. In hohtap A2 runs at a
third of A1's current (tau2 = 3 tau1), so Q 2.8 needs gQ/g1 = 1.13 instead of
1.64, which lowers the noise at the same supply current (Design review,
findings 10 and 21).

Drain equalisers
~~~~~~~~~~~~~~~~

Both pair drains of every wide OTA are held one native (nfet_05v0_nvt) VGS
under the output, and A3's drains sit on A1's equalised drains. In the first
cut the tap DC level followed vdd, and tap 8 moved by about 120 mV over the
supply range (Design records, Supply and tap 8 level). The same drain
imbalance shifted the DC level of the first sections under a large swing,
which rang tap 8 after a burst (Design failures, Burst ring-down at tap 8
after a 4 kHz burst). The equalisers also lift a follower's DC gain from 0.976
to about 0.997, which the model takes from block runs.

Start-up clamp
~~~~~~~~~~~~~~

With equalised drains a wide OTA has a second stable state at power-up, in
which its output stays low and its mirror carries nothing. A clamp (an
nfet_01v8_lvt of W0.5/L4 from vdd to the output, gate on the input) lifts an
output that lies about 0.6 V under its input and is off in operation. It also
lets each output rise through the clamp instead of slewing from 0 V at its
tail current after a slow supply ramp (Design failures, Second stable state of
the wide OTA at power-up).

Native cascodes over the bias devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bias unit sits under its own native cascode unit (nfet_05v0_nvt,
W0.6/L12) on vtau, which holds every bias drain near 0.11 V at ss_cold
whatever the pair's common mode. The narrow, long unit leaves
each tail cascode over 100 mV under the section-1 burst at ss_cold (Design
records, Headroom under the burst). In the first cut the
tail drains followed the common mode while the Q devices did not, and Q fell
from 3.38 at section 1 to 2.38 at section 8 (Design review, Review of the
first cut, finding 10). Every replica of the tau device in the bias block sits under the same cascode, so
the tap current follows ibias by nearly the same ratio at every corner (Design
failures, Tap current against ibias moved with the corner).

Self-cascode mirrors
~~~~~~~~~~~~~~~~~~~~

Each side of a wide OTA's pfet_01v8_lvt mirror is a self-cascode, a W10/L16
device with a W20/L2 device on its drain side. The W20/L2 devices raise the
output resistance, which cut the DC shift of tap 3 under the section-1 burst
by about a quarter, and W10 lowers the mirror's mismatch by a factor of 1.4 against W5 (Design
records, Burst over mismatch). The plain mirror's gain
error of 0.7 to 3.2%, from the drain voltage difference between its sides, was the largest cause of
the DC shift under a burst. L16 keeps the output conductance, and so the shift,
low (Design failures, DC shift against the mirror length). W10 keeps the
mirror's gate capacitance small enough, because its pole adds phase that raises Q
most at ff_hot and at the high tap currents (Design failures, Q tilted by the
mirror pole). The bias block's 1:8 mirror is a self-cascode for the same
reason, of high-vt pfet_01v8 so that both of its sides sit within 5 mV at
ff_hot (Design failures, Self-cascode mirror of LVT devices at ff_hot).

Driven line ends and one reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The original sets the two ends of its tilted line by two bias voltages
(section II-C). hohtap takes one PTAT current from the host. Line end 8 carries
a current set by ibias, and line end 1 runs at eight times its current density
through a copy and the 1:8 mirror. Each end is held by a loop through its own
line-end device. A plain subthreshold follower would have about 4 MOhm of output resistance
against the line's megaohms, which cuts the 8:1 tilt to about 2.3:1 (Design
review, finding 4). The line is seven res_high_po segments.

Host-compliant reference and start-up from vdd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A host's reference gives no current while vdd is down and cannot rise to
within 0.2 V of vdd, so the first cut's start-up diodes, which only an ideal
source could feed, left the block off (Design review, Review of the first
cut, finding 12, and Design failures, No start-up with a host's reference).
A high-vt PMOS now feeds the
line-end loop from vdd while a small MIM holds its gate low during the supply
ramp, and is turned off once the block runs. The ibias pin is the gate of a
high-vt PMOS in the loop of line end 8, which keeps the pin inside the host's
compliance (see Pins).

Capacitance and device sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The original uses capacitors of about 1 pF (section II-B) and 6 um x 6 um
devices with 12 um x 12 um bias transistors (section V). Noise power at a fixed
fn and Q falls as the capacitance, and the current that holds fn rises with
it, so hohtap puts the capacitance where the noise at tap 8 comes from: 4.00,
6.82 and 9.52 pF MIM capacitors in sections 1 and 2, 3 and 4, and 5 to 8, to
which the extraction adds 0.23 to 0.47 pF of wiring. The bias units have 75
to 366 um2 of gate each, 987 to 2254 um2 in a section, and the mirror devices
160 um2. A larger mirror raised Q through its pole. The sigma rows in the
table hold the result.

Tap current copy
~~~~~~~~~~~~~~~~

The tap copy is the original's scaled unidirectional copy (section IV-D), a
pfet_01v8_lvt of a quarter of the mirror width (W2.5) at the mirror length, with its
source on vdd. There is no tilted sink line, and the copy ratio is the same
at every tap, while A2's current follows each variant's capacitance.
