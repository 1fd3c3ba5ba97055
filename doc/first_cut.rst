=====================================
Amplitude stage (DCA): the first cut
=====================================

1. Design
=========

The first cut is topology B of the architecture, the lead candidate B-lead,
drawn as a hierarchical SPICE schematic of kit devices (``netlist/dca.spice``).
The resistively loaded NMOS pair is split into eight binary-weighted segments
that share two 120 Ω rppd loads. Each segment sits on its own tail over the
current cell of its bit, and the cell's current goes either to the tail or to
a dump node. The dump node is held at the tail's level by a replica of the
segment whose gates sit at the input common mode. A PMOS clamp lifts the tail
of an off segment to a clamp node that a flipped-voltage follower holds VX
below the switched supply. A thick-oxide PMOS header switches the supply of
the loads, the replicas, the clamp source and the drivers.

Every segment is built from one unit slice, and the schematic scales the slice
with ``m``, so that each bit holds identical fingers (review finding R23) and a
bench simulates about 170 devices instead of several thousand. The unit slice
is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Part
     - Devices of one unit
     - Notes
   * - Pair segment
     - two sg13_lv_nmos 0.6/0.13 µm
     - 153 µm a side at full scale
   * - Dump replica
     - one sg13_lv_nmos 1.2/0.13 µm in two fingers, gate at the input common
       mode
     - the common mode comes from two 10 kΩ rppd taps on the inputs and 2 pF
   * - Unit source (``dca_unit``)
     - sg13_lv_nmos 10/2 µm in two fingers
     - 18 µA; the drawn cell adds a dummy, which LVS drops
   * - Steering switches (``dca_switch``)
     - two sg13_lv_nmos 1/0.13 µm
     - tail and dump sides share the unit's drain
   * - Off-state clamp
     - sg13_lv_pmos 0.7/0.13 µm, bulk on the clamp node
     - gate driven low when the bit is off
   * - Driver (``dca_driver``)
     - four inverters and two power-down pull-downs, 8.8 µm of gate
     - the tail and dump gates rise fast and fall slowly (make before break);
       the clamp gate falls fast and rises slowly

The shared parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Devices
   * - Loads
     - rppd 4/1.58 µm, 120 Ω a side
   * - Neutralisers
     - sg13_lv_nmos 128 × 0.6/0.13 µm a side, gate on one input, drain and
       source on the opposite output
   * - Header
     - sg13_hv_pmos 300 × 10/0.45 µm, gate on PD
   * - Unit bias (``dca_bias``)
     - three unit sources fed by IBIAS through a replica of a segment and a
       switch, a follower that closes the loop, 5 pF on the loop's high node,
       an isolation switch opened by power-down, 20 pF on NBIAS
   * - Clamp source (``dca_clamp_source``)
     - a PMOS-input error amplifier forces VX across R2 (rppd 1/66 µm); the
       same current through R1 of equal size sets the reference VX below
       VDDH; the follower M1 (2 × 20/0.5 µm) copies the reference device M1R
       at twice its current; M2 (3/0.13 µm) shunts the node, which holds
       16 pF; its bias comes from a leg of its own

2. Ports
========

The ports of ``dca`` are listed in the following table. The first cut adds VX
to the ports of the architecture. It is a reference voltage from the bias
generator, like IBIAS, because the clamp level must not move with the resistor
corner. A reference of MOS devices alone was not tried.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Level and function
   * - VDD, VSS
     - supply
     - 1.2 V ± 10 %, ground and substrate
   * - INP, INN
     - input
     - carrier, common mode VDD − 0.15 V
   * - OUTP, OUTN
     - output
     - into 100 Ω differential
   * - D0 to D7
     - input
     - code, CMOS; a bit of weight 2^k loads its pin with 2^k times 4.8 µm of
       gate
   * - PD
     - input
     - high turns the stage off
   * - IBIAS
     - input
     - 54 µA sourced into the pin, 0 in power-down
   * - VX
     - input
     - 0.30 V ± 10 mV

3. Operating point
==================

