=====================================
Amplitude stage (DCA): the third cut
=====================================

1. Design
=========

The third cut is the second cut (``doc/second_cut.rst``) with the gates of
the tail switches and the clamps delayed (``netlist/dca.spice``). Each code
pin drives its bit's tail switches and clamps through an rhigh resistor of
about 8 kΩ a unit, so that their gate GT follows the pin through a time
constant of about 16 ps (8.0 kΩ against 2.0 fF of gates at tt), and one
inverter a unit on the pin drives the dump switches as before. The resistor
draws no charge of its own, and rhigh holds about an eighth of the
capacitance that rppd would for the same value.
``doc/settling_attempts.rst`` records how this cut was chosen from three
attempts and bounds what settling any driver could reach on this stage.

The unit slice is listed in the following table. Only the gate resistor is
new, and every other part of the stage is that of the second cut.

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
     - as the second cut
   * - Unit source (``dca_unit``)
     - sg13_lv_nmos 10/2.5 µm in two fingers
     - 18 µA; the drawn cell adds a dummy, which LVS drops
   * - Steering switches (``dca_switch``)
     - sg13_lv_nmos 0.7/0.13 µm to the tail, 0.4/0.13 µm to the dump
     - the tail switch's gate is GT
   * - Gate resistor
     - rhigh 0.5/2.6 µm from the pin to GT
     - about 8.0 kΩ at 27 °C and 9.2 kΩ at −40 °C by the kit's sheet and
       contact resistance and temperature coefficient
   * - Off-state clamp
     - sg13_lv_pmos 0.3/0.13 µm, bulk on the clamp node
     - gate on GT
   * - Dump gate inverter
     - sg13_lv_nmos 0.15/0.13 µm and sg13_lv_pmos 0.35/0.13 µm, and a
       0.15/0.13 µm pull-down
     - on the pin, supplied from the switched supply

2. Ports
========

The ports are those of the second cut. The code pins load the envelope
memory's output drivers with the capacitances in the next table, each the
positive charge into the pin per rising edge divided by VDD in the 16-pulse
burst (sign-off run of section 4). These are the schematic cells' figures.
The extracted unit and switch cells load each pin more.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Pin
     - tt (fF)
     - six corners (fF)
   * - D0
     - 3.2
     - 3.2 to 3.4
   * - D1
     - 6.5
     - 6.4 to 6.8
   * - D2
     - 13.2
     - 13.2 to 14.1
   * - D3
     - 25.9
     - 25.4 to 27.4
   * - D4
     - 52.9
     - 52.9 to 56.2
   * - D5
     - 103.6
     - 101.7 to 109.6
   * - D6
     - 211.5
     - 211.5 to 224.9
   * - D7
     - 427.1
     - 414.4 to 453.7

They add up to 0.84 pF at tt, against 0.78 pF in the second cut, about the
resistors' own capacitance.

3. Operating point
==================

The resistor carries no dc current, so every level of the operating point is
that of the second cut (its section 3). The current that the off pairs carry
at code 0 is listed below, from ``bench/levels.sp`` (``make -j6 attempt
ATTEMPT=7``).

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
   * - off pairs at code 0 (µA)
     - 0.48
     - 0.42
     - 0.30
     - 19.05
     - 0.00
     - 15.67
   * - the same, in LSB at the output
     - 0.03
     - 0.02
     - 0.02
     - 1.10
     - 0.00
     - 0.91

4. Results on the schematic
===========================

