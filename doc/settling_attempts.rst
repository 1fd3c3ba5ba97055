==============================================================
Amplitude stage (DCA): attempts of the second and third cuts
==============================================================

1. Design of the attempts
=========================

The first cut misses three binding rows on the schematic, and they compete
for the same devices: settling (row 5, t90 within 40 % of τmin = 210.61 ps,
that is 84.2 ps), the burst current (row 6, 6 mA) and the carrier DNL (row 3,
0.75 LSB at mean + 3σ). Attempts 1 to 4 change the first cut's schematic
along the levers of architecture section 4.4, and attempt 4 became the second
cut. Attempts 5 to 7 change the second cut along the levers of architecture
section 4.5, the gate drive and the clamp, and attempt 7 became the third
cut. Every attempt is measured in full at the six corners of the
specification. None meets the three rows together, so this record holds
seven attempts, the single run of topology A, a run with an ideal driver and
a written bound on settling.

Every attempt is a complete netlist in ``netlist/attempts/N/``. The second
cut, the netlist of commit 51b3eb9, differs from
``netlist/attempts/4/dca.spice`` only in its banner, and so does the third
cut, ``netlist/dca.spice``, from ``netlist/attempts/7/dca.spice``. One
command runs an attempt, and a second prints its table.

::

    make -j6 attempt ATTEMPT=N
    tclsh bench/attempt_study.tcl build/study/attempt_N

