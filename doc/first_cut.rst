=====================================
Amplitude stage (DCA): the first cut
=====================================

1. Design
=========

The first cut is topology B of the architecture, the lead candidate B-lead,
drawn as a hierarchical SPICE schematic of kit devices (``netlist/dca.spice``
up to commit 01b3de1, which holds its netlist and its driver bench
``bench/driver.sp``; the second cut of ``doc/second_cut.rst`` replaced both).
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

The code pins load the envelope memory's output drivers with the
capacitances in the next table. Each is the positive charge into the pin per
rising edge divided by VDD, in the 16-pulse burst of section 5.2
(``signoff sim signoff/dca.toml burst --schematic`` on commit 14db7f6). They
add up to 2.9 pF at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Pin
     - tt (fF)
     - six corners (fF)
   * - D0
     - 10.4
     - 9.9 to 11.0
   * - D1
     - 21.8
     - 20.6 to 22.8
   * - D2
     - 48.7
     - 44.4 to 52.5
   * - D3
     - 87.1
     - 82.4 to 91.0
   * - D4
     - 194.8
     - 177.7 to 210.0
   * - D5
     - 348.4
     - 329.4 to 364.1
   * - D6
     - 779.3
     - 710.7 to 839.8
   * - D7
     - 1424.4
     - 1342.3 to 1496.1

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
     - 0.43 to 0.61
     - ss
     - met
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
     - 13.54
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
channel 15, ``doc/envelope_study.rst``). The settling rows in the table come
from ``.ci/run`` on commit ccc492f, the first with the study, whose schematic
and benches are those of commit 9c72b56. The rows dnl and active_current come
from the repaired benches of commit 14db7f6 on the same schematic (sections
5.2 and 5.3). Every corner reads 118.8 to 119.5 % of
τmin, which is the 250 ps hold itself, because the one-LSB steps and the
carries never settle within it (section 5.1). Before the study existed, a
stand-in file of 210 ps gave 9.57 mA at tt and 10.30 mA at ff_hot
(``make sim BENCH=burst``), and the study's τmin gives 9.55 and 10.28 mA on
the two-pulse bench that counted the VDD current alone.

5. Binding rows against the budgets
===================================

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

The burst bench runs 16 envelope pulses back to back at τmin = 210.61 ps, as a
burst of the 15.6 MHz mean-PRF mode does, 23.6 ns in all. Its figure
``idd_ma`` is the average VDD current plus the positive current into each D
pin over the burst, so the charge that the envelope memory pushes into the
pins stays in the row, while the bench inverters' own capacitance, which
belongs to the memory, does not count (R30). The figures at the six corners
are listed in the following table (``signoff sim signoff/dca.toml burst
--schematic`` on commit 14db7f6).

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
     - 12.41
     - 9.65
     - 2.76
     - −202.8
     - 1.022
   * - ss
     - 11.23
     - 8.90
     - 2.32
     - −189.2
     - 0.891
   * - ff
     - 13.54
     - 10.33
     - 3.21
     - −201.1
     - 1.141
   * - ff_hot
     - 13.50
     - 10.36
     - 3.14
     - −139.1
     - 1.131
   * - ss_cold
     - 11.26
     - 8.90
     - 2.36
     - −177.3
     - 0.866
   * - ff_hot_low
     - 11.77
     - 9.22
     - 2.54
     - −136.7
     - 0.906

The bursts draw 11.2 to 13.5 mA against 6 mA, worst at ff. The two-pulse
bench of the first cut counted the VDD current alone and read 8.66 to
10.28 mA. The pins add 2.3 to 3.2 mA, and the longer burst adds the
clamp node's sag. The clamp node falls by 137 to 203 mV from the start of
the first pulse to the end of the last (R32), because its pull-up cannot
supply the charge that lifts the off tails, and the switched supply dips to
0.87 V at ss_cold and 0.91 V at ff_hot_low (R36). The static share is 4.75 mA
(supply bench, tt). A 4 ps step limit reads ``idd_ma`` within 0.1 % and the
drift within 0.1 mV of a 2 ps limit at tt and ff_hot_low.