The stage has no layout yet, so ``signoff run signoff/dca.toml`` holds every
row to the schematic (items ``ROW/schematic``). The figures below come from
``make signoff`` on the tree of commit 71ddad8, with the bias revision of
section 6.1, and ``.ci/run`` on a clean clone of that commit wrote the same
figures. Each row is the worst of the six corners, or of the samples where
the row is sampled. The row ``wake_ratio`` is the project's own (section
6.3), and every other row is the specification's. The settling rows of the
samples run the short step sequence of ``bench/step.tcl`` (0, 255, 0, 1, 0,
127, 128, 127, 0).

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
     - 312.8
     - ff_hot
     - met
   * - swing_mc, 80 samples
     - ≥ 300 mVpp
     - 311.1
     - ff_hot, sample 7
     - met
   * - bandwidth
     - ≥ 5 GHz
     - 6.51
     - ff_hot_low
     - met
   * - bandwidth_mc, 40 samples
     - ≥ 5 GHz
     - 6.58
     - tt, sample 13
     - met
   * - dnl, mean + 3σ of 40 samples
     - ≤ 0.75 LSB
     - 0.67
     - ss
     - met
   * - dnl_systematic
     - ≤ 0.75 LSB
     - 0.027
     - ff_hot_low
     - met
   * - dnl_rf
     - ≤ 0.75 LSB
     - 0.094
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
     - 119.6
     - ss_cold
     - missed
   * - settling_mc, 40 samples
     - ≤ 40 %
     - 119.0
     - tt, sample 5
     - missed
   * - active_current, bursts
     - ≤ 6 mA
     - 5.93
     - ff_hot
     - met with the schematic cells, missed with the extracted unit and
       switch cells
   * - active_current_static
     - ≤ 6 mA
     - 4.80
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
   * - wake_ratio, the project's row
     - ≤ 10
     - 382
     - ff_hot_low
     - missed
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
     - 118.7
     - ff_hot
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

The settling row reads the step bench's own t90 at each corner. It is
63.4 % of τmin (133.4 ps, 0→255) at ff, where every step but the carries
settles before the next edge, and 119.1 to 119.6 % at the other five
corners, where at least one step reads the whole hold (section 5.1 and
``doc/settling_attempts.rst`` section 12.3). The second cut read 119.3 to
120.0 % at every corner. In the samples at tt, 38 of the 40 read the short
sequence step by step, 62.9 to 84.1 % of τmin, and two (samples 5 and 37)
read the whole hold.

The same run on commit 49b5edc, before the bias revision of section 6.1,
compared the third cut with the second. The burst current rose by 0.08 mA
at ff_hot and kept 1.2 % of the row, the carrier DNL at ss moved from 0.69
to 0.67 LSB, and the other rows moved by no more than 0.2 mVpp, 0.01 GHz
and 0.02 LSB. The revision then moved swing from 312.5 to 312.8 mVpp,
swing_mc from 310.7 mVpp (sample 2) to 311.1 mVpp, bandwidth_mc from 6.59
to 6.58 GHz, and the samples of settling_mc from 62.6 to 80.5 % with
samples 27 and 40 at the whole hold to the figures above. Every other
figure of the table and of section 5.2 is the same at the precision given.


5. Budgets against the simulation
=================================

5.1 Time
--------