The first runs the step, burst, swing, ac, supply, leak and levels benches
at the six corners, the carrier DNL over the 40 samples at tt and at ff_hot,
and the tt samples again with the mismatch of one device group alone (the
units with the bias reference's, the pair segments, the steering switches).
For attempts 5 to 7 it also runs ``bench/step_gates.sp``, the step sequence
with bit 7's gates, tail and unit drain saved. The samples are signoff's:
``.option seed=N`` on the _mismatch model sections. A third command splits
each step of a step run into its shares.

::

    tclsh bench/settle_study.tcl build/sim/step/attemptN_CORNER -margin 20

It prints the delay from the last bit edge (50 % of the D pin) to 10 % of the
output's change, the rise from 10 % to 90 %, the t90 with the last 20 ps
before the next edge left out, the t90 of the step bench, and the largest
error in those 20 ps in half-bands. The shortened t90 and that error are a
probe, not the row, which counts the whole hold. On a run of
``bench/step_gates.sp`` it also prints, for each step that moves bit 7, the
time from the pin's 50 % point to the crossing of the tail and dump gates,
the level of that crossing, the ramp from the crossing to 10 % of the
output, the lead of the first gate that moves by 10 % of VDD (negative
before the pin's midpoint), the largest excursion of the unit drain outside
its levels before and after the step, and the output's overshoot beyond its
final value in half-bands. The runs of attempts 1 to 4 were made on the
netlists of commit 3c0203a with the benches of commit 01b3de1, and those of
attempts 5 to 7 on the netlists and benches of the commit that adds their sections.

2. Starting point
=================

The first cut drives each unit's switches and clamp through four skewed
inverters of 8.8 µm of gate a unit, steers with 1/0.13 µm switches and clamps
with a 0.7/0.13 µm PMOS (``doc/first_cut.rst``). The table below repeats its
figures against the three rows, from the CI run and the repaired benches
named in that report.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - First cut
     - Limit
   * - 5, settling, worst step
     - 118.8 to 119.5 % of τmin at the six corners, the whole hold
     - 40 %
   * - 6, 16-pulse bursts
     - 11.2 to 13.5 mA, of it 2.3 to 3.2 mA into the pins
     - 6 mA
   * - 3, carrier DNL, mean + 3σ
     - 0.43 (tt) to 0.61 LSB (ss)
     - 0.75 LSB

The drivers took 51 ps to the tail gate at tt and four fifths of the burst's
gate charge. The tail ramp took about 80 ps and the output node about 30 ps.

3. Attempt 1: gates on the pin
==============================

3.1 Schematic
-------------

Attempt 1 takes the levers that cost no charge: single-stage drivers sized to
their loads, and narrower switches and clamps. The changes from the first cut
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - First cut
     - Attempt 1
   * - Tail switch and clamp gates
     - two skewed inverters from the pin
     - the pin itself
   * - Dump switch gate
     - one inverter of 0.3/1.5 µm from the pin
     - one inverter of 0.2/0.4 µm from the pin
   * - Driver gate a unit
     - 8.8 µm in 8 devices, with two power-down pull-downs
     - 0.6 µm in 2 devices, with one pull-down on the dump gate
   * - Steering switches
     - 1/0.13 µm each
     - 0.4/0.13 µm each, and the bias reference's replica switch too
   * - Off-state clamp
     - PMOS 0.7/0.13 µm
     - PMOS 0.35/0.13 µm

3.2 Results
-----------

The figures of attempt 1 at the six corners are listed in the following
table (``make -j6 attempt ATTEMPT=1``).

========================  ======  ======  ======  ======  =======  ==========
Figure                        tt      ss      ff  ff_hot  ss_cold  ff_hot_low
========================  ======  ======  ======  ======  =======  ==========
worst t90 (ps)             251.0   251.8   251.1   251.3    252.4       251.9
worst t90 (% of τmin)      119.2   119.6   119.2   119.3    119.8       119.6
slowest step               0→255     0→1   0→255   0→255      0→1         0→1
carry t90 (ps)             250.0   250.0   250.0   250.0    250.0       250.0
burst current (mA)          5.74    5.70    5.86    5.86     5.71        5.67
of it into the pins (mA)    0.70    0.64    0.77    0.75     0.67        0.63
clamp drift (mV)          −117.7  −109.5  −121.4   −88.1   −107.7       −79.2
lowest VDDH (V)            1.144   1.010   1.271   1.267    1.007       1.023
swing (mVpp)               329.2   332.8   332.1   308.4    343.8       318.7
bandwidth (GHz)             6.62    6.62    6.53    6.71     6.64        6.51
static current (mA)         4.77    4.81    4.79    4.81     4.81        4.76
power-down current (µA)    0.000   0.003   0.000   0.030    0.000       0.029
code-0 carrier (dBc)       −66.1   −66.2   −66.2   −52.2    −66.8       −53.8
pair margin (mV)           124.1    94.8   148.0    71.9    208.4        −4.2
unit margin (mV)           177.9    −9.0   357.8   329.3     29.0       108.9
========================  ======  ======  ======  ======  =======  ==========

The carrier DNL over the 40 samples and its split are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mismatch kept, 40 samples
     - mean (LSB)
     - σ (LSB)
     - mean + 3σ (LSB)
     - σ at the MSB carry (LSB)
   * - all devices, tt
     - 0.259
     - 0.128
     - 0.643
     - 0.264
   * - all devices, ff_hot
     - 0.251
     - 0.139
     - 0.667
     - 0.272
   * - units alone, tt
     - 0.205
     - 0.087
     - 0.466
     - 0.201
   * - pair alone, tt
     - 0.160
     - 0.053
     - 0.320
     - 0.141
   * - switches alone, tt
     - 0.140
     - 0.056
     - 0.307
     - 0.125

The t90 of every step, in the order of the step sequence, is listed below.

==============  =====  =====  =====  ======  =======  ==========
t90 (ps)           tt     ss     ff  ff_hot  ss_cold  ff_hot_low
==============  =====  =====  =====  ======  =======  ==========
0→43            250.0  250.0  250.0   250.0    250.0       250.0
43→128          133.0  110.6  128.8   121.0    120.5       118.2
128→213         251.0  251.8  251.1   251.3    252.3       251.8
213→128         249.0  248.2  248.9   248.7    247.7       248.2
128→43          250.0  250.0  250.0   250.0    250.0       250.0
43→0             54.5   66.0   48.6    51.9     66.3        58.4
0→255           251.0  251.8  251.1   251.3    252.4       251.9
255→0            58.0   70.8   51.0    54.4     70.9        62.1
0→127           250.0  250.0  250.0   250.0    250.0       250.0
127→128, carry  249.0  248.1  248.9   248.7    247.6       248.1
128→127, carry  250.0  250.0  250.0   250.0    250.0       250.0
127→0            56.8   69.7   50.1    54.3     70.4        61.2
0→1             251.0  251.8  251.1   251.3    252.4       251.9
1→0              64.5   75.1   56.0   248.7     68.6       248.1
0→2             251.0  251.8  251.1   251.3    252.3       251.9
2→0              58.8   70.7   51.8   248.7     68.5       248.1
0→4             251.0  251.8  251.1   251.3    252.3       251.9
4→0              56.7   68.9   50.2   226.7     68.5       223.1
==============  =====  =====  =====  ======  =======  ==========

3.3 Reason
----------

Attempt 1 meets row 6 and misses rows 5 and 3. The bursts draw 5.67 to
5.86 mA (ff), half of the first cut's. The pins take 0.63 to 0.77 mA of it,
because they now charge the switch and clamp gates themselves, and the
static share is 4.76 to 4.81 mA. The carrier DNL is 0.64 LSB at tt and
0.67 LSB at ff_hot, larger than the first cut's 0.43 LSB, and the narrower
switches spread more (σ of the MSB carry 0.125 LSB with their mismatch
alone, against 0.067 before). Row 3 also samples ss, which the attempt runs
leave out: there the carrier DNL of the same 40 samples is 0.82 LSB
(``make sim BENCH=dnl_carrier CORNER=ss SEED=N
NETLIST=netlist/attempts/1/dca.spice`` for N = 1 to 40, sample 7 again
with SPARSE at code 128, where KLU found no operating point), over the
limit.

Every step to code 0 settles within 49 to 75 ps at the six corners, except
the steps from codes 1, 2 and 4 at ff_hot and ff_hot_low, where the off pairs
leak. Every step that turns a bit on reads the whole hold, except 43→128,
whose successor turns no bit off (111 to 133 ps). Their output does
settle: for the steps from code 0 the settle study at ss_cold gives a delay
of 57 to 66 ps, a rise of 40 to 56 ps and a t90 of 97 to 122 ps with the
last 20 ps left out. In those 20 ps the next step's falling pins move the tails of the bits they turn off, before the pins reach
their 50 % point, because the tail switch sits on the pin and conducts until
the pin falls below the unit's drain plus a threshold (about 0.8 V). The
error there is 2.3 to 4.0 half-bands at tt and ss_cold. No size of the pin-driven switch removes
this, because the switch must turn off within the first half of the pin's
edge.

The unit sources sit 9 mV inside triode at ss at full code with the input
steered by +0.3 V, against 61 mV of margin in the first cut, because the
narrower switch drops about 70 mV more. The swing keeps its margin there
(332.8 mVpp). The pair sits 4.2 mV inside triode at ff_hot_low, as in the
first cut, and the lowest swing is 308.4 mVpp at ff_hot.

4. Attempt 2: buffered gates
============================

4.1 Schematic
-------------

Attempt 2 moves the gates off the pin, so that nothing on the tail moves
before the pin's 50 % point. The changes from attempt 1 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Attempt 1
     - Attempt 2
   * - Tail switch and clamp gates
     - the pin itself
     - two inverters from the pin, 0.15/0.3 µm and 0.2/0.5 µm
   * - Dump switch gate
     - one inverter from the pin
     - a third inverter, 0.2/0.3 µm, on the tail gate, so the tail switch
       closes before the dump switch opens
   * - Power-down
     - the dump gate held low
     - the tail gate held low

4.2 Results
-----------

The figures of attempt 2 at the six corners are listed in the following
table (``make -j2 attempt ATTEMPT=2``).

========================  ======  =====  ======  ======  =======  ==========
Figure                        tt     ss      ff  ff_hot  ss_cold  ff_hot_low
========================  ======  =====  ======  ======  =======  ==========
worst t90 (ps)             171.2  251.4   142.8   251.1    251.8       251.5
worst t90 (% of τmin)       81.3  119.4    67.8   119.2    119.6       119.4
slowest step               0→255    0→1   0→255     0→1      0→1         0→1
carry t90 (ps)             250.0  250.0   250.0   250.0    250.0       250.0
burst current (mA)          6.44   6.07    6.72    6.72     6.07        6.31
of it into the pins (mA)    0.28   0.24    0.33    0.31     0.25        0.25
clamp drift (mV)          −103.4  −95.2  −106.8   −76.2    −96.7       −67.9
lowest VDDH (V)            1.136  1.002   1.260   1.254    0.997       1.014
swing (mVpp)               327.7  325.9   331.1   307.6    337.5       317.3
bandwidth (GHz)             6.62   6.62    6.53    6.71     6.64        6.51
static current (mA)         4.75   4.72    4.77    4.80     4.74        4.74
power-down current (µA)    0.000  0.003   0.000   0.030    0.000       0.029
code-0 carrier (dBc)       −66.0  −66.0   −66.1   −52.2    −66.7       −53.8
pair margin (mV)           125.7  101.6   148.9    72.7    213.4        −2.6
unit margin (mV)           165.7  −27.2   350.1   320.1      8.0        96.6
========================  ======  =====  ======  ======  =======  ==========

The carrier DNL over the 40 samples and its split are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mismatch kept, 40 samples
     - mean (LSB)
     - σ (LSB)
     - mean + 3σ (LSB)
     - σ at the MSB carry (LSB)
   * - all devices, tt
     - 0.277
     - 0.131
     - 0.670
     - 0.280
   * - all devices, ff_hot
     - 0.267
     - 0.140
     - 0.686
     - 0.280
   * - units alone, tt
     - 0.170
     - 0.082
     - 0.416
     - 0.158
   * - pair alone, tt
     - 0.159
     - 0.053
     - 0.317
     - 0.140
   * - switches alone, tt
     - 0.140
     - 0.067
     - 0.340
     - 0.131

The t90 of every step is listed below.

==============  =====  =====  =====  ======  =======  ==========
t90 (ps)           tt     ss     ff  ff_hot  ss_cold  ff_hot_low
==============  =====  =====  =====  ======  =======  ==========
0→43            161.0  214.9  133.9   131.5    215.0       149.0
43→128          169.7  225.1  142.3   139.1    223.9       156.9
128→213         168.9  226.1  141.4   140.9    224.3       160.3
213→128         135.9  214.0  103.3   107.6    219.6       138.6
128→43          149.9  185.2  122.3   118.7    187.4       100.0
43→0            122.1  191.1   89.9    97.8    197.2       125.3
0→255           171.2  234.3  142.8   140.7    235.5       160.9
255→0           128.8  199.5   94.7   102.5    207.3       132.3
0→127           162.3  213.2  135.6   133.1    250.0       151.0
127→128, carry  249.2  248.6  249.1   248.9    248.2       248.5
128→127, carry  250.0  250.0  250.0   250.0    250.0       250.0
127→0           126.1  198.0   92.4   101.0    205.6       129.4
0→1             150.8  251.4  124.7   251.1    251.8       251.5
1→0             129.1  197.9   94.8   248.9    195.6       248.5
0→2             154.0  206.8  127.0   251.1    208.2       251.5
2→0             125.2  193.1   92.0   248.9    195.1       248.5
0→4             155.2  208.2  128.2   251.1    208.6       251.5
4→0             123.6  191.2   90.9   228.3    195.1       225.3
==============  =====  =====  =====  ======  =======  ==========

4.3 Reason
----------

Attempt 2 misses rows 5 and 6, and meets row 3 at tt and ff_hot (0.67 and
0.69 LSB). One of its split runs (switches alone, sample 25) found no
operating point at code 64 with KLU and was run again at that code with
SPARSE, as ``bench/dnl.tcl`` does in the sign-off run.

At tt and ff every step but the carries settles within the hold (171 and
143 ps at worst), and no step carries a disturbance from its successor (at
most 0.6 half-band in the last 20 ps at tt). At the other corners 0→1 reads
the whole hold, with 0→127 at ss_cold and the steps between code 0 and
codes 1, 2 and 4 at ff_hot and ff_hot_low. The inverters cost the time: the
delay of the steps from code 0 is 113 to 128 ps at tt and 168 to 193 ps at
ss_cold, against 49 to 58 and 57 to 66 ps in attempt 1, while the rise stays
at 38 to 43 ps. The tail switch now closes while the dump switch still holds
the unit's drain, and the unit's current leaves the dump only when the third
inverter has switched: at tt the dump gate of bit 7 falls through half the
supply about 75 ps after the pin, the kicked tail starts to fall after it,
and the output moves at about 110 ps (``make sim BENCH=step_nodes
NETLIST=netlist/attempts/2/dca.spice``, step 0→255). The
bursts draw 6.07 to 6.72 mA: the charge a unit toggle above the static
current is 4.2 fC at tt, against 2.4 fC in attempt 1.

5. Attempt 3: charge from the complementary edge
=================================================

5.1 Schematic
-------------

Attempt 3 keeps the pin's charge of attempt 1 and adds the lever of the
complementary edge (review finding R35), with the gates slowed so that they
move after the pin's 50 % point. The changes from attempt 1 are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Attempt 1
     - Attempt 3
   * - Tail switch and clamp gates
     - the pin itself
     - the pin through an rppd of 0.5/19 µm (about 10 kΩ) a unit
   * - Complementary edge
     - none
     - a cap_cmim of 0.82 × 0.82 µm (about 1 fF) a unit from the dump gate
       to the tail

The capacitor is 0.5 times the tail's 1.9 fF, inside the range of 0.38 to
0.90 times that R35 gives over the corners. In a layout bit 0's capacitor
would be under the kit's minimum MIM width of 1.14 µm.

5.2 Results
-----------

The figures of attempt 3 at the six corners are listed in the following
table (``make -j6 attempt ATTEMPT=3``).

========================  =======  =====  =====  =======  =======  ==========
Figure                         tt     ss     ff   ff_hot  ss_cold  ff_hot_low
========================  =======  =====  =====  =======  =======  ==========
worst t90 (ps)              250.8  251.5  251.0    251.3    252.1       251.8
worst t90 (% of τmin)       119.1  119.4  119.2    119.3    119.7       119.6
slowest step              128→213  0→255  0→255  128→213      0→1       0→255
carry t90 (ps)              250.0  250.0  250.0    250.0    250.0       250.0
burst current (mA)           6.48   6.28   6.67     6.69     6.28        6.36
of it into the pins (mA)     1.18   1.09   1.30     1.27     1.12        1.07
clamp drift (mV)            −16.0  −17.0  −19.9     −2.7    −42.8        −2.4
lowest VDDH (V)             1.143  1.010  1.269    1.264    1.008       1.021
swing (mVpp)                333.5  336.6  336.4    311.7    348.4       322.0
bandwidth (GHz)              6.62   6.62   6.53     6.71     6.64        6.51
static current (mA)          4.77   4.81   4.79     4.81     4.81        4.76
power-down current (µA)     0.000  0.003  0.000    0.030    0.000       0.029
code-0 carrier (dBc)        −66.1  −66.3  −66.2    −52.3    −66.9       −53.9
pair margin (mV)            124.1   94.8  148.0     71.9    208.4        −4.2
unit margin (mV)            177.9   −9.0  357.8    329.3     29.0       108.9
========================  =======  =====  =====  =======  =======  ==========

The carrier DNL over the 40 samples and its split are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mismatch kept, 40 samples
     - mean (LSB)
     - σ (LSB)
     - mean + 3σ (LSB)
     - σ at the MSB carry (LSB)
   * - all devices, tt
     - 0.270
     - 0.105
     - 0.584
     - 0.239
   * - all devices, ff_hot
     - 0.259
     - 0.112
     - 0.596
     - 0.241
   * - units alone, tt
     - 0.188
     - 0.089
     - 0.455
     - 0.187
   * - pair alone, tt
     - 0.165
     - 0.056
     - 0.332
     - 0.149
   * - switches alone, tt
     - 0.126
     - 0.049
     - 0.274
     - 0.106

The t90 of every step is listed below.

==============  =====  =====  =====  ======  =======  ==========
t90 (ps)           tt     ss     ff  ff_hot  ss_cold  ff_hot_low
==============  =====  =====  =====  ======  =======  ==========
0→43            250.0  250.0  250.0   250.0    250.0       250.0
43→128          236.8  248.5  224.8   225.6    247.9       248.2
128→213         250.8  251.5  251.0   251.3    252.1       251.8
213→128         249.2  248.5   64.6    63.6    247.9        77.8
128→43          146.4  250.0  143.2   140.7    250.0       151.5
43→0             53.1   66.3   44.9    46.3     63.4        54.3
0→255           250.8  251.5  251.0   251.3    252.1       251.8
255→0            58.0   72.8   48.5    49.9     70.2        59.8
0→127           250.0  250.0  250.0   250.0    250.0       250.0
127→128, carry  249.2  248.4  249.0   248.7    247.9       248.2
128→127, carry  250.0  250.0  250.0   250.0    250.0       250.0
127→0            54.9   69.0   46.1    47.5     66.1        56.3
0→1             250.8  251.5  251.0   251.3    252.1       251.8
1→0              52.7   65.4   44.8    42.1     62.3        47.3
0→2             250.8  251.5  251.0   251.3    252.1       251.8
2→0              52.5   65.2   44.6    44.4     62.2        50.6
0→4             250.8  251.5  251.0   251.3    252.1       251.8
4→0              52.5   65.1   44.5    45.3     62.3        52.4
==============  =====  =====  =====  ======  =======  ==========

5.3 Reason
----------

Attempt 3 misses rows 5 and 6. The complementary edge does what R32 asked of
the clamp source: the clamp node drifts by 2 to 43 mV over 16 pulses instead
of 79 to 121 mV, because the dump gate's rising edge supplies the lift, and
the steps to code 0 take 42 to 73 ps at every corner. The turn-on steps
overshoot. At tt the capacitor pulls the tail of the 0→255 step 35 mV below
its working level, the closed switch pulls the unit's drain 80 mV down with
it, and the drain node (7.8 fF, of which 5.1 fF is the unit's gate-drain
overlap) recovers through the switch and the pair over more than 100 ps
(``make sim BENCH=step_nodes NETLIST=netlist/attempts/3/dca.spice``, nodes
``tail7`` and ``drain7``). The resistor does not keep the gates from moving
before the next pin's 50 % point: 1.0 to 3.0 half-bands remain in the last
20 ps. The pins draw 0.44 to 0.53 mA more than in attempt 1, and the bursts
6.28 to 6.69 mA. The carrier DNL meets row 3 (0.58 LSB at tt, 0.60 LSB at
ff_hot).

6. Attempt 4: attempt 1 with its matching restored
===================================================

6.1 Schematic
-------------

Attempt 4 keeps the gates of attempt 1 and adds the lever of a unit with
more gate area added in length, to bring row 3 back at ss. Three probes that
only widened the switches (the tail switch to 0.6 or 0.7 µm, or both back to
the first cut's 1 µm; ``make sim BENCH=dnl_carrier CORNER=ss`` over the 40
samples on netlists that were not kept) read 0.725 to 0.734 LSB at ss, so
the switches' spread alone did not set the row. The changes from attempt 1
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Attempt 1
     - Attempt 4
   * - Unit source
     - sg13_lv_nmos 10/2 µm
     - sg13_lv_nmos 10/2.5 µm, in the array and the bias reference
   * - Tail switch
     - 0.4/0.13 µm, and the bias reference's replica
     - 0.7/0.13 µm, and the bias reference's replica
   * - Dump switch
     - 0.4/0.13 µm
     - 0.4/0.13 µm
   * - Off-state clamp
     - PMOS 0.35/0.13 µm
     - PMOS 0.3/0.13 µm
   * - Dump gate inverter
     - 0.2/0.4 µm
     - 0.15/0.35 µm

The wider tail switch restores the units' drain voltage at ss, and the
narrower clamp and inverter pay for its gate charge.

6.2 Results
-----------

The figures of attempt 4 at the six corners are listed in the following
table (``make -j6 attempt ATTEMPT=4``).

========================  =======  ======  ======  =======  =======  ==========
Figure                         tt      ss      ff   ff_hot  ss_cold  ff_hot_low
========================  =======  ======  ======  =======  =======  ==========
worst t90 (ps)              251.2   252.2   251.2    251.5    252.7       252.1
worst t90 (% of τmin)       119.3   119.7   119.3    119.4    120.0       119.7
slowest step              128→213   0→255   0→255  128→213      0→1         0→1
carry t90 (ps)              250.0   249.9   249.9    250.0    249.9       250.0
burst current (mA)           5.72    5.60    5.84     5.85     5.64        5.65
of it into the pins (mA)     0.75    0.70    0.82     0.79     0.72        0.68
clamp drift (mV)           −128.1  −116.2  −134.5    −96.1   −112.4       −85.9
lowest VDDH (V)             1.146   1.013   1.274    1.269    1.010       1.025
swing (mVpp)                334.5   333.3   337.8    312.3    346.7       322.4
bandwidth (GHz)              6.62    6.62    6.53     6.71     6.64        6.51
static current (mA)          4.76    4.75    4.78     4.80     4.77        4.75
power-down current (µA)     0.000   0.003   0.000    0.030    0.000       0.029
code-0 carrier (dBc)        −66.2   −66.2   −66.2    −52.0    −66.8       −53.6
pair margin (mV)            124.9    98.6   148.4     72.8    210.8        −3.3
unit margin (mV)            217.0    34.8   395.0    368.0     70.7       145.3
========================  =======  ======  ======  =======  =======  ==========

The carrier DNL over the 40 samples and its split are listed below.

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

The t90 of every step is listed below.

==============  =====  =====  =====  ======  =======  ==========
t90 (ps)           tt     ss     ff  ff_hot  ss_cold  ff_hot_low
==============  =====  =====  =====  ======  =======  ==========
0→43            250.0  250.0  250.0   250.0    250.0       250.0
43→128          155.4   87.8  157.4   146.5    122.6       132.4
128→213         251.2  252.2  251.2   251.5    252.7       252.1
213→128         248.8  247.9  248.8   248.5    247.3       248.0
128→43          250.0  250.0  250.0   250.0    250.0       250.0
43→0             59.8   74.8   52.6    56.9     75.2        64.5
0→255           251.2  252.2  251.2   251.4    252.7       252.1
255→0            64.4   80.8   55.8    60.2     80.8        69.3
0→127           250.0  250.0  250.0   250.0    250.1       250.0
127→128, carry  248.8  247.8  248.8   248.5    247.2       247.9
128→127, carry  250.0  249.9  249.9   250.0    249.9       250.0
127→0            63.0   79.4   54.7    60.1     80.1        68.1
0→1             251.2  252.2  251.2   251.5    252.7       252.1
1→0              74.2   88.1   63.3   248.5     77.9       247.9
0→2             251.2  252.1  251.2   251.5    252.6       252.1
2→0              65.6   81.3   57.0   248.5     77.8       247.9
0→4             251.2  252.1  251.2   251.5    252.6       252.1
4→0              62.8   78.7   54.8   226.5     77.8       222.7
==============  =====  =====  =====  ======  =======  ==========

6.3 Reason
----------

Attempt 4 meets rows 3 and 6 and misses row 5. The bursts draw 5.60 to
5.85 mA (ff_hot), 2.5 % inside the row. The carrier DNL is 0.55 LSB at tt
and 0.60 LSB at ff_hot, and at ss 0.69 LSB over the same 40 samples
(``make sim BENCH=dnl_carrier CORNER=ss SEED=N
NETLIST=netlist/attempts/4/dca.spice``), 8 % below the row. The
units keep 35 mV of margin at ss. The steps behave as in attempt 1:
every step to code 0 settles within 53 to 88 ps except the small ones at
ff_hot and ff_hot_low, every step that turns a bit on but 43→128 reads the
whole hold, and the pins that fall put 2.3 to 4.4 half-bands into the last
20 ps of the preceding window. The lowest swing is 312.3 mVpp at ff_hot.

7. Topology A
=============

Topology A is the second cut with its eight segment tails tied into one, so
that the whole pair, every switch's tail side and every clamp share one node
(``make topology-a``). The step bench ran at tt and at ss_cold. Both corners
read the whole hold (119.3 and 120.0 % of τmin). With every clamp on the
common tail, the clamps of the off bits hold the tail at the clamp level, so
the low codes never reach the pair: at the end of their hold the one-LSB
steps are still 1,750 (tt) and 357 (ss_cold) half-bands from their final
values. Of the steps that turn bits on, only 0→255 (136 and 125 ps with the
last 20 ps left out) and, at ss_cold, 128→213 (94 ps) settle before the
next edge. Without the clamps, the bound of architecture section 4.4
applies: the common tail holds 255 × 2.0 fF
of pair, switch and clamp, about 0.52 pF, and at code 1 a single unit of
18 µA must move it by the 0.41 V between the off level and the working level,
which takes 0.52 pF × 0.41 V / 18 µA = 12 ns against 84 ps.

8. Choice of the second cut
===========================

Attempt 4 is the second cut: it is the only attempt of the four that meets
rows 3 and 6 at every corner, and it misses row 5 as every attempt does. It
became ``dca`` in ``signoff/dca.toml`` through ``netlist/dca.spice``, and
``doc/second_cut.rst`` reports it.

9. The third cut's task
=======================

The second cut reads the whole 250 ps hold on row 5 at every corner, and
for two reasons. A pin that falls opens its tail switch before the pin's
50 % point, because the switch conducts only while the pin stays a threshold
above the unit's drain, so the output moves before the next window begins
(design review R39 and R41). And at ff_hot and ff_hot_low the steps
between code 0 and codes 1, 2 and 4 settle only as the clamp node recovers
from the large turn-offs before them, because the off pairs' leakage there
follows the clamp's level.

Attempts 5 to 7 try the levers of architecture section 4.5 on the second
cut. Attempt 5 gives every unit a driver of two stages with a designed
overlap of its gates, attempt 6 adds a raised low level of the switch gates
from a replica of an off unit's drain and a clamp gate of its own, and
attempt 7 delays the pin's edge to the tail switch and the clamp by a
resistor, which draws no charge of its own. The driver figures of the
attempts are listed for the steps 0→255 (a large turn-on, the slowest step
of attempts 5 and 7 wherever they read the row step by step) and 255→0 (the
largest turn-off), at tt and ss_cold, from the runs of
``bench/step_gates.sp`` that ``make -j6 attempt`` makes. The predictions
beside them are hand values from the operating point of bit 0's slice in
the second cut (``doc/second_cut.rst`` section 5.1) and from the device
tables of ``make gmid`` (``doc/devices.rst``), read with ``gmid::lookup`` at
L = 0.13 µm, VGS = VDD and VDS = VDD / 2 (ss_cold at the grid's 1.075 V):
at tt and ss_cold an NMOS drives 352 and 203 µA/µm and a PMOS 173 and
104 µA/µm, and their gates hold 1.89 and 1.55 fF/µm at tt (1.83 and
1.49 fF/µm at ss_cold).

10. Attempt 5: a segment driver
===============================

10.1 Schematic
--------------

Attempt 5 drives both switch gates from inside the slice, so that neither
moves before the pin's midpoint. The changes from the second cut are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Second cut
     - Attempt 5
   * - Tail switch gate GT
     - the pin itself
     - an inverter of 0.15/0.6 µm on the pin's inverter
   * - Pin's inverter
     - none
     - 0.3/0.6 µm, output DB
   * - Dump switch gate GD
     - an inverter of 0.15/0.35 µm on the pin
     - an inverter of 0.15/0.6 µm on the pin through an rppd of 0.5/20 µm
       (about 10 kΩ) a unit
   * - Clamp gate
     - the pin
     - GT
   * - Clamp node capacitor
     - 16 pF
     - 64 pF, about 4,800 µm² more

The gate inverters' PMOS devices are four times the width of their NMOS
devices, so that the gate that turns on rises before the gate that turns off
falls, and the resistor is meant to delay GD's inverter by about as much
as the pin's inverter delays GT's. The larger clamp capacitor answers the small steps at
ff_hot (section 9).

10.2 Results
------------

The figures of attempt 5 at the six corners are listed in the following
table (``make -j6 attempt ATTEMPT=5``).

==========================  =====  =====  =====  ======  =======  ==========
Figure                         tt     ss     ff  ff_hot  ss_cold  ff_hot_low
==========================  =====  =====  =====  ======  =======  ==========
worst t90 (ps)              162.9  251.6  157.3   251.4    252.2       251.9
worst t90 (% of τmin)        77.4  119.5   74.7   119.4    119.7       119.6
slowest step                0→255    0→1  0→255     0→1      0→1         0→1
carry t90 (ps)              250.0  249.9  250.0   250.0    249.9       250.0
burst current (mA)           7.64   7.23   8.02    8.03     7.30        7.39
of it into the pins (mA)     1.45   1.30   1.62    1.59     1.34        1.32
charge a unit toggle (fC)    7.13   6.17   8.01    7.98     6.31        6.55
clamp drift (mV)            −42.9  −40.6  −44.2   −35.3    −43.4       −30.9
lowest VDDH (V)             1.117  0.983  1.246   1.238    0.975       0.997
swing (mVpp)                333.3  330.7  337.0   311.7    343.4       321.3
bandwidth (GHz)              6.62   6.62   6.54    6.71     6.64        6.51
static current (mA)          4.75   4.73   4.77    4.79     4.74        4.73
power-down current (µA)     0.000  0.003  0.000   0.030    0.000       0.029
code-0 carrier (dBc)        −66.1  −66.1  −66.2   −51.8    −66.8       −53.5
off pairs at code 0 (µA)     0.48   0.42   0.30   19.24     0.00       15.73
pair margin (mV)            125.8  100.9  149.0    73.2    213.4        −2.3
unit margin (mV)            208.1   20.6  389.3   361.2     55.0       136.2
==========================  =====  =====  =====  ======  =======  ==========

The carrier DNL over the 40 samples and its split are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mismatch kept, 40 samples
     - mean (LSB)
     - σ (LSB)
     - mean + 3σ (LSB)
     - σ at the MSB carry (LSB)
   * - all devices, tt
     - 0.209
     - 0.074
     - 0.432
     - 0.184
   * - all devices, ff_hot
     - 0.212
     - 0.086
     - 0.471
     - 0.202
   * - units alone, tt
     - 0.154
     - 0.059
     - 0.330
     - 0.134
   * - pair alone, tt
     - 0.164
     - 0.055
     - 0.330
     - 0.148
   * - switches alone, tt
     - 0.094
     - 0.026
     - 0.171
     - 0.072

The t90 of every step is listed below.

==============  =====  =====  =====  ======  =======  ==========
t90 (ps)           tt     ss     ff  ff_hot  ss_cold  ff_hot_low
==============  =====  =====  =====  ======  =======  ==========
0→43            144.5  250.0  141.7   125.8    250.0       130.0
43→128          154.0  248.4  154.7   136.3    247.8       137.4
128→213         159.0  251.6  151.7   143.3    252.1       148.1
213→128         149.2  248.5  119.2   123.0    228.4       149.5
128→43          102.2  250.0  113.6    78.9    250.0       114.1
43→0            119.6  184.0   89.9    97.1    187.1       121.9
0→255           162.9  251.6  157.3   144.2    252.1       149.2
255→0           130.3  206.1   96.2   104.0    217.8       133.0
0→127           149.7  250.2  146.5   131.5    250.2       135.3
127→128, carry  249.1  248.4  248.9   248.6    247.8       248.1
128→127, carry  250.0  249.9  250.0   250.0    249.9       250.0
127→0           123.9  193.3   92.4   100.1    199.7       126.4
0→1             137.4  251.6  133.7   251.4    252.2       251.9
1→0             119.4  181.1   90.1   248.6    181.6       248.1
0→2             138.8  251.5  135.1   251.4    252.1       251.9
2→0             118.7  180.3   89.6   248.6    181.6       157.4
0→4             139.3  251.5  135.9   113.4    252.1       122.2
4→0             118.5  180.1   89.4   109.8    181.8       129.6
==============  =====  =====  =====  ======  =======  ==========

The driver figures are listed in the next table, with the predictions for
0→255. The gate's prediction is the resistor's delay, 0.69 · 10.4 kΩ ·
2.2 fF (GD's inverter and the resistor's own end), plus GD's fall through
its NMOS, 1.06 fF · VDD / 2 over the NMOS's current. The ramp's and the
rise's are those of the second cut, whose tail, pair and unit this attempt
keeps.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - 0→255, tt
     - 255→0, tt
     - 0→255, ss_cold
     - 255→0, ss_cold
   * - gate, pin's midpoint to GT = GD (ps)
     - 52.5 (predicted 28)
     - 56.3
     - 79.9 (predicted 35)
     - 97.0
   * - crossing level (V)
     - 0.646
     - 0.760
     - 0.346
     - 0.845
   * - ramp, crossing to 10 % of the output (ps)
     - 59.7 (predicted 85)
     - 26.2
     - 78.9 (predicted 91)
     - 12.1
   * - rise, 10 to 90 % (ps)
     - 50.7 (predicted 77)
     - 47.7
     - 30.2 (predicted 76)
     - 108.8
   * - lead of the first gate (ps)
     - 38.3
     - 34.6
     - 12.0
     - 15.3
   * - unit drain excursion (mV)
     - 26.6
     - 21.6
     - 29.0
     - 33.0
   * - overshoot (half-bands)
     - 0.35
     - 0.00
     - 1.86
     - 0.00

10.3 Reason
-----------

Attempt 5 reads row 5 step by step at tt and ff, where its worst step takes
162.9 and 157.3 ps (77 and 75 % of τmin), and no gate moves before the pin's
midpoint at any corner: the first gate moves 12 to 34 ps after it. It misses
row 6 at every corner. The bursts draw 7.23 to 8.03 mA, 7.13 fC a unit toggle
at tt against 2.37 fC in the second cut. A hand count of C · V gives
6.3 fC: the pin charges its inverter (1.8 fF with the Miller overlap),
GD's inverter and both ends of the resistor (3.5 fF), and VDDH charges DB
(1.9 fF), GT with the tail switch and the clamp (2.1 fF) and GD (1.2 fF),
half a toggle's edges rising at 1.2 V. The simulation reads 13 % more, and
the count leaves out the inverters' crowbar current. The gate share is 1.9
to 2.3 times its prediction, which leaves out the inverters' own overlaps
and the resistor's distributed capacitance.

At ss and ss_cold every step that turns a bit on reads the whole hold: the
gates cross 80 ps after the pin at ss_cold and at 0.35 V, so GD has opened
the dump before GT closes the tail switch, and the unit's drain is left
open, because the resistor and one inverter outrun two inverters in the
cold. At ff_hot and ff_hot_low the small steps after the large turn-off
read the whole hold, as in the second cut, although the clamp node holds
64 pF and drifts only 31 to 44 mV in the bursts. The carrier DNL meets row 3
at tt and ff_hot (0.43 and 0.47 LSB). The units keep 21 mV of margin at ss.

11. Attempt 6: a raised gate low level
======================================

11.1 Schematic
--------------

Attempt 6 keeps attempt 5's driver and lets the switch gates fall only to a
rail VLOW set by the off switch's leakage, which saves charge on the gates'
swing, and gives the clamp a gate of its own that still falls to VSS. The
changes from attempt 5 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Attempt 5
     - Attempt 6
   * - Low level of GT and GD
     - VSS
     - VLOW, through pull-downs of 0.45/0.13 µm (0.15 µm in attempt 5)
   * - Clamp gate
     - GT
     - an inverter of 0.3/0.3 µm on DB, to VSS
   * - Rail VLOW
     - none
     - ``dca_low_rail``: a unit, a dump-type switch and a dump replica copy
       an off unit's drain; a diode of 64 tail switches at about 1 nA each
       above it sets VL; a PMOS-input amplifier of one unit's current holds
       VLOW at VL through a shunt NMOS of 10/0.13 µm; one unit of standing
       current and 20 pF

The rail settles at 0.50 V at ss_cold, 0.56 V at tt and 0.74 V at ff in an
operating point at code 0 (a probe bench on a scratch copy of this
netlist, not kept), where an off tail switch carries 2.7 nA at tt, 0.02 %
of a unit.

11.2 Results
------------

The figures of attempt 6 at the six corners are listed in the following
table (``make -k -j6 attempt ATTEMPT=6``).

==========================  ======  ======  ======  ======  =======  ==========
Figure                          tt      ss      ff  ff_hot  ss_cold  ff_hot_low
==========================  ======  ======  ======  ======  =======  ==========
worst t90 (ps)               307.7   476.0   251.1   251.3    997.9       251.7
worst t90 (% of τmin)        146.1   226.0   119.2   119.3    473.8       119.5
slowest step                  43→0    43→0   0→255     0→1     43→0         0→1
carry t90 (ps)               250.0   250.0   250.0   250.0    249.9       250.0
burst current (mA)            7.11    7.33    7.07    7.82     7.21        7.40
of it into the pins (mA)      1.45    1.31    1.60    1.62     1.30        1.36
charge a unit toggle (fC)     5.67    6.26    5.50    7.29     5.96        6.39
clamp drift (mV)            −251.9  −146.5  −333.9  −187.7   −105.1      −148.6
lowest VDDH (V)              1.111   0.974   1.243   1.231    0.987       0.988
swing (mVpp)                 333.2   330.6   336.9   311.6    343.3       321.2
bandwidth (GHz)               6.62    6.62    6.53    6.71     6.64        6.51
static current (mA)           4.81    4.79    4.84    4.86     4.80        4.80
power-down current (µA)      0.000   0.003   0.000   0.030    0.000       0.029
code-0 carrier (dBc)         −66.1   −66.1   −66.2   −51.7    −66.8       −53.3
off pairs at code 0 (µA)      0.49    0.43    0.31   19.43     0.00       15.96
pair margin (mV)             125.4   100.3   148.7    72.9    212.8        −2.8
unit margin (mV)             207.9    20.3   389.2   361.0     54.7       136.1
==========================  ======  ======  ======  ======  =======  ==========

The carrier DNL over the 40 samples and its split are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mismatch kept, 40 samples
     - mean (LSB)
     - σ (LSB)
     - mean + 3σ (LSB)
     - σ at the MSB carry (LSB)
   * - all devices, tt
     - 0.219
     - 0.098
     - 0.513
     - 0.199
   * - all devices, ff_hot
     - 0.224
     - 0.111
     - 0.557
     - 0.221
   * - units alone, tt
     - 0.151
     - 0.053
     - 0.310
     - 0.127
   * - pair alone, tt (39 samples)
     - 0.149
     - 0.057
     - 0.320
     - 0.134
   * - switches alone, tt
     - 0.096
     - 0.025
     - 0.170
     - 0.070

Sample 24 of the pair-alone runs found no operating point with KLU and was
not run again, so that row holds 39 samples.

The t90 of every step is listed below.

==============  =====  =====  =====  ======  =======  ==========
t90 (ps)           tt     ss     ff  ff_hot  ss_cold  ff_hot_low
==============  =====  =====  =====  ======  =======  ==========
0→43            250.0  250.0  250.0   189.9    250.0       189.3
43→128          249.3  246.5  248.9   200.9    247.8       200.0
128→213         250.7  251.3  251.0   200.8    252.1       206.8
213→128         249.3  248.8  159.5   155.5    248.0       200.7
128→43          250.0  249.8  250.0    89.0    250.0       170.9
43→0            307.7  476.0  188.9   137.4    997.9       172.8
0→255           250.7  251.3  251.1   220.1    252.0       222.2
255→0           249.3  248.6  204.0   165.6    247.9       219.5
0→127           250.0  163.3  250.0   239.4    250.1       233.3
127→128, carry  249.2  248.6  248.9   248.7    247.9       248.3
128→127, carry  250.0  250.0  250.0   250.0    249.9       250.0
127→0           249.3  248.7  249.0   203.6    248.0       248.3
0→1             250.8  251.4  251.0   251.3    252.1       251.7
1→0             249.2  248.7  249.0   248.7    248.0       248.3
0→2             250.8  251.3  251.0   251.3    252.0       251.7
2→0             249.2  248.7  249.0   248.7    248.0       248.3
0→4             250.8  195.2  251.0   251.3    252.0       165.5
4→0             222.0  213.5  226.4   225.7    213.3       221.9
==============  =====  =====  =====  ======  =======  ==========

The sequence holds code 0 for four samples after 43→0, 1 ns, so that
step's t90 can run past 250 ps.

11.3 Reason
-----------

Attempt 6 misses rows 5 and 6 at every corner. The rail cannot hold its
level. In the bursts it starts at 0.56 V at tt and 0.64 V at ff_hot and
rises by 110 and 179 mV (``make sim BENCH=burst_rail CORNER=C
NETLIST=netlist/attempts/6/dca.spice``), because every falling gate pushes
its charge into it and the shunt's amplifier, fed by one unit's current,
follows too slowly. Its pull-downs fare worse than the rail: at tt their
sources sit 0.56 V above their bulk and their gates only 0.6 V above their
sources, so after bit 7 turns off GT falls from 1.39 to 0.60 V over about
1.1 ns (``bench/step_gates.sp`` at tt). The tail switch stays on while the
dump takes the current, and the steps to lower codes read the whole hold
(43→0 takes 307.7 ps at tt and does not settle within its 1 ns at ss_cold).
The settle study cannot split the steps, because the gates of bit 7 never
cross in 128→43. An off unit's drain sits at the dump level, 0.13 V at
ss_cold to 0.50 V at ff_hot in the same probe, and a low level far enough
above it to save charge leaves the pull-downs too little drive. The charge
it saves on the switch gates, 0.17 to 0.24 mA at ff_hot with an ideal rail
of 0.3 to 0.45 V in probes on a scratch variant of attempt 5's driver, is
small against attempt 5's 1.2 to 2.0 mA over the row. The bursts draw 7.07
to 7.82 mA.

12. Attempt 7: a delay without a driver
=======================================

12.1 Schematic
--------------

Attempt 7 keeps the second cut's charge and delays only the gates that a
falling pin moves too early. The changes from the second cut are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Part
     - Second cut
     - Attempt 7
   * - Tail switch gate GT and clamp gate
     - the pin itself
     - the pin through an rhigh resistor of 0.5/2.6 µm (about 8 kΩ) a unit
   * - Dump switch gate GD
     - an inverter of 0.15/0.35 µm on the pin
     - unchanged

Rhigh has 1,360 Ω a square against rppd's 260 Ω, so by the kit's model
parameters the resistor holds about 0.4 fF a unit where an rppd of the same
value would hold 2.9 fF, all of it charged from the pin. A probe with rppd
resistors of 0.5/15 µm on the paths of both gates drew 6.79 mA in the bursts
at ff_hot (a scratch netlist, not kept).

12.2 Results
------------

The figures of attempt 7 at the six corners are listed in the following
table (``make -j6 attempt ATTEMPT=7``).

==========================  ======  ======  ======  ======  =======  ==========
Figure                          tt      ss      ff  ff_hot  ss_cold  ff_hot_low
==========================  ======  ======  ======  ======  =======  ==========
worst t90 (ps)               250.7   251.4   133.5   251.2    251.9       251.5
worst t90 (% of τmin)        119.1   119.4    63.4   119.3    119.6       119.4
slowest step                   0→1     0→1   0→255     0→1      0→1         0→1
carry t90 (ps)               250.0   250.0   250.0   250.0    250.0       250.0
burst current (mA)            5.78    5.63    5.91    5.93     5.68        5.70
of it into the pins (mA)      0.80    0.74    0.89    0.87     0.77        0.73
charge a unit toggle (fC)     2.51    2.16    2.80    2.79     2.24        2.35
clamp drift (mV)            −116.4  −108.0  −119.3   −88.5   −105.8       −76.8
lowest VDDH (V)              1.147   1.014   1.275   1.271    1.010       1.026
swing (mVpp)                 334.7   333.8   337.9   312.5    346.9       322.5
bandwidth (GHz)               6.62    6.62    6.53    6.71     6.64        6.51
static current (mA)           4.76    4.75    4.78    4.80     4.77        4.75
power-down current (µA)      0.000   0.003   0.000   0.030    0.000       0.029
code-0 carrier (dBc)         −66.2   −66.2   −66.2   −52.0    −66.8       −53.6
off pairs at code 0 (µA)      0.48    0.42    0.30   19.05     0.00       15.67
pair margin (mV)             124.9    98.6   148.4    72.8    210.8        −3.3
unit margin (mV)             217.0    34.8   395.0   368.0     70.7       145.3
==========================  ======  ======  ======  ======  =======  ==========

The carrier DNL over the 40 samples and its split are listed below. The ss
row comes from ``make sim BENCH=dnl_carrier CORNER=ss SEED=N
NETLIST=netlist/attempts/7/dca.spice`` for N = 1 to 40. The split switches
mismatch off by model name (sg13_ devices and rppd), so the rhigh gate
resistors keep their mismatch in every row; they carry no dc current.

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
   * - all devices, ss
     - 0.302
     - 0.122
     - 0.668
     -
   * - all devices, ff_hot
     - 0.242
     - 0.105
     - 0.556
     - 0.232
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

The t90 of every step is listed below.

==============  =====  =====  =====  ======  =======  ==========
t90 (ps)           tt     ss     ff  ff_hot  ss_cold  ff_hot_low
==============  =====  =====  =====  ======  =======  ==========
0→43            116.4  250.0  114.8   104.4    250.0       103.2
43→128          127.2  248.6  127.5   119.0    119.0       110.3
128→213         132.0  251.3  129.7   125.2    251.8       120.5
213→128         107.3  248.6   95.7    92.4    248.1       112.1
128→43           97.9  193.3   98.5    81.1     61.4        58.3
43→0             77.6   96.4   66.4    67.7     93.9        84.0
0→255           133.8  251.3  133.5   125.4    251.8       119.2
255→0            82.9  102.6   71.1    71.9     99.5        89.6
0→127           119.9  250.1  119.9   109.8    250.1       106.4
127→128, carry  249.2  248.6  249.1   248.8    248.1       248.4
128→127, carry  250.0  250.0  250.0   250.0    250.0       250.0
127→0            81.2  101.0   69.3    71.2     98.6        87.8
0→1             250.7  251.4  103.3   251.2    251.9       251.5
1→0              89.0  108.9   73.9   248.8     96.6       248.5
0→2             107.5  251.4  105.6   251.2    251.8       251.5
2→0              82.8  102.8   69.8   248.8     96.5       248.5
0→4             108.8  251.4  106.9   251.2    251.8       251.5
4→0              80.5  100.3   68.2   227.5     96.5       224.4
==============  =====  =====  =====  ======  =======  ==========

The driver figures are listed in the next table, with the predictions for
0→255. The gate's prediction is the later of GT's rise through the
resistor, 0.69 · R · 2.0 fF (the tail switch's and the clamp's gates and the
resistor's end) with R = 8.0 kΩ at tt and 9.2 kΩ at −40 °C, and GD's fall
through its inverter's NMOS, 1.06 fF · VDD / 2 over the NMOS's current. The
ramp's and the rise's are those of section 10.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - 0→255, tt
     - 255→0, tt
     - 0→255, ss_cold
     - 255→0, ss_cold
   * - gate, pin's midpoint to GT = GD (ps)
     - 16.8 (predicted 12)
     - 18.1
     - 23.8 (predicted 19)
     - 27.4
   * - crossing level (V)
     - 0.811
     - 0.377
     - 0.861
     - 0.172
   * - ramp, crossing to 10 % of the output (ps)
     - 59.7 (predicted 85)
     - 21.8
     - 55.9 (predicted 91)
     - 12.7
   * - rise, 10 to 90 % (ps)
     - 57.4 (predicted 77)
     - 42.9
     - 49.6 (predicted 76)
     - 59.3
   * - lead of the first gate (ps)
     - −1.1
     - 0.4
     - −15.8
     - −17.7
   * - unit drain excursion (mV)
     - 20.7
     - 38.8
     - 34.5
     - 16.6
   * - overshoot (half-bands)
     - 0.45
     - 0.00
     - 1.21
     - 0.00

12.3 Reason
-----------

Attempt 7 meets rows 1, 2, 3, 4 and 6 at every corner and reads row 5 step
by step at ff, where its worst step, 0→255, takes 133.5 ps (63.4 % of
τmin), against the whole hold in the second cut. The bursts draw 5.63 to
5.93 mA (ff_hot), 1.2 % inside the row, 0.08 mA more than the second cut.
The charge a unit toggle at tt is 2.51 fC against a hand count of 2.56 fC:
the pin charges the tail switch's gate (1.3 fF), the clamp's (0.4 fF), the
inverter's (1.0 fF) and the resistor (0.4 fF), and VDDH the dump gate with
the inverter's drains (1.2 fF), half a toggle's edges rising at 1.2 V. The
carrier DNL is 0.50 LSB at tt, 0.67 LSB at ss and 0.56 LSB at ff_hot.

Elsewhere the row still reads the whole hold. At tt only 0→1 does: its
output overshoots to 1.05 half-bands and is back in its band 171 ps after
the edge, but as the next pin falls, bit 0's tail falls by 46 mV before the
pin's midpoint and the output leaves the band again (``make sim
BENCH=step_nodes CORNER=tt NETLIST=netlist/attempts/7/dca.spice``, node
tail0). At ss_cold most steps that turn bits on settle within 106 to 160 ps
and still read the whole hold, with 1.2 to 1.8 half-bands in the last 20 ps
before the next edge. At ss they have not settled by then (1.3 to 2.2
half-bands). At ff_hot and ff_hot_low the small steps read the hold as in
the second cut. The gates cross at 0.68 to 0.90 V when a bit turns on, so
the tail switch closes before the dump opens, but at 0.17 to 0.54 V when it
turns off, so the unit's drain is left open for a moment (up to 39 mV of
excursion), because GT falls through the resistor faster than the small
inverter lifts GD. The negative leads at ss and ss_cold are the pin's own
rise above VDD before it falls, 0.24 V at ss_cold, which the bench's
inverter couples from its input and the resistor passes to GT; it moves GT
away from the switch's threshold, not towards it.

13. Bound on settling
=====================

A turn-on step splits into three shares in series: the gate (from the pin's
50 % point to the switch closing), the tail ramp (the tail falls from where
the off state and the gates' kick left it to where the pair conducts) and
the rise (the tail's and the output's poles). The least value of each share
on this stage at ss_cold is listed in the following table, with its source.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Share
     - Least value at ss_cold
     - Source
   * - Rise, 10 to 90 %
     - 42 ps
     - 2.2 · √(τ_tail² + τ_out²) with τ_tail = 2.2 fF / 0.161 mS = 14 ps
       (attempt 1 at ss_cold, segment on) and τ_out = 1 / (2π · 12.1 GHz) =
       13 ps; 40 to 42 ps measured in attempt 2, whose drivers close the
       tail switch before they open the dump switch
   * - Tail ramp
     - 33 ps
     - 1.87 fF · 0.32 V / 18.2 µA, with the off tail's capacitance of the
       narrowest pair, switch and clamp (attempt 1, ``make sim
       BENCH=device_caps CORNER=ss_cold NETLIST=netlist/attempts/1/dca.spice``,
       code 0), and the lift cut from 0.47 V to the 0.32 V at which 254 off
       units still carry under 0.1 LSB at ss_cold (a 0.6/0.13 µm device with
       its gate at 1.08 V carries 7.1 nA with its source at 0.61 V in a dc
       sweep at ss and −40 °C, a deck that was not kept, against a working
       tail of 0.29 V); no kick from the gates
   * - Gate
     - 15 ps with an ideal driver, 24 to 80 ps with the drivers tried
     - the ideal driver below; attempt 7 (a resistor, 24 ps) and attempt 5
       (two inverters, 80 ps)

The rise and the ramp alone reach 75 ps of the 84.2 ps. Three runs show how
far the stage falls short of that sum.

The ideal driver of ``netlist/probes/ideal_driver.spice`` replaces each bit
slice's gates by ideal sources that follow the pin 15 ps late and draw no
charge: GT rises and GD falls during the first half of the delayed edge, so
both are high at every crossing and no gate moves before the pin's
midpoint. Both gates fall to 0.25 V, and the clamp's gate swings the full
supply. The rest of the netlist is the cut's own, which the second and third
cuts share. The worst t90 of ``make ideal-driver`` at each corner is listed
in the next table, once with the cut's clamp source and once with an ideal
source that holds the clamp node VX below VDDH.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Worst t90 (ps), ideal driver
     - tt
     - ss
     - ff
     - ff_hot
     - ss_cold
     - ff_hot_low
   * - with the cut's clamp source
     - 151.3
     - 162.2
     - 157.7
     - hold
     - 118.5
     - hold
   * - with an ideal clamp source
     - 150.1
     - 165.6
     - 159.2
     - 151.1
     - 121.9
     - 126.5

Even so the worst step takes 118.5 ps at ss_cold and 151 to 166 ps at the
other corners, 56 to 79 % of τmin, and at ff_hot and ff_hot_low the steps
between code 0 and codes 1 and 2 read the whole hold until the clamp node
is ideal, because after a large turn-off the node recovers over nanoseconds
while the off pairs' leakage follows it. At tt the turn-on steps are the
slow ones (43→128 takes 151 ps), with rises of 52 to 133 ps: when the
switch closes, the lifted tail charges the unit drain, which then returns
over more than 150 ps with the tail and the output behind it (in 0→255 the
drain of bit 7 rises from 0.315 to 0.421 V and is back at 0.385 V at the
end of the hold).

The lift trades the turn-on against the turn-off. The ideal driver's worst
turn-on and turn-off steps for four clamp levels are listed in the next
table (``make sim BENCH=step_gates NETLIST=build/study/ideal_driver/dca.spice
PARAMS=vx=V CORNER=C`` after ``make ideal-driver``, read with
``bench/settle_study.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Clamp below VDDH (VX)
     - ss_cold, turn-on (ps)
     - ss_cold, turn-off (ps)
     - tt, turn-on (ps)
     - tt, turn-off (ps)
   * - 0.25 V
     - 122.1 (0→255)
     - 113.2 (213→128)
     - 163.1 (43→128)
     - 95.4 (213→128)
   * - 0.30 V
     - 114.0 (0→255)
     - 118.5 (213→128)
     - 151.3 (43→128)
     - 97.7 (213→128)
   * - 0.35 V
     - 106.3 (0→255)
     - 128.9 (213→128)
     - hold (0→1)
     - hold (1→0)
   * - 0.45 V
     - hold (0→1)
     - 146.6 (213→128)
     - hold (0→1)
     - hold (1→0)

Each 50 mV less lift saves about 8 ps of turn-on and costs 5 to 10 ps of
turn-off at ss_cold, and from 0.35 V on the off pairs conduct enough at tt
that the one-LSB steps no longer settle. The balance, 0.30 V, is the level
the stage uses.

The driver costs delay and charge. The second cut leaves 0.37 fC a unit
toggle above its burst current at ff_hot (6 mA against 5.85 mA at
4.06 × 10¹¹ unit toggles a second), and the third cut 0.17 fC. One
inverter of the least size, 0.15/0.15 µm, holds about 0.5 fF of gate and
0.2 fF of drain, so a driver of two stages a gate, the least that moves no
gate before the pin's midpoint and keeps a designed overlap, draws about
1.5 fC a unit toggle before any gate it drives, four to nine times what the
row leaves. Attempt 5, sized to be fast, drew 4.8 fC more than the second
cut and still took 80 to 97 ps to its crossing at ss_cold. A raised low
level saves charge only on the switch gates, and on this stage its rail
sits where the drivers' pull-downs lose their drive (attempt 6). A resistor
delays the gates for 0.08 mA (attempt 7), but its edge starts moving with
the pin and its gate falls before the dump gate rises.

Row 5 is therefore out of reach for this topology at the unit current and
the unit size that rows 1 and 3 set and with the charge that row 6 leaves.
An ideal driver that draws nothing reaches 56 % of τmin at best, and the
drivers that fit the charge read the row step by step at one corner only.
A further attempt would need a tail node of far less capacitance for the
unit current (the ramp), a unit drain that does not take the lifted tail's
charge (the rise at tt), a clamp source that returns a large turn-off's
lift charge within a hold (the small steps at ff_hot), and a gate drive
that costs under 0.2 fC a unit toggle.

14. Choice of the third cut
===========================

Attempt 7 is the third cut: it meets rows 1, 2, 3, 4 and 6 at every corner,
and its row 5 is the best of the attempts that do so, step by step at ff
(133.5 ps) and the whole hold at the other corners, where the second cut
reads the whole hold at every corner. Attempt 5 reads two corners step by
step (tt and ff) but misses row 6 by 1.2 to 2.0 mA, and attempt 6 misses
rows 5 and 6 at every corner. The third cut costs 0.08 mA of burst current, which leaves 1.2 % of the row at
ff_hot against 2.5 % in the second cut. It becomes ``dca`` in
``signoff/dca.toml`` through ``netlist/dca.spice``, and
``doc/third_cut.rst`` reports it. Row 5 stays in ``signoff/pending`` with
the figures of the CI run.