The pins' share agrees with a hand count within a factor of two. Each unit's
driver loads its pin with 1.3 µm of NMOS and 3.5 µm of PMOS gate at 0.13 µm,
6.9 fF at 1.60 and 1.38 fF/µm (device tables at tt, VGS = VDS = 0.6 V), and
the pins see 299 unit edges in each pulse of 7 τmin. C·V·f then gives
1.68 mA against the simulated 2.76 mA. The drivers' drains swing against
their gates, and counting the gate-drain capacitance once more for it gives
2.28 mA.

Of the VDD share above the static current, most is gate charge. A hand count
of the switched capacitance per unit on the first cut's two-pulse bench
(switch and clamp gates 2.7 µm, driver gates 8.5 µm, with their drains,
about 11 fF for each toggle) gave about 5.4 mA of gate charge, 12 % above the
4.8 mA simulated then. About four fifths of it is the drivers' own
capacitance, because each unit carries a whole driver sized for speed. The
budget of architecture section 4.3 counted the switches and clamps alone.

5.3 DNL
-------

The sampled DNL row measures the carrier's amplitude, because the static
sweep does not track it under mismatch (R38). In each Monte Carlo sample the
bench (``bench/dnl.tcl`` with ``bench/dnl_carrier.sp``) runs a 0.75 ns
transient at 4 GHz for 16 codes, code 0, each bit alone and each running sum
2^j − 1, and takes each code's fundamental as a phasor over the last two
periods. The segments share only the loads, so each bit adds its own phasor,
but the loads and the pairs compress the sum by 5.4 to 6.1 % at full code.
The running sums give that compression as a complex gain against the
magnitude of the summed bits, and every code is code 0 plus the gain at its
sum times the sum. The 16 measured codes are reproduced exactly, so every
carry 2^j is measured directly. A plain sum of the bits alone reads −2.33 LSB
at the MSB carry at tt without mismatch, where the bench reads 0.004 LSB
(``make sim BENCH=dnl_carrier``). The corner runs
keep the whole static sweep of 256 codes, which sees every interaction of
the codes, for ``dnl_systematic``.

Over 40 samples the worst DNL of the carrier reaches 0.43 (tt), 0.61 (ss),
0.50 (ff) and 0.50 LSB (ff_hot) at mean + 3σ, and meets the row's 0.75 LSB
(``signoff sim signoff/dca.toml dnl --schematic`` on commit 14db7f6). The
static sweep of the first cut read 1.06, 1.31, 0.91 and 1.37 LSB on the same
draws. Without mismatch the static sweep stays below 0.03 LSB at every
corner.

The sampled bench and the 4 GHz corner bench (``dnlrf``, 1 ns at 2 ps steps,
19 codes) were run on the same three samples at tt and at ff_hot_low
(``make dnl-compare`` on commit 14db7f6). Their worst DNL over the corner
bench's steps is listed in the next table. Every difference is below the
0.05 LSB that the method must hold.

.. list-table::
   :header-rows: 1
   :widths: 18 12 22 22 26

   * - Corner
     - Sample
     - 4 GHz bench (LSB, code)
     - sampled bench (LSB, code)
     - sampled, all codes (LSB, code)
   * - tt
     - 1
     - 0.159 (64)
     - 0.158 (64)
     - 0.211 (192)
   * - tt
     - 2
     - 0.109 (64)
     - 0.109 (64)
     - 0.151 (224)
   * - tt
     - 3
     - 0.160 (32)
     - 0.159 (32)
     - 0.195 (192)
   * - ff_hot_low
     - 1
     - 0.132 (255)
     - 0.130 (32)
     - 0.187 (192)
   * - ff_hot_low
     - 2
     - 0.185 (128)
     - 0.186 (128)
     - 0.186 (128)
   * - ff_hot_low
     - 3
     - 0.179 (128)
     - 0.180 (128)
     - 0.248 (192)

The worst code of a sample often lies outside the corner bench's steps, at a
carry with the MSB on (192 and 224), where the compression adds about
−0.05 LSB to the carry's own error.