A turn-on step splits into the gate (from the pin's 50 % point to the
crossing of the tail and dump gates), the tail ramp (from that crossing to
10 % of the output's change) and the rise (10 to 90 %). The shares of the
0→255 step are listed in the following table, from
``tclsh bench/settle_study.tcl`` on the runs of ``bench/step_gates.sp`` that
``make -j6 attempt ATTEMPT=7`` makes. The gate's prediction is the later of
GT's rise through the resistor, 0.69 · R · 2.0 fF, and GD's fall through
its inverter's NMOS, 1.06 fF · VDD / 2 over the NMOS's current (352 and
203 µA/µm at tt and ss_cold from the device tables). The ramp and the rise
are predicted as in the second cut (its section 5.1), from the same tail,
pair and unit.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Share
     - Prediction
     - tt, predicted (ps)
     - tt, simulated (ps)
     - ss_cold, predicted (ps)
     - ss_cold, simulated (ps)
   * - Gate
     - the later of 0.69 · R · C_GT and C_GD · VDD / 2 / I_N
     - 12
     - 16.8
     - 19
     - 23.8
   * - Tail ramp
     - C_tail · (lift + kick) / I_unit
     - 85
     - 59.7
     - 91
     - 55.9
   * - Rise, 10 to 90 %
     - 2.2 · √(τ_tail² + τ_drain² + τ_out²)
     - 77
     - 57.4
     - 76
     - 49.6
   * - t90 of the row
     -
     -
     - 133.8
     -
     - 251.8

The gate takes 4 to 5 ps more than its prediction, which leaves out the
pin's own edge. The ramp and the rise are shorter than predicted, as in the
second cut, because part of the tail's charge moves at once into the unit's
drain when the switch closes. At ss_cold 0→255 settles in 129.3 ps, but the
next pin, which falls, disturbs the end of its hold, so the row reads the
whole hold there (``doc/settling_attempts.rst`` section 12.3).

5.2 Burst current
-----------------

The burst bench runs 16 envelope pulses back to back at τmin = 210.61 ps and
counts the VDD current and the positive current into each D pin. The figures
at the six corners are listed in the following table, from the sign-off run
of section 4.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 20 20

   * - Corner
     - idd_ma (mA)
     - from VDD (mA)
     - into pins (mA)
     - clamp drift (mV)
     - lowest VDDH (V)
   * - tt
     - 5.78
     - 4.98
     - 0.80
     - −116.4
     - 1.147
   * - ss
     - 5.63
     - 4.89
     - 0.74
     - −108.0
     - 1.014
   * - ff
     - 5.91
     - 5.02
     - 0.89
     - −119.3
     - 1.275
   * - ff_hot
     - 5.93
     - 5.06
     - 0.87
     - −88.5
     - 1.271
   * - ss_cold
     - 5.68
     - 4.92
     - 0.77
     - −105.8
     - 1.010
   * - ff_hot_low
     - 5.70
     - 4.97
     - 0.73
     - −76.8
     - 1.026

With the schematic cells the bursts draw 5.63 to 5.93 mA, worst at ff_hot.
With the extracted unit and switch cells they draw more than 6 mA at every
corner, so the row is missed.

The charge a unit toggle is compared with a hand count in the next table,
at tt. The burst sequence toggles 598 units in each pulse of seven samples,
4.06 × 10¹¹ unit toggles a second at τmin, and the simulated charge is the
burst current above the static current (supply bench, tt) divided by that
rate. The count takes half a toggle's edges as rising at 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Share a unit toggle
     - Predicted (fC)
     - Simulated, tt (fC)
   * - into the pins
     - 0.5 × 3.1 fF × 1.2 V = 1.84: the tail switch's gate 1.3 fF, the
       clamp's 0.4 fF, the inverter's 1.0 fF and the resistor 0.4 fF
     - 0.80 mA: 1.98
   * - from VDD above the static current
     - 0.5 × 1.2 fF × 1.2 V = 0.72: the dump gate and the inverter's drains
     - 0.22 mA: 0.53
   * - total
     - 2.56
     - 2.51

5.3 DNL
-------

The carrier DNL over 40 samples at each of tt, ss, ff and ff_hot comes from
the sign-off run of section 4. The split by device group below comes from
``make -j6 attempt ATTEMPT=7``, which keeps the mismatch of one group alone
in 40 samples at tt. The split switches mismatch off by model name (``sg13_``
devices and rppd), so the rhigh gate resistors keep theirs in every row.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mismatch kept, 40 samples
     - mean (LSB)
     - σ (LSB)
     - mean + 3σ (LSB)
     - σ at the MSB carry (LSB)
   * - all devices, tt
     - 0.235
     - 0.087
     - 0.496
     - 0.206
   * - units alone, tt
     - 0.169
     - 0.078
     - 0.402
     - 0.147
   * - pair alone, tt
     - 0.165
     - 0.057
     - 0.335
     - 0.150
   * - switches alone, tt
     - 0.089
     - 0.025
     - 0.163
     - 0.064

6. Power-down and wake-up
=========================

6.1 Operation
-------------

When PD rises, the thick-oxide header cuts the switched supply VDDH, PDB
opens the isolation switch between the bias loop's output NREF and the bias
node NBIAS, and the dump switches' gates are pulled low. The reference
current is held at zero by the bias generator. NBIAS keeps its charge on 21
pF of MOS capacitor and 46 pF of unit gates (tt), so that the units restart
at their working current when PD falls, and the VDD pin draws only its
leakage, at most 0.030 µA (row powerdown_current, ff_hot). The gate current
of the carrier pins is not counted.

This revision of the third cut changes two devices of the bias, and the
reasons are given in section 6.3. The following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Device
     - Third cut before
     - This revision
   * - reference node capacitor (XCNI)
     - sg13_lv_nmos 10/10 µm, five of them, 6.15 pF at tt
     - cap_cmim 64/64 µm, 6.15 pF at typical, ±10 % at the cap corners
   * - isolation switch (XMISO)
     - sg13_lv_nmos 1/1 µm, 5.2 kΩ at tt
     - sg13_lv_nmos 1/0.5 µm, 2.9 kΩ at tt

6.2 Wake-up and power-down current
----------------------------------

``bench/wake.sp`` starts the stage from all nodes at zero with code 255 held
and powers it down at 5, 8 and 12 µs for 100 ns, 1 µs and 20 µs, with PD
edges of 2 ns and Gear integration (section 6.3). A wake-up is the time from
PD's falling 50 % point until the output stays within 1 % of its value at
the end of the wake window, 2.9 to 4.0 µs later, and likewise for the clamp
node. The supply current is averaged from the moment PD comes within 0.1 %
of the supply over the first microsecond and over the rest of the 20 µs. The
figures at the six corners are listed in the following table, from
``make -j6 power-down`` on the tree of commit 71ddad8.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - ss_cold
     - ff_hot_low
   * - start-up from zero (ns)
     - 974
     - 2029
     - 537
     - 807
     - 1881
     - 1173
   * - wake-up after 100 ns (ns)
     - 1.3
     - 1.7
     - 12.0
     - 1.0
     - 11.7
     - 1.2
   * - wake-up after 1 µs (ns)
     - 5.3
     - 1.7
     - 19.1
     - 5.7
     - 13.7
     - 1.2
   * - wake-up after 20 µs (ns)
     - 125.8
     - 41.1
     - 142.5
     - 326.9
     - 70.9
     - 463.8
   * - clamp node after 100 ns (ns)
     - 192.9
     - 140.9
     - 279.7
     - 264.0
     - 119.0
     - 178.4
   * - clamp node after 1 µs (ns)
     - 231.1
     - 182.4
     - 303.7
     - 293.3
     - 153.6
     - 217.5
   * - clamp node after 20 µs (ns)
     - 251.3
     - 209.2
     - 307.2
     - 326.8
     - 173.4
     - 255.6
   * - supply in the first 1 µs (µA)
     - 0.116
     - 0.099
     - 0.186
     - 0.300
     - 0.046
     - 0.143
   * - supply from 1 to 20 µs (µA)
     - 0.0002
     - 0.0028
     - 0.0000
     - 0.0301
     - 0.0000
     - 0.0289
   * - NBIAS at entry (%)
     - 11.43
     - 11.81
     - 10.87
     - 16.28
     - 7.90
     - 15.11
   * - NBIAS after 20 µs (%)
     - 11.88
     - 12.08
     - 11.53
     - 18.43
     - 8.04
     - 17.38

NBIAS falls at entry by the same share before each of the three power-downs,
and the table gives it 50 ns after PD's rising 50 % point. The supply
current falls below the row's 1 µA within 2.7 to 10.4 ns of that point,
averages 0.30 µA at most over the first microsecond, and settles to the
static figure of row 6.

The figures were checked at tt against a count and a second run. The clamp
node's recovery after 100 ns, 192.9 ns, is close to a slew of its 19.8 pF
over 0.50 V at the 52.6 µA of the mirror's output PMOS, 186 ns (both from
the operating point that ``bench/loop.sp`` prints). The supply current from
1 to 20 µs at ff_hot, 0.0301 µA, is the figure of row 6 from its own
operating-point bench. The same wake and start-up benches with their
``.option method=gear`` line removed read 0.165 µA over the first
microsecond (the ringing of section 6.3 included in the average), 192.7 ns
for the clamp node after 100 ns, 122.2 ns for the wake-up after 20 µs and
2858.8 ns for the start-up from state 1 of section 6.5.

