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
burst (sign-off run of section 4).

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
``make signoff`` on the tree of the commit that adds this report, and
``.ci/run`` on a clean clone of that commit, 49b5edc, wrote the same
figures. Each row is
the worst of the six corners, or of the samples where the row is sampled.
The settling rows of the samples run the short step sequence of
``bench/step.tcl`` (0, 255, 0, 1, 0, 127, 128, 127, 0).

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
     - 312.5
     - ff_hot
     - met
   * - swing_mc, 80 samples
     - ≥ 300 mVpp
     - 310.7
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
     - 119.1
     - tt, sample 27
     - missed
   * - active_current, bursts
     - ≤ 6 mA
     - 5.93
     - ff_hot
     - met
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
63.4 % of τmin (133.5 ps, 0→255) at ff, where every step but the carries
settles before the next edge, and 119.1 to 119.6 % at the other five
corners, where at least one step reads the whole hold (section 5.1 and
``doc/settling_attempts.rst`` section 12.3). The second cut read 119.3 to
120.0 % at every corner. In the samples at tt, 38 of the 40 read the short
sequence step by step, 62.6 to 80.5 % of τmin, and two (samples 27 and 40)
read the whole hold. The burst current rises by 0.08 mA at ff_hot against
the second cut and keeps 1.2 % of the row, and the carrier DNL at ss moves
from 0.69 to 0.67 LSB. The other rows move by no more than 0.2 mVpp,
0.01 GHz and 0.02 LSB.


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

The bursts draw 5.63 to 5.93 mA, worst at ff_hot, 1.2 % inside the row.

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
in 40 samples at tt. The split switches mismatch off by model name (sg13_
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

``bench/wake.sp`` starts the stage from all nodes at zero, powers it down for
100 ns and then for 20 µs, and wakes it each time (``make sim BENCH=wake``,
tt). The output settles within 1 % in 1.60 µs after start-up, 5.3 ns after
the short power-down and 501 ns after the long one, and NBIAS sags by 11.5
and 11.9 % during them, against 1.60 µs, 9.5 ns and 501 ns in the second cut.
The power-down entry and the wake-up were not designed again in this cut;
their causes are the subject of design review R37 and stay open.

7. Runs
=======

Every figure names the command that made it. The sign-off figures come from
``make signoff``; the operating point, the time shares and the DNL split
from ``make -j6 attempt ATTEMPT=7``; the wake-up from ``make sim
BENCH=wake``. All were run on the tree of the commit that adds this report.