A describing function was tried first and missed. The stage's dc transfer
over the carrier's ±0.3 V swing, swept for the same 16 codes and turned into
its fundamental, cost 13 CPU s a sample against about 24 s for the
transients. On the same six samples its worst DNL differed from the 4 GHz
bench by +0.13 (tt, sample 1), −0.01, −0.03, +0.08 (ff_hot_low, sample 1),
−0.11 (ff_hot_low, sample 2) and −0.04 LSB, three misses of 0.05 LSB. The
error sits at the MSB carry, where the dc transfer gave −0.29 LSB against
−0.09 LSB at 4 GHz in sample 1 at tt, and no amplitude of the transfer from
0.20 to 0.30 V fits all of the samples. The trial's deck and script, ``bench/dnl_bits.sp`` and
``bench/describing.tcl``, are kept in commit 14db7f6 and removed after it.

The split of the spread by device group comes from the 40 samples at tt, run
again with the mismatch of one group switched off, and with the mismatch of
every device but one group switched off (``make dnl-split`` on commit
14db7f6). The units include the bias reference's, and the other devices are
the clamps, drivers, neutralisers, dump replicas, bias, clamp source, header
and resistors. A device without mismatch draws no random numbers, so a dummy
tied to VSS follows each one and draws them, and every other device keeps
the values of its sample. The worst DNL and the spread of three carries are
listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Mismatch in
     - mean (LSB)
     - σ (LSB)
     - mean + 3σ
     - σ at 128
     - σ at 64
     - σ at 32
   * - all devices
     - 0.213
     - 0.071
     - 0.426
     - 0.177
     - 0.124
     - 0.103
   * - all but the units
     - 0.173
     - 0.068
     - 0.377
     - 0.156
     - 0.090
     - 0.053
   * - all but the pair
     - 0.192
     - 0.080
     - 0.431
     - 0.166
     - 0.110
     - 0.082
   * - all but the switches
     - 0.209
     - 0.078
     - 0.443
     - 0.187
     - 0.117
     - 0.097
   * - all but the others
     - 0.213
     - 0.071
     - 0.425
     - 0.178
     - 0.124
     - 0.103
   * - the units alone
     - 0.176
     - 0.079
     - 0.414
     - 0.165
     - 0.099
     - 0.078
   * - the pair alone
     - 0.169
     - 0.059
     - 0.346
     - 0.155
     - 0.087
     - 0.043
   * - the switches alone
     - 0.086
     - 0.022
     - 0.152
     - 0.067
     - 0.035
     - 0.020

The other devices add nothing. In each sample the carries' errors of the
three groups alone add up to the error with every device, within a few
hundredths of an LSB at the MSB carry, so the groups' own spreads are the
split. Of their summed variances the units take 49 % at the MSB carry, 53 %
at 64 and 74 % at 32, the pair 43, 41 and 22 %, and the switches 8, 6 and
5 %. Over these 40 samples the units' and the pair's errors at the MSB carry
correlate by −0.31 by chance, so the spread with every device (0.177 LSB)
is smaller than the three alone would give together (0.236 LSB), and
switching one group off removes less than its own share. On the carrier the
pair matters about as much as the units at the MSB carry, against two thirds
to a quarter in the static sweep (R33).

With the KLU solver, 4 of the 160 sampled runs found no operating point at
one code (tt sample 21 at code 31, ss samples 8 and 32 at codes 0 and 64, ff
sample 40 at code 7), as did the 4 GHz bench at ff_hot_low sample 2 (code 6)
and five runs of the studies. Dynamic gmin stepping, true gmin stepping and
source stepping all failed at the reference loop's input node IBIAS, which
sits at 0.67 to 0.99 V over the corners against its start value of 0.8 V, or
at a forcing switch of the bench. The SPARSE solver finds each of them, at a
quarter more time, so the bench runs the codes that KLU left without data
again with SPARSE and prints their count as ``sparse_codes``, and the
studies' runs were repeated with SPARSE in the same way. Every sample now gives a value.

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
``make sim BENCH=burst`` with the stand-in file of section 4. The burst and
DNL figures of sections 2, 5.2 and 5.3 come from ``signoff sim
signoff/dca.toml burst --schematic``, ``signoff sim signoff/dca.toml dnl
--schematic``, ``make dnl-compare`` and ``make dnl-split`` on commit 14db7f6,
and the describing-function trial from ``make sim BENCH=dnl_bits SEED=N``
with ``bench/describing.tcl`` on the same commit.