A power-down between pulses of up to 1 µs can count on the output at full
code within 1 % after 19.1 ns and on the clamp node within 1 % (about 9 mV,
the VX tolerance that the step row was run with in section 7 of
``doc/first_cut.rst``) after 304 ns, both at ff. A pulse should therefore
start 310 ns or more after PD falls. After 20 µs the output needs up to 464
ns (ff_hot_low) and the clamp node up to 327 ns (ff_hot).

6.3 Causes
----------

The first cut's wake bench showed three effects (design review R37). Each is
explained below with the run that shows it, followed by a fourth effect
found on the way.

**Supply current that reverses after entry.** The reversal came from the
trapezoidal rule, not from the stage. After each PD edge the current of the
ideal PD and VDD sources across the header's gate capacitance (sg13_hv_pmos
3,000/0.45 µm) rings from one time point to the next. At tt the VDD current
changed sign from each point to the next, up to 29 µA either way and still
11 µA at the end of the 20 µs power-down (``make sim BENCH=wake`` on commit
79cd7b8). In a copy of that netlist with ammeters in the header's source and
bulk, the same ringing current flowed in at the PD pin and out at the
header's source. A time average of it is close to zero, so the static figure
was never in doubt. With Gear integration the same bench reads a supply
current that falls below 1 µA within 7.4 ns of PD's rising 50 % point at tt
and never reverses. The bench now runs with Gear, and the circuit needs no
change.

