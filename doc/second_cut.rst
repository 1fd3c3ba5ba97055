======================================
Amplitude stage (DCA): the second cut
======================================

1. Design
=========

The second cut is topology B of the architecture, as the first cut was, with
its gates driven from the code pins (``netlist/dca.spice`` up to commit
51b3eb9, and ``netlist/attempts/4/dca.spice``; the third cut of
``doc/third_cut.rst`` replaced it). The resistively
loaded NMOS pair is split into eight binary-weighted segments that share two
120 Ω rppd loads. Each segment sits on its own tail over the current cell of
its bit, and the cell's current goes either to the tail or to a dump node
that a replica of the segment holds at the tail's level. A PMOS clamp lifts
the tail of an off segment to a clamp node that a flipped-voltage follower
holds VX below the switched supply. A thick-oxide PMOS header switches the
supply of the loads, the replicas, the clamp source and the dump gates'
inverters. ``doc/settling_attempts.rst`` records how this cut was chosen
from four attempts, and ``doc/first_cut.rst`` keeps the first cut, whose
netlist is that of commit 01b3de1.

The unit slice is listed in the following table. The parts that differ from
the first cut are the unit's length, the switches, the clamp and the gate
drive.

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
     - sg13_lv_nmos 10/2.5 µm in two fingers
     - 18 µA; the drawn cell adds a dummy, which LVS drops
   * - Steering switches (``dca_switch``)
     - sg13_lv_nmos 0.7/0.13 µm to the tail, 0.4/0.13 µm to the dump
     - the tail switch's gate is the pin
   * - Off-state clamp
     - sg13_lv_pmos 0.3/0.13 µm, bulk on the clamp node
     - gate on the pin, so it holds the tail while the bit is off
   * - Dump gate inverter
     - sg13_lv_nmos 0.15/0.13 µm and sg13_lv_pmos 0.35/0.13 µm, and a
       0.15/0.13 µm pull-down
     - supplied from the switched supply; the pull-down holds the dump gate
       low in power-down

The shared parts are those of the first cut, listed below. The bias
reference's replica switch follows the tail switch to 0.7 µm, and its units
are the 10/2.5 µm unit.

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
       16 pF

2. Ports
========

The ports are those of the first cut and are listed in the following table.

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
     - carrier, a sine of 0.15 V peak a side (0.3 V differential peak) from
       50 Ω a side, common mode VDD − 0.15 V. Rows 1 and 2 hold with this
       drive. A smaller carrier loses the swing, and a higher source
       resistance loses the bandwidth.
   * - OUTP, OUTN
     - output
     - into 100 Ω differential, with 100 fF from each output to VSS
   * - D0 to D7
     - input
     - code, CMOS; a bit of weight 2^k drives 2^k tail switches, clamps and
       dump gate inverters
   * - PD
     - input
     - high turns the stage off
   * - IBIAS
     - input
     - 54 µA sourced into the pin, 0 in power-down. The pin is the gate of
       the bias loop's follower and sits close to VDD at ss and ss_cold. The
       source must hold 54 µA there with little voltage across it.
   * - VX
     - input
     - 0.30 V ± 10 mV

The code pins load the envelope memory's output drivers with the
capacitances in the next table, each the positive charge into the pin per
rising edge divided by VDD in the 16-pulse burst (sign-off run of section 4).
They add up to 0.78 pF at tt, against 2.9 pF in the first cut.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Pin
     - tt (fF)
     - six corners (fF)
   * - D0
     - 3.0
     - 2.9 to 3.2
   * - D1
     - 6.0
     - 5.8 to 6.4
   * - D2
     - 12.3
     - 12.0 to 13.2
   * - D3
     - 24.0
     - 23.1 to 25.7
   * - D4
     - 49.1
     - 47.9 to 53.0
   * - D5
     - 95.8
     - 92.6 to 102.8
   * - D6
     - 196.4
     - 191.4 to 211.9
   * - D7
     - 397.3
     - 384.7 to 429.1

3. Operating point
==================

