==================================================
Amplitude stage (DCA): attempts of the second cut
==================================================

1. Design of the attempts
=========================

The first cut misses three binding rows on the schematic, and they compete
for the same devices: settling (row 5, t90 within 40 % of τmin = 210.61 ps,
that is 84.2 ps), the burst current (row 6, 6 mA) and the carrier DNL (row 3,
0.75 LSB at mean + 3σ). Each attempt below changes the first cut's schematic
along the levers of architecture section 4.4 and is measured in full at the
six corners of the specification. The attempts stop at the first that meets
the three rows together. None does, so this record holds four attempts, the
single run of topology A and a written bound on settling.

Every attempt is a complete netlist in ``netlist/attempts/N/``. Attempt 4
became the second cut, ``netlist/dca.spice``, which differs from
``netlist/attempts/4/dca.spice`` only in its banner. One command runs an
attempt, and a second prints its table.

::

    make -j6 attempt ATTEMPT=N
    tclsh bench/attempt_study.tcl build/study/attempt_N

The first runs the step, burst, swing, ac, supply, leak and levels benches
at the six corners, the carrier DNL over the 40 samples at tt and at ff_hot,
and the tt samples again with the mismatch of one device group alone (the
units with the bias reference's, the pair segments, the steering switches).
The samples are signoff's: ``.option seed=N`` on the _mismatch model
sections. A third command splits each step of a step run into its shares.

::

    tclsh bench/settle_study.tcl build/sim/step/attemptN_CORNER -margin 20

It prints the delay from the last bit edge (50 % of the D pin) to 10 % of the
output's change, the rise from 10 % to 90 %, the t90 with the last 20 ps
before the next edge left out, the t90 of the step bench, and the largest
error in those 20 ps in half-bands. The shortened t90 and that error are a
probe, not the row, which counts the whole hold. All runs in this record
were made on the netlists of the commit that adds it, with the benches of
commit 01b3de1.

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

8. Bound on settling
====================

A turn-on step at ss_cold splits into three shares in series: the gate
(from the pin's 50 % point to the switch closing), the tail ramp (the tail
falls from where the off state and the gate's kick left it to where the pair
conducts) and the rise (the tail's and the output's poles). The shares'
least values on this stage are listed in the following table, each with its
source.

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
       code 0), and the lift cut from 0.47 V to the
       0.32 V at which 254 off units still carry under 0.1 LSB at ss_cold
       (a 0.6/0.13 µm device with its gate at 1.08 V carries 7.1 nA with its
       source at 0.61 V in a dc sweep at ss and −40 °C, a deck that was not
       kept, against a working tail of 0.29 V); no kick from the gates
   * - Gate
     - 0 ps, or one inverter and its charge
     - on the pin it costs nothing but disturbs every window's end
       (attempt 1); buffered it costs about 120 ps more delay at ss_cold and
       1.8 fC a unit toggle at the least sizes (attempt 2)

The rise and the ramp alone reach 75 ps of the 84.2 ps, so the gate must
close the switch within 9 ps of the pin's midpoint at ss_cold, never move
the tail before it, and cost no more than the charge that row 6 leaves over
attempt 1: 0.34 fC a unit toggle at ff (6 mA − 5.86 mA at 4.06 × 10¹¹ unit
toggles a second in the burst sequence) and 0.64 fC at tt. Attempt 2's
smallest buffer took 1.8 fC and over 100 ps. The edge could also supply the
ramp's charge (attempt 3), but the capacitor that does so at one corner
leaves the tail off its working level at the others, and any such error
lands on the unit's drain node of about 8 fF, which recovers over more than
100 ps. Row 5 is therefore out of reach for this topology at the unit
current and the unit size that rows 1 and 3 set. A further attempt on
settling would need a tail switch on the pin that conducts until the pin
passes its midpoint, which takes a threshold of about 0.25 V against the lv
device's 0.43 V, or a buffer that closes the switch within 9 ps at ss_cold
for the charge above, or a unit drain of far less capacitance, or a larger
unit current, which row 6 does not allow. The second cut leaves 0.37 fC a
unit toggle at ff_hot.

9. Choice
=========

Attempt 4 is the second cut: it is the only attempt that meets rows 3 and 6
at every corner, and it misses row 5 as every attempt does. It becomes
``dca`` in ``signoff/dca.toml`` through ``netlist/dca.spice``, and
``doc/second_cut.rst`` reports it. Row 5 stays in ``signoff/pending`` with
the figure of the CI run.