**NBIAS sag at entry.** When VDDH collapses, the units' drains fall from
about 0.4 V to zero, the units leave saturation and their channels hold more
charge under the gate, which the isolated NBIAS supplies. With the header
held on through the power-down (probe ``header_on``), NBIAS moves by at most
0.02 % at entry, so the isolation switch's own charge plays no part. A rough
count, a third of the units' 46 pF times their 157 mV of overdrive
(``bench/loop.sp`` at tt) shared with 67 pF, gives 36 mV against the 42 mV
(11.4 %) simulated at tt. The charge returns when the drains rise at
wake-up, which is why the output is back within 1 % in 1.0 to 12.0 ns after
a short power-down. The sag needs no fix.

**Slow wake-up after a long power-down.** Two leaks discharge held nodes
during the power-down. The bias loop's reference node lost 27 nA at tt and
64 nA at ff_hot through the gate tunnelling of its thin-oxide MOS capacitor,
so the reference node fell by 29 mV (ss_cold) to 143 mV (ff_hot_low) over 20
µs, the loop restarted from there, and NREF, to which the isolation switch
reconnects NBIAS, came up low. The MIM capacitor leaves 0.11 and 2.5 nA, and
the node falls by 0 to 16 mV. The bias node loses 5.9 nA at tt and 27 nA at
ff_hot, of which the isolation switch carries 0.1 and 6.3 nA into the
collapsed NREF and its MOS capacitor 1.4 and 5.0 nA, the rest being the
units' gate tunnelling. These figures come from ``bench/hold_leak.sp``,
which holds each node at its level in power-down. After the wake-up NBIAS
has to recover this charge through the isolation switch, with a time
constant of its resistance times 67 pF. The shorter switch halves that
resistance and keeps the loop's phase margin at 79° or more (section 6.4).
The wake-up after 20 µs, from the probes of ``make -j6 power-down``, is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Wake-up after 20 µs (ns)
     - tt
     - ss
     - ff
     - ff_hot
     - ss_cold
     - ff_hot_low
   * - third cut before
     - 501.4
     - 313.1
     - 434.3
     - 776.8
     - 241.2
     - 1053.5
   * - MOS capacitor on the reference node
     - 365.5
     - 325.4
     - 296.0
     - 463.9
     - 282.9
     - 632.6
   * - 1/1 µm isolation switch
     - 201.1
     - 22.5
     - 240.8
     - 614.9
     - 28.2
     - 863.5
   * - this revision
     - 125.8
     - 41.1
     - 142.5
     - 326.9
     - 70.9
     - 463.8