The levels below come from ``bench/levels.sp`` at full code with the input
steered by +0.3 V, run by ``make studies``. The clamp level stays 276 to
319 mV below the switched supply at every corner and both resistor corners
(R22). The reference's drain follows the units' drain within 10 mV except at
ff and ff_hot, where it sits 16 and 54 mV low, and the full-scale current lies
within 1.3 % of IBIAS / 3 × 255 at every corner (R1, R24).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - ss_cold
     - ff_hot_low
   * - clamp below VDDH (mV)
     - 293
     - 276
     - 308
     - 319
     - 282
     - 287
   * - header drop (mV)
     - 27
     - 43
     - 17
     - 21
     - 45
     - 30
   * - pair margin VDS − VDSsat (mV)
     - 126
     - 101
     - 148
     - 72
     - 214
     - −3
   * - unit margin VDS − VDSsat (mV)
     - 243
     - 61
     - 420
     - 397
     - 90
     - 173
   * - unit VDS / reference VDS (mV)
     - 410 / 410
     - 262 / 272
     - 552 / 537
     - 591 / 536
     - 229 / 237
     - 369 / 370
   * - full-scale error (%)
     - −0.07
     - −0.45
     - 0.46
     - 1.31
     - −0.43
     - −0.25
   * - off pairs at code 0 (LSB)
     - 0.03
     - 0.03
     - 0.02
     - 1.09
     - 0.00
     - 0.93

At ff_hot_low the steered pair device sits 3 mV inside triode at full code
(R20), and the header drops 43 to 45 mV at the slow corners against the
30 mV of the plan. Both are margins the next sizing must restore.

4. Results on the schematic
===========================

The stage has no layout yet, so ``signoff run signoff/dca.toml`` holds every
row to the schematic (items ``ROW/schematic``). The figures below come from
that run in the CI job (``.ci/run``) on commit 9c72b56, whose schematic this
report describes.
Each row is the worst of the six corners, or of the samples where the row is
sampled.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Row
     - Limit
     - Schematic
     - Where
     - Status
   * - swing, full-code swing
     - ≥ 300 mVpp
     - 315.8
     - ff_hot
     - met
   * - swing_mc, 40 samples
     - ≥ 300 mVpp
     - 313.4
     - ff_hot, sample 2
     - met
   * - bandwidth
     - ≥ 5 GHz
     - 6.51
     - ff_hot_low
     - met
   * - bandwidth_mc, 40 samples
     - ≥ 5 GHz
     - 6.59
     - tt, sample 13
     - met
   * - dnl, mean + 3σ of 40 samples
     - ≤ 0.75 LSB
     - 0.91 to 1.37; 3 of 160 runs gave no value
     - ff to ff_hot
     - missed
   * - dnl_systematic
     - ≤ 0.75 LSB
     - 0.028
     - ff_hot_low
     - met
   * - dnl_rf
     - ≤ 0.75 LSB
     - 0.117
     - ff_hot_low
     - met
   * - offset, 3σ of 40 samples
     - ±10 mV
     - −0.002
     - ff_hot
     - met
   * - offset_systematic
     - ±10 mV
     - 0
     - all
     - met
   * - settling
     - ≤ 40 %
     - 119.5
     - ff_hot_low
     - missed
   * - settling_mc, 40 samples
     - ≤ 40 %
     - 119.6
     - tt, sample 36
     - missed
   * - active_current, bursts
     - ≤ 6 mA
     - 10.28
     - ff
     - missed
   * - active_current_static
     - ≤ 6 mA
     - 4.82
     - ff_hot
     - met
   * - active_current_mc, 40 samples
     - ≤ 6 mA
     - 4.81
     - tt, sample 17
     - met
   * - powerdown_current
     - ≤ 1 µA
     - 0.030
     - ff_hot
     - met
   * - powerdown_current_mc, 40 samples
     - ≤ 1 µA
     - 0.0002
     - tt, sample 28
     - met
   * - bandwidth_stretch
     - ≥ 10.6 GHz
     - 6.51
     - ff_hot_low
     - missed (stretch)
   * - carrier_leakage
     - ≤ −30 dBc
     - −52.0
     - ff_hot
     - met (stretch)
   * - settling_carry
     - ≤ 40 %
     - 118.6
     - tt
     - missed (stretch)
   * - area
     - ≤ 20,000 µm²
     - no layout
     - 
     - open (stretch)
   * - goal dnl_combined
     - ≤ 0.75 LSB
     - needs the row dnl on the layout
     - 
     - open

The burst bench and the settling rows read the shortest sample duration τmin
from ``envelope/tau_min.spice``, which the envelope study writes (210.61 ps on
channel 15, ``doc/envelope_study.rst``). Their four rows in the table come from
``.ci/run`` on commit ccc492f, the first with the study, whose schematic and
benches are those of commit 9c72b56. Every corner reads 118.8 to 119.5 % of
τmin, which is the 250 ps hold itself, because the one-LSB steps and the
carries never settle within it (section 5.1). Before the study existed, a
stand-in file of 210 ps gave 9.57 mA at tt and 10.30 mA at ff_hot
(``make sim BENCH=burst``), and the study's τmin gives 9.55 and 10.28 mA.

5. Misses against the budgets
=============================

5.1 Settling
------------