The levels below come from ``bench/levels.sp`` at full code with the input
steered by +0.3 V (``make -j6 attempt ATTEMPT=4``, whose netlist is this
cut's). The clamp level, the header and the pair are those of the first cut.
The narrower tail switch drops about 13 mV more than the first cut's, and
the longer unit needs 13 mV more drain voltage to saturate, so the units keep
35 mV of margin at ss, against 61 mV in the first cut and −9 mV in
attempt 1.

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
     - 275
     - 308
     - 320
     - 282
     - 286
   * - header drop (mV)
     - 27
     - 44
     - 17
     - 21
     - 45
     - 30
   * - pair margin VDS − VDSsat (mV)
     - 125
     - 99
     - 148
     - 73
     - 211
     - −3
   * - unit margin VDS − VDSsat (mV)
     - 217
     - 35
     - 395
     - 368
     - 71
     - 145
   * - unit VDS / reference VDS (mV)
     - 395 / 387
     - 249 / 244
     - 536 / 518
     - 574 / 527
     - 219 / 210
     - 354 / 347
   * - full-scale error (%)
     - 0.18
     - 0.18
     - 0.45
     - 0.91
     - 0.40
     - −0.06
   * - off pairs at code 0 (LSB)
     - 0.03
     - 0.02
     - 0.02
     - 1.10
     - 0.00
     - 0.91

At ff_hot_low the steered pair device sits 3 mV inside triode at full code,
as in the first cut, and the header drops 44 to 45 mV at the slow corners.

4. Results on the schematic
===========================

The stage has no layout yet, so ``signoff run signoff/dca.toml`` holds every
row to the schematic (items ``ROW/schematic``). The figures below come from
``make signoff`` on the tree of the commit that adds this report, and
``.ci/run`` on a clean clone of commit c3924eb wrote the same figures. Each
row is
the worst of the six corners, or of the samples where the row is sampled. The settling rows of the samples run the short
step sequence of ``bench/step.tcl`` (0, 255, 0, 1, 0, 127, 128, 127, 0),
which holds the slowest steps of the corners.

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
     - 312.3
     - ff_hot
     - met
   * - swing_mc, 40 samples
     - ≥ 300 mVpp
     - 310.4
     - ff_hot, sample 7
     - met
   * - bandwidth
     - ≥ 5 GHz
     - 6.51
     - ff_hot_low
     - met
   * - bandwidth_mc, 40 samples
     - ≥ 5 GHz
     - 6.59
     - tt, sample 2
     - met
   * - dnl, mean + 3σ of 40 samples
     - ≤ 0.75 LSB
     - 0.69
     - ss
     - met
   * - dnl_systematic
     - ≤ 0.75 LSB
     - 0.027
     - ff_hot_low
     - met
   * - dnl_rf
     - ≤ 0.75 LSB
     - 0.107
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
     - 120.0
     - ss_cold
     - missed
   * - settling_mc, 40 samples
     - ≤ 40 %
     - 119.7
     - tt, sample 26
     - missed
   * - active_current, bursts
     - ≤ 6 mA
     - 5.85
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
     - ff_hot_low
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

Against the first cut, the burst current falls from 13.5 to 5.85 mA and
meets the row, the carrier DNL at ss moves from 0.61 to 0.69 LSB (the same
seeds draw other values once the devices change), and the settling rows
still read the whole hold.
The swing's margin at ff_hot falls from 5.3 to 4.1 %, and 3.5 % in the worst
sample.

5. Budgets against the simulation
=================================

5.1 Time
--------

The step bench times every step from the 50 % point of the last bit edge at
the D pins. A turn-on step of this cut splits into three shares: the gate,
which is the pin itself for the tail switch and one inverter for the dump
switch, the tail ramp, in which the unit current discharges the tail from
where the clamp and the gates' kick left it, and the rise of the tail's, the
unit drain's and the output's poles. The shares of the 0→255 step are listed
in the following table. The predictions are hand calculations from the
operating point of bit 0's slice (``make sim BENCH=device_caps``). At tt and
ss_cold the off tail holds 2.04 and 2.09 fF of pair sources, tail switch
drain and clamp drain, the lift from the clamp level to the working tail is
0.41 and 0.47 V, the overlaps of the tail switch and the clamp kick the tail
by 0.32 and 0.28 V when the pin rises, and the unit carries 17.6 and
17.0 µA. When the segment is on, the tail holds 2.40 and 2.46 fF against the
pair's gm of 0.148 and 0.160 mS, and the unit's drain holds 8.1 and 8.3 fF
against the tail switch's gm + gds of 0.284 and 0.300 mS. The output pole is
the 12.1 GHz that the first cut's ac probe found with ideal sources for the
same pair, loads and neutralisers. The simulated shares come from
``tclsh bench/settle_study.tcl`` on the step runs of ``make shares``, which
also runs the probe with each unit replaced by an ideal sink of its own
current, and the dump gate's delay from ``make sim BENCH=step_nodes``.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Share
     - Prediction
     - tt, predicted (ps)
     - tt, simulated (ps)
     - ss_cold, predicted (ps)
     - ss_cold, simulated (ps)
   * - Gate, dump switch
     - C_GD · VDD / 2 / I_N of the inverter (1.2 fF; 56 and 32 µA, scaled
       from an operating point of one 0.2/0.13 µm NMOS at VGS = VDD and
       VDS = VDD / 2 in a deck that was not kept), plus half the pin's 20 ps
       edge
     - 23
     - 20
     - 31
     - 33
   * - Tail ramp, to 10 % of the output
     - C_tail · (lift + kick) / I_unit
     - 85
     - 57; 77 with ideal units
     - 91
     - 61; 81 with ideal units
   * - Rise, 10 to 90 %
     - 2.2 · √(τ_tail² + τ_drain² + τ_out²)
     - 77
     - 89
     - 76
     - 68
   * - t90, the last 20 ps before the next edge left out
     - ramp + rise
     - 162
     - 146
     - 167
     - 129
   * - t90 of the row
     - 
     - 
     - 251
     - 
     - 253

The ramp's prediction is 49 % above the simulation and within 13 % of the
probe without the units' drain capacitance: when the tail switch closes,
part of the tail's excess charge moves at once into the unit's drain, which
the prediction leaves out, and comes back later in the rise. The gate and the
rise agree within 15 %. The predicted shares leave the row's
84.2 ps at both corners, and the row itself reads the whole hold, because in
the last 10 to 20 ps before each next edge the pins that fall move their
bits' tails and the output by 2.3 to 4.4 half-bands
(``doc/settling_attempts.rst`` section 3).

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
     - 5.72
     - 4.97
     - 0.75
     - −128.1
     - 1.146
   * - ss
     - 5.60
     - 4.90
     - 0.70
     - −116.2
     - 1.013
   * - ff
     - 5.84
     - 5.01
     - 0.82
     - −134.5
     - 1.274
   * - ff_hot
     - 5.85
     - 5.05
     - 0.79
     - −96.1
     - 1.269
   * - ss_cold
     - 5.64
     - 4.91
     - 0.72
     - −112.4
     - 1.010
   * - ff_hot_low
     - 5.65
     - 4.97
     - 0.68
     - −85.9
     - 1.025

The bursts draw 5.60 to 5.85 mA, worst at ff_hot, 2.5 % inside the row. The
pins take 0.68 to 0.82 mA of it and VDD the rest, of which 4.75 to 4.80 mA is
the static current.

The charge per unit toggle is compared with a hand count in the next table.
The burst sequence toggles 598 units in each pulse of seven samples, which
is 4.06 × 10¹¹ unit toggles a second at τmin. The simulated charge is the
current above the static 4.76 mA (supply bench, tt) divided by that rate, at
tt. The predictions count half a toggle's edges as rising: the pin charges
the tail switch gate (1.3 fF with its overlaps), the clamp gate (0.4 fF) and
the inverter's gates (about 1.0 fF) on each rising edge, and the dump gate's
inverter charges the dump switch gate and its own drains (1.2 fF) on each
falling pin edge. The lift of the off tails is drawn from the clamp node's
capacitor, which sags instead (section 5.4), so it does not reach VDD within
a burst.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Share a unit toggle
     - Predicted (fC)
     - Simulated, tt (fC)
   * - into the pins
     - 0.5 × 2.7 fF × 1.2 V = 1.62
     - 0.75 mA: 1.85
   * - from VDD above the static current
     - 0.5 × 1.2 fF × 1.2 V = 0.72
     - 0.21 mA: 0.52
   * - total
     - 2.34
     - 2.37

The total agrees within 2 %, the pins' share within 13 % and the VDD share
within 40 %. Row 6 leaves 3.0 fC a unit toggle above the static current at
tt and at ff.

5.3 DNL
-------

The sampled DNL row measures the carrier's amplitude at each bit and its
running sum (``bench/dnl.tcl``, ``doc/first_cut.rst`` section 5.3). Its
figures come from the sign-off run of section 4; the split by device group
below comes from ``make -j6 attempt ATTEMPT=4``, which keeps the mismatch of
one group alone in 40 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mismatch kept, 40 samples
     - mean (LSB)
     - σ (LSB)
     - mean + 3σ (LSB)
     - σ at the MSB carry (LSB)
   * - all devices, tt
     - 0.231
     - 0.107
     - 0.551
     - 0.230
   * - all devices, ff_hot
     - 0.241
     - 0.120
     - 0.600
     - 0.252
   * - units alone, tt
     - 0.180
     - 0.074
     - 0.402
     - 0.172
   * - pair alone, tt
     - 0.165
     - 0.056
     - 0.333
     - 0.150
   * - switches alone, tt
     - 0.091
     - 0.022
     - 0.156
     - 0.066

At the MSB carry the three groups alone give σ = 0.238 LSB together in
quadrature, against 0.230 LSB with all devices. Of their summed variances the
units take 52 %, the pair 40 % and the switches 8 %, as in the first cut
(49, 43 and 8 % of a spread of 0.177 LSB with all devices), while attempt 1,
with 10/2 µm units and 0.4 µm tail switches, gave 53, 26 and 21 % of
0.264 LSB. The row itself is sampled at tt, ss, ff and ff_hot in the sign-off
run (section 4), worst at ss.

5.4 Clamp node and switched supply
----------------------------------

In the burst runs of section 5.2, over the 16 pulses the clamp node falls
by 86 to 135 mV, against 137 to 203 mV in the first cut, because the narrower clamps and switches lift less
charge (R32). The switched supply dips to 1.010 V at ss_cold and 1.025 V at
ff_hot_low, 25 mV below its static level, against 0.87 and 0.91 V in the
first cut (R36), because the burst draws half the current through the
header. The clamp source is unchanged; charge from the complementary edge
held the node within 43 mV in attempt 3, at 0.5 mA more.

6. Power-down and wake-up
=========================

``bench/wake.sp`` starts the stage from all nodes at zero, powers it down for
100 ns and then for 20 µs, and wakes it each time (``make sim BENCH=wake``,
tt). The output settles within 1 % in 1.60 µs after start-up, 9.5 ns after
the short power-down and 501 ns after the long one, and NBIAS sags by 11.5
and 11.9 % during them. The first cut read 1.40 µs, 1.2 ns and 447 ns with a
sag of 11 %, and attempt 1, with the 10/2 µm unit (``make sim BENCH=wake
NETLIST=netlist/attempts/1/dca.spice``), 1.42 µs, 1.05 ns and 438 ns. The
power-down entry and the wake-up were not designed again in this cut; the
cause of the slow wake-up after a long power-down stays open.

7. Runs
=======

Every figure names the command that made it. The sign-off figures come from
``make signoff``; the attempts, the operating point and the DNL split from
``make -j6 attempt ATTEMPT=4``; the time shares from ``make shares``,
``make sim BENCH=device_caps`` and ``make sim BENCH=step_nodes`` at tt and
ss_cold; the wake-up from ``make sim BENCH=wake``. All were run on the tree of
the commit that adds this report.