The unit gates' own leakage is left, and the wake-up after 20 µs is still
more than ten times the one after 100 ns at every corner but ss_cold. The
wake bench runs in the sign-off too, and the project's own row
``wake_ratio`` in ``signoff/dca.toml`` holds that ratio to at most 10 at
every corner. It is missed and stands in ``signoff/pending``.

**Clamp node.** The clamp node falls at entry, to 0.24 to 0.46 V within 100
ns and to 0.00 to 0.27 V over 20 µs. When VDDH collapses, the bias of the
follower's sink (node NB) collapses with it, the follower's gate node rises
from 0.46 to 0.84 V and its output NMOS carries up to 0.40 mA out of the
clamp node at tt. The mirror's output PMOS, whose gate PB the bias unit on
the held NBIAS pulls to −0.07 V, carries up to 0.29 mA between the clamp
node and the collapsing VDDH. These figures come from
``bench/clamp_entry.sp`` at tt (``make -j6 power-down``). With code 0 held
through the power-down (``make sim BENCH=wake PARAMS=held=0``, tt) the node
recovers in 78 to 82 ns, since VDDH then decays slowly. Holding the node
would need the clamp source's wells and gates on the unswitched supply in
power-down, which draw their own leakage there. The recovery of up to 327 ns
is not held by a row of its own and is named in the reason of the row
``wake_ratio/schematic`` in ``signoff/pending``.

6.4 Bias loop stability
-----------------------

``bench/loop.sp`` breaks the loop at the follower's gate with a series
source of 1 V ac, and the loop gain is the return from the reference node
over the source. On one side of the break is a gate of 1 µm² and on the
other side the 6 pF reference node, so the ratio needs no correction. The
figures at the six corners are listed in the following table, from ``make
-j6 power-down``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - ss_cold
     - ff_hot_low
   * - loop gain (dB)
     - 51.0
     - 50.0
     - 44.8
     - 33.8
     - 55.5
     - 46.8
   * - dominant pole (kHz)
     - 18.1
     - 14.8
     - 51.0
     - 119.7
     - 13.9
     - 22.9
   * - unity gain (MHz)
     - 3.60
     - 3.35
     - 4.09
     - 3.02
     - 6.27
     - 2.89
   * - phase margin (°)
     - 83.2
     - 86.3
     - 79.1
     - 82.5
     - 86.3
     - 83.7

A calculation from the operating point that the bench prints estimates the
phase margin at tt. Above the dominant pole the follower's gain is its gm of
182.6 µS over the conductance at NREF: its own gm and gmb, the diode load's
194.9 µS and, once the bias node's 67 pF is a short, the isolation switch's
341.4 µS, 0.247 in all. The unity-gain frequency is then 0.247 times the
reference's 587.3 µS over 2π · 6.15 pF, 3.75 MHz. The switch and the bias
node add a pole at 0.44 MHz and a zero at 0.81 MHz, which cost 5.6° at 3.75
MHz, and the 0.72 pF of unit gates at NREF a pole at 164 MHz, which costs
1.3°. With 89.7° from the dominant pole, the estimate is 83.4° against 83.2°
simulated, and 3.75 against 3.60 MHz.

6.5 Start-up
------------

``bench/startup.sp`` starts the stage from two other states, the transient
beginning from an operating point with three nodes held. State 1 holds the
reference node, NBIAS and the clamp node at the supply, and state 2 holds
NBIAS at the supply and the other two at zero. Both end at the operating
point that ``op`` finds, within 1 %. The times to 1 % are listed below, from
``make -j6 power-down``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Start-up (ns)
     - tt
     - ss
     - ff
     - ff_hot
     - ss_cold
     - ff_hot_low
   * - state 1
     - 2859
     - 4962
     - 2093
     - 2425
     - 5521
     - 2786
   * - state 2
     - 2855
     - 4941
     - 2092
     - 2423
     - 5453
     - 2781