The step bench measures t90 from the 50 % point of the last bit edge at the D
pins, so the block's own drivers are inside every figure (second review, case
C3). The t90 of the steps at the six corners are listed in the following
table, from the CI run. A step that has not settled when the next code
arrives reads as the whole hold of 250 ps.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - t90 (ps)
     - tt
     - ss
     - ff
     - ff_hot
     - ss_cold
     - ff_hot_low
   * - 0→43
     - 165
     - 185
     - 155
     - 140
     - 192
     - 146
   * - 43→128
     - 174
     - 205
     - 157
     - 147
     - 208
     - 160
   * - 128→213
     - 182
     - 208
     - 165
     - 162
     - 207
     - 175
   * - 213→128
     - 133
     - 200
     - 106
     - 96
     - 237
     - 134
   * - 128→43
     - 148
     - 161
     - 125
     - 121
     - 248
     - 130
   * - 43→0
     - 106
     - 173
     - 78
     - 88
     - 194
     - 116
   * - 0→255
     - 179
     - 220
     - 159
     - 153
     - 225
     - 170
   * - 255→0
     - 134
     - 234
     - 92
     - 98
     - 247
     - 139
   * - 0→127
     - 160
     - 251
     - 148
     - 138
     - 252
     - 147
   * - 127→0
     - 121
     - 210
     - 86
     - 97
     - 248
     - 132
   * - 0→1
     - 250
     - 251
     - 251
     - 251
     - 157
     - 252
   * - 1→0
     - 250
     - 250
     - 249
     - 249
     - 203
     - 248
   * - 0→2
     - 133
     - 250
     - 123
     - 251
     - 176
     - 252
   * - 2→0
     - 139
     - 217
     - 92
     - 249
     - 201
     - 248
   * - 0→4
     - 140
     - 165
     - 132
     - 251
     - 176
     - 252
   * - 4→0
     - 117
     - 191
     - 84
     - 221
     - 202
     - 215
   * - 127→128, carry
     - 250
     - 248
     - 249
     - 248
     - 247
     - 248
   * - 128→127, carry
     - 249
     - 249
     - 250
     - 250
     - 249
     - 249

Against the limit of 84.2 ps (40 % of τmin = 210.61 ps), every step misses. The
lumped B-lead reached 56 to 75 ps with ideal gate drives and an ideal clamp
reference. Two budgets of architecture section 4.3 fail.

* The drivers. ``bench/driver.sp`` drives one unit driver into its own
  switch and clamp from the bench's unit inverter (``make studies``, tt).
  From the pin's 50 % point the tail gate rises through half the supply
  after 51 ps and the clamp gate, which rises slowly on purpose, after
  73 ps. The lumped studies counted none of this. The dump gate falls
  through half the supply after 43 ps, before the tail gate rises, so the
  make-before-break overlap of finding R4 is not met at the switches'
  thresholds. A hand estimate of the fastest edge, the dump gate's rise
  (20 ps), from a 1.5 µm PMOS into about 4 fF plus half the pin's 20 ps
  ramp, gives 17 ps.
* The tail slew. The tail of a segment that turns on must fall from the
  clamp level to its working level, 0.41 V at tt, with the unit current into
  about 3.5 fF of tail per unit by a hand count of its junctions and
  overlaps, so about 80 ps pass before the pair carries 90 % of its current.

The one-LSB steps (0→1, 1→0) read as the whole hold at every corner but
ss_cold: they do not stay within a band of ±0.1 LSB within 250 ps, which the
larger steps would hide (second review, case C2). At ff_hot and ff_hot_low
the steps to and from codes 2 and 4 fail the same way, where the off pairs
leak about 1 LSB (section 3). The major carries read the whole hold too, with a
glitch of 6 to 117 LSB. The 128→43 step dips up to 39 % of its step below its
final value at the six corners (``overshoot_128_43_pct`` in the step bench,
39 % at ff), against 30 % in the lumped study.

5.2 Burst current
-----------------

At τmin = 210.61 ps the bursts draw 9.55 mA at tt and 8.66 to 10.28 mA over
the six corners (``.ci/run`` on commit ccc492f), against 6 mA and against 5.16
to 5.32 mA for the lumped B-lead. The static share is 4.75 mA
(supply bench, tt). A hand count of the switched capacitance per unit (switch
and clamp gates 2.7 µm, driver gates 8.5 µm, with their drains, about 11 fF
for each toggle) and 1196 unit toggles in the 14 samples of the bench gives
about 5.4 mA of gate charge, 12 % above the simulated 4.8 mA. About four
fifths of it is the drivers' own capacitance, because each unit carries a
whole driver sized for speed. The budget of architecture section 4.3 counted
the switches and clamps alone.

5.3 DNL
-------

