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

               vq (tied to vss for Q 2.8, a trim voltage otherwise)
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
share A1's mirror. C1 and C2 are 6.6 pF MIM capacitors (cap_mim_m3_1). A2 runs
at half of A1's current (tau2 = 2 tau1). The tap copy is one PMOS on the gate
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
     - the reference of vq
   * - vin
     - analog input
     - 1.14 V common mode (vcm) plus signal, from a source of 10 kOhm or less
   * - ibias
     - current input
     - PTAT reference current of 5 nA x T/300.15 K within 5%, drawn from vdd
       into the pin. The block holds the pin at least 0.75 V under vdd, so a
       host source that gives nothing while vdd is down and nothing within
       0.2 V of vdd serves.
   * - vq
     - analog input
     - Tied to hohtap's own vss for Q 2.8, through at most 100 Ohm. A PTAT
       voltage of VQ0 x T/300.15 K within 0.2 mV, measured against hohtap's
       vss, trims Q, and VQ0 = -1.2 mV is the Q 3.5 setting. The pin sinks the
       feedback bias current, 69 nA at tt.
   * - vtap1 to vtap8
     - analog output
     - tap voltages, each loaded by the next section and at most 10 fF
   * - iout1 to iout8
     - current output
     - tap current copies, sourced from vdd into a diode-connected nfet_01v8
       (W = L = 1 um) or a similar sink

Every testbench drives and loads the cascade in this way. No supply sequence
is needed. The cascade starts from a dead supply with the host's reference
applied, after supply ramps of 100 us and 10 ms (the startup row).

Operation
---------

The fn of every section is proportional to ibias, so the 5% tolerance of the
reference moves fn1 and fn8 by about the same fraction. The rows
fn_first_ibias_limits and fn_last_ibias_limits hold fn1 and fn8 at both ends
of that tolerance.

Q is set by geometry. The tails of A1 and A2 and the bias stack of A3 are one
group of nfet_01v8_lvt devices in one model bin, each under the same native
cascode on vtau, so the ratio of their currents gives Q 2.8 with vq at vss. A
voltage on vq trims Q around that value. About 0.2 mV on vq moves the mean Q
by 0.09 at tt, and the rows q_mean_vq_limits and burst_vq_limits hold at
0.2 mV either side of the setting, so a vq line with 0.2 mV of ground drop is
covered. The forward linear range is about twice the feedback range, well
above the 1.23 that the large-signal stability bound needs, so a Q above 2.63
holds for large inputs.

Both pair drains of every forward amplifier sit one native gate-source voltage
under its output. The tap DC level therefore does not follow vdd, and a large
swing barely shifts it.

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
section as its Magic extraction (wiring capacitance only) and the bias block
as its schematic with junction areas and estimated wire loads. signoff's own
table labels these figures schematic, because the bias block has no layout.
The range and loop benches simulate the OTAs and the bias block from their
schematics alone. The model bench's fn rows come from the cascade of eight
Verilog-A section models, whose parameters come from block runs of the drawn
section, and its agreement row compares that model with the transistor
cascade. The section_q row is the extracted section alone.

.. include:: datasheet_table.rst

Curves
------

.. include:: datasheet_curves.rst

Layout and area
---------------

.. figure:: section_layout.png
   :width: 100%

   The drawn section, from ``make layout-png``, which draws
   build/layout/hohtap_section.gds as written by ``make layout``.

The section is drawn by a Magic script from the kit's device generators. The
two MIM capacitors set its width and face each other across a 4.5 um gap,
and the devices stand in five rows (mirrors, amplifiers and three bias rows),
four of them under the capacitors. The bias group shares one centroid, in
three rows of four with a dummy at each row end, as the
pseudoquad of Improved Implementation of the Silicon Cochlea (section IV-C)
does for its bias transistors.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Part
     - Area
     - Basis
   * - section
     - 118.2 um x 69.2 um, 8182 um2
     - drawn, the bounding box of the GDS
   * - eight sections
     - 65456 um2
     - eight times the drawn section, without the wiring between them
   * - bias block
     - not drawn
     - Its seven res_high_po segments have 4508 um2 of body, and its three
       MIM capacitors 2600 um2. Their sum, 7108 um2, is a lower estimate,
       because it leaves out 38 transistors and the wiring.
   * - cascade
     - about 0.073 mm2
     - estimate, the two lines above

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

Q set by geometry, with vq at vss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the original, Q follows a global voltage VQ on the source of the feedback
bias transistor, tuned against ground (section IV-C). With this kit the law is
exp(-VQ/(m U_T)) with m of 1.15 to 1.22, and the ratio of Q to tau current
also depends on the current density. A PTAT VQ tracks U_T but not m, so Q left
its window at the corners and fell along the cascade (Design failures, Q
leaves its window at the corners with a PTAT VQ, and Q falls along the
cascade). The first cut then needed a PTAT VQ of 4.2 mV within 0.2 mV, and
with vq at vss section 1 came close to oscillation (Design review, Review of
the first cut, finding 11). Q 2.8 is therefore set by the ratio of the bias
devices, with vq tied to vss. A1's tail is two W7.07/L20 devices in
parallel, A2's tail two W7.07/L10 in series and A3's stack two W7.88/L10 in
series, all nfet_01v8_lvt in one model bin, each under the same native
cascode on vtau. vq keeps the original's role as the source of A3's bias
stack, so a small voltage on it trims Q, and VQ0 = -1.2 mV is the Q 3.5
setting.

Unequal time constants
~~~~~~~~~~~~~~~~~~~~~~

The original's sections have equal time constants. In hohtap A2 runs at half
of A1's current (tau2 = 2 tau1), so Q 2.8 needs gQ/g1 = 1.25 instead of 1.64.
At the same current this lowers the first-order noise estimate from about
665 uV to about 515 uV (Design review, finding 10).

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

Every tail and the Q stack sit under a native cascode on vtau, which holds each
bias drain near 0.27 V whatever the pair's common mode. In the first cut the
tail drains followed the common mode while the Q devices did not, and Q fell
from 3.38 at section 1 to 2.38 at section 8 (Design review, Review of the
first cut, finding 10). Every replica of the tau device in the bias block sits under the same cascode, so
the tap current follows ibias by nearly the same ratio at every corner (Design
failures, Tap current against ibias moved with the corner).

Self-cascode mirrors
~~~~~~~~~~~~~~~~~~~~

Each side of a wide OTA's pfet_01v8_lvt mirror is a self-cascode, a W5/L16
device with a W5/L0.5 device on its drain side. The plain mirror's gain
error of 0.7 to 3.2%, from the drain voltage difference between its sides, was the largest cause of
the DC shift under a burst. L16 keeps the output conductance, and so the shift,
low (Design failures, DC shift against the mirror length). W5 keeps the
mirror's gate capacitance small, because its pole adds phase that raises Q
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
fn and Q falls as the capacitance, so hohtap uses 6.6 pF MIM capacitors, and
the extraction adds about 0.35 pF of wiring to each. The bias devices have
71 to 141 um2 of gate each, two in series where a tail or stack needs less
current, and the mirror devices 80 um2. The mirrors stay under the 140 um2
that the plan's sizing for the sigma of Q asked for (Design review, finding
6), because a larger mirror raised Q through its pole. The sigma rows in the
table hold the result.

Tap current copy
~~~~~~~~~~~~~~~~

The tap copy is the original's scaled unidirectional copy (section IV-D), a
pfet_01v8_lvt of a quarter of the mirror width at the mirror length, with its
source on vdd. There is no tilted sink line, and the scale is the same at
every tap.