From either state the reference node falls to about 0.1 V at once, the
follower turns off, and the bias node falls from the supply at about 0.4
V/µs at tt (``startup.dat`` of the runs), which is the current that the
diode-connected unit at NREF draws through the isolation switch from 67 pF.
The output overshoots to 0.26 V at tt on the way while the units are
overdriven, and the slow discharge sets these times.

7. Faster DNL benches
=====================

7.1 Where the time went
-----------------------

The sign-off's benches took 38.5 CPU minutes on commit 29bddf4, of which
the DNL row took 25.7, each bench timed with GNU time around ``signoff sim
signoff/dca.toml BENCH --schematic`` over all its corners and samples. A
mismatch sample of the carrier DNL runs 16 transients of 0.75 ns at 4 ps
steps, one a code, and each starts from an operating point that needs gmin
stepping, about 300 iterations from zeros. The operating points took about
40 % of a sample's time (a probe deck with the operating points alone). The
static sweep at the corners fell back to gmin stepping at 180 to 256 of its
256 points, because each step in whole codes moves up to eight gates by the
full supply at once.

7.2 Changes
-----------

Two changes were kept, and neither touches the stage or the rows. The
carrier transients run at 10 ps steps instead of 4 ps, which leaves 25
points a period against the 16 that the reader needs, and their operating
points step gmin down by a factor of 2 instead of 10 (``option
gminfactor=2``), which took a quarter less time over 20 samples each at tt
and at ss with no operating point lost. The static sweep steps in quarter codes,
and between two whole codes the harness moves each forced pin linearly from
one code's level to the next (``codelevel`` in ``bench/harness.spice``), so
that each point starts from a close one. It falls back to gmin stepping at 3
to 82 of its 1021 points, and its reader keeps the whole codes. At a whole
code the pins are the code's bits, so every other bench sees no change.

Four other ways were tried on probe decks that are not committed, and
dropped:

- One transient that holds the 16 codes in turn, 0.75, 1 or 1.5 ns each,
  saves the 15 later operating points but moved the worst DNL or a step's
  DNL by up to 0.20, 0.06 and 0.06 LSB on the three samples at tt and at
  ff_hot_low. Holds of 1.5 ns did no better than 1 ns, so part of the stage
  settles far slower than any hold that would save time.
- A 0.5 ns transient read over its last period moved the worst DNL by at
  most 0.002 LSB on three samples at tt and at ff_hot_low, but by 0.011 to
  0.019 LSB on samples 26, 29, 34 and 36 at ss in a run of the whole row.
  There the last period of a 0.75 ns transient reads 0.008 to 0.018 LSB on
  the other side, so the two periods that the bench reads cancel what one
  period alone keeps of the start.
- Start values for all named nodes let the operating point of code 0
  converge in 7 iterations without gmin stepping, and those of the bias
  and clamp nodes and the gates alone in 15. The gates' values depend on
  the code, and ngspice holds a deck's start values for the whole run.
  Rereading the deck for each code (``alterparam`` and ``reset``) took
  0.2 s a code, about as long as the gmin stepping that it would save.
- A gmin factor of 2 in the static sweep lost the operating point of tt
  sample 3 at code 191.75, where gmin stepping, source stepping and the
  transient operating point all failed.

7.3 Comparison
--------------

``make -j7 method-compare`` runs each method and the one that it replaced
on three samples at tt, ss and ff_hot_low, and the static sweep also at the
six corners, and compares the DNL of every code. The replaced methods stay
as ``bench/dnl_carrier_fine.sp`` (4 ps steps) and
``bench/dnl_whole_codes.sp`` (whole-code steps). The table below is its
output on commit 2245c27, with seven runs at a time on the machine's eight
cores. It gives the worst DNL of each method, the largest change of any
code's DNL and the CPU seconds of each run. The target fails on a change
above 0.01 LSB.