Over 40 samples the worst static DNL reaches 1.06 (tt), 1.31 (ss), 0.91 (ff)
and 1.37 LSB (ff_hot) at mean + 3σ, against 0.75 LSB. Without mismatch it is below 0.03 LSB. The unit of 10/2 µm in two
fingers spreads by about 1.3 % (σ, from the kit's 3.9 mV·µm at its gm/ID), so
the MSB carry alone spreads by about 16 × 1.3 % = 0.21 LSB. The budget of
architecture section 4.3 asked for 1.1 %; the worst code over 255 adds to the
carry's spread. The unit's gate area must grow about twofold.

5.4 Swing and bandwidth
-----------------------

The swing meets the row with 5.3 % of margin at ff_hot, where the bcs loads
and the pair's saturation margin are lowest, and 4.5 % in the worst sample.
The plan asked for 5 %. The bandwidth is 6.5 to 6.7 GHz at every corner: the
row's 5 GHz holds, the stretch row's 10.6 GHz does not. Where the pole sits was
not analysed. The dump replicas sit at a common-mode tap rather than on the
inputs, so they add no gate load to the carrier source.

6. Bias, power-down and wake-up
===============================

``bench/wake.sp`` starts the stage from all nodes at zero, powers it down for
100 ns and then for 20 µs, and wakes it each time (``make studies``, tt). The
output settles within 1 % in 1.40 µs after start-up, in 1.2 ns after the short
power-down and in 447 ns after the long one. NBIAS sags by 11 % during either
power-down, as much after 100 ns as after 20 µs, so the sag comes with the
entry itself rather than from leakage over time; the long wake-up is the
reference loop restoring that charge (R25). Start-up from all nodes at zero
reached the working point; other initial states were not tried.

After power-down entry the transient supply current does not fall below 1 µA
within either window: it reverses to about −3.7 µA and decays to −1.7 µA over
20 µs, while the operating point in power-down draws 0.16 nA at tt and
0.03 µA at ff_hot. The cause was not found; it stands in the pending list.

The bias loop's stability was not analysed in the frequency domain; the
start-up and wake-up transients above are its only runs.

7. Crossings and the VX tolerance
=================================

The runs below were made once outside CI with ``make studies``. At sf and fs,
each at 1.08 and 1.32 V and at 85 and −40 °C with typical passives, the swing
is 320.9 to 353.6 mVpp and meets the row at every crossing. The step misses
there as at the CI corners: the steps other than the one-LSB steps and the
carries take 84 to 225 ps, worst at fs, 1.08 V and −40 °C (255→0, 225 ps).
With the stand-in τmin of 210 ps of section 4, ``make sim BENCH=burst`` drew
8.9 to 10.2 mA at the eight crossings (second review, case C4). These runs
came before the envelope study and were not repeated with its 210.61 ps.

VX moved by ±10 mV at ss_cold and ff_hot_low moves the step figures by up to
27 ps on single steps and not at all on the worst ones: 128→43 takes 236 and
250 ps at ss_cold with VX at 0.29 and 0.31 V, and 133 and 126 ps at
ff_hot_low (R28). The clamp level's own spread over corners, 276 to 319 mV
(section 3), is larger than the input's tolerance.

8. Neutralisation
=================

Without the neutralisers (``build/study/dca_noneut.spice`` of ``make
studies``, tt) the 4 GHz DNL at code 1 is −1.01 LSB and the code-0 carrier
−17.9 dBc, as finding R11 predicted. With them the dnlrf bench reads
0.06 to 0.12 LSB and the code-0 carrier −52.0 to −66.8 dBc at the six corners,
worst at ff_hot and ff_hot_low, where the off pairs leak.

9. Decoupling and area
======================

The MOS capacitors take 4360 µm² of gate: 2000 µm² on NBIAS (20 pF),
1600 µm² on the clamp node (about 20 pF), 500 µm² on the loop's high node
(5 pF), 160 µm² on the common-mode tap and 100 µm² in the amplifier (R18).
The drawn unit cell with its dummy repeats at 57.8 µm², so 255 units take
about 14,700 µm² before the dummy ring, and the header adds 3,000 µm of
thick-oxide width.
The stage therefore lands above the stretch row's 20,000 µm² unless the unit
cell loses its own dummy to a shared ring.

10. Runs
========

Every figure above names the command that made it. The sign-off figures come
from ``signoff run signoff/dca.toml`` inside ``.ci/run`` on commit 9c72b56;
the studies from
``make studies``, which runs each deck once with ``bench/deck.tcl`` at the
named corner, and the driver delays from its ``bench/driver.sp`` run. The
settling and burst rows come from ``.ci/run`` on commit ccc492f with the
envelope study's τmin, and the burst figures at the crossings from
``make sim BENCH=burst`` with the stand-in file of section 4.