.. code-block:: text

   method   corner      sample    before     after change (code)     CPU s     CPU s
   carrier  ff_hot_low       1    0.2057    0.2069  0.0012 (128)      9.59      4.75
   carrier  ff_hot_low       2    0.1364    0.1371  0.0007 (128)      8.76      4.63
   carrier  ff_hot_low       3    0.1687    0.1694  0.0007 ( 64)      8.26      4.26
   carrier  ss               1    0.1701    0.1711  0.0010 (128)      7.72      3.81
   carrier  ss               2    0.2127    0.2146  0.0019 (128)      7.79      3.75
   carrier  ss               3    0.2553    0.2560  0.0019 (128)      8.37      3.77
   carrier  tt               1    0.1978    0.1984  0.0010 ( 32)      7.80      3.86
   carrier  tt               2    0.1007    0.1008  0.0004 ( 64)      7.54      4.09
   carrier  tt               3    0.1373    0.1376  0.0005 ( 64)      7.73      4.01
   carrier  total                                                     73.6      36.9
   static   ff               -    0.0112    0.0112  0.0027 (129)     42.83      8.82
   static   ff_hot           -    0.0217    0.0217  0.0016 (128)     43.79      7.77
   static   ff_hot_low       -    0.0274    0.0274  0.0000 (190)     41.30      7.49
   static   ff_hot_low       1    0.5192    0.5192  0.0000 (135)     43.24      6.23
   static   ff_hot_low       2      none    0.4176                   46.96      7.51
   static   ff_hot_low       3    0.2073    0.2073  0.0000 ( 29)     46.89      6.82
   static   ss               -    0.0243    0.0243  0.0000 (222)     56.62     30.73
   static   ss_cold          -    0.0088    0.0088  0.0001 (128)     67.77     27.33
   static   ss               1    0.4557    0.4557  0.0000 (217)     46.38     15.81
   static   ss               2    0.3618    0.3618  0.0000 (225)     45.78     19.06
   static   ss               3    0.2154    0.2154  0.0000 (253)     50.47     17.12
   static   tt               -    0.0169    0.0169  0.0016 (129)     39.00      8.98
   static   tt               1    0.3766    0.3750  0.0015 (128)     34.75      8.95
   static   tt               2    0.2951    0.2960  0.0016 (129)     36.23      8.24
   static   tt               3    0.1259    0.1251  0.0015 (129)     42.69      7.05
   static   total                                                    684.7     187.9
   worst DNL in LSB before and after, largest change of any code's DNL; changes above 0.01 LSB: 0; runs where the replaced method read none: 1

At ff_hot_low sample 2 the replaced whole-code sweep fell into a state
without current from code 247 on, where the output reads −22 pV, and the
quarter-step sweep stayed at the operating point. The sign-off runs the
static sweep at the corners alone, where neither sweep entered that state,
and such a state reads as an LSB of zero or less or as a DNL far below −1
LSB, which fails the row. The transient start-up does not end in it at that
sample: the stage starts in 1196 ns from zero (``make sim BENCH=wake CORNER=ff_hot_low SEED=2``) and in 2844 and
2849 ns from the held states of section 6.5.

The sign-off's DNL row was run whole by both methods (``signoff sim
signoff/dca.toml dnl --schematic`` on commits 29bddf4 and 2245c27). Over
the 160 samples the worst DNL of a sample moved by at most 0.0013 LSB at
tt, 0.0025 at ss, 0.0012 at ff and 0.0022 at ff_hot, and the row moved from
0.6720 to 0.6731 LSB at ss. The row took 14.5 CPU minutes against 25.7, and
all the benches together 27.3 against 38.5 (the README's time table).

8. Runs
=======

Every figure names the command that made it. The sign-off figures of
section 4 come from ``make signoff``; the operating point, the time shares
and the DNL split from ``make -j6 attempt ATTEMPT=7``, run on the third cut
before the revision of section 6.1 and not run again on it. The power-down,
wake-up, loop and start-up figures come from ``make -j6 power-down``. The
sign-off and power-down runs were made on the tree of commit 71ddad8. The
figures of section 7 come from ``make -j7 method-compare`` on commit
2245c27, from ``signoff sim signoff/dca.toml BENCH --schematic`` for every
bench on commits 29bddf4 and 2245c27, seven runs at a time, and from probe
decks that are not committed.
