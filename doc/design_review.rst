============================================
Design review of the amplitude stage (DCA)
============================================

1. Scope
========

This table carries every finding of the architecture review (R1 to R28), the
findings of the first cut's review that the bench repairs and the second cut
answer (R29 to R33, R35, R36 and R38), the findings of the second cut's
review that the third cut's attempts answer (R39 to R44), the power-down
finding R37, which the bias revision of the third cut answers, the finding
R45 on the extracted cells and the port conditions, and the cases of the
second review of the plan (C1 to C4) into the project. Each row names the
failing case, its severity, what the stage does about it, and the test, run
or pending row that covers it. Figures come from the sign-off run of
``signoff run signoff/dca.toml`` unless a row names another command. The
first cut and its figures are described in ``doc/first_cut.rst``, the
attempts of the second and third cuts in ``doc/settling_attempts.rst``, the
second cut in ``doc/second_cut.rst`` and the third cut in
``doc/third_cut.rst``.

2. Findings
===========

The findings of the architecture review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - ID
     - Severity
     - Failing case
     - Stage
     - Covered by
   * - R1
     - high
     - A whole number of diode-connected units cannot give the unit current
       from IBIAS, and a diode's VDS differs from the units' by 0.1 to 0.2 V.
     - The reference is three unit devices fed by IBIAS = 54 µA (18 µA a
       unit). Its drain is held at the units' VDS by a replica of the
       segment and the tail switch, closed by a follower loop.
     - ``tests/fullscale.test`` runs ``bench/levels.sp`` at tt and requires
       the array current within 1 % of IBIAS / 3 × 255. The swing row runs
       at ss and at ss_cold.
   * - R2
     - high
     - At code 0 the tail floats, so the first code after a long code 0
       settles slowly.
     - Each off segment's tail is held by its PMOS clamp.
     - The step sequence starts from a long-held code 0 (0→43) and holds
       code 0 for 1 ns before 0→255.
   * - R3
     - high
     - The tail carries the unit drains through the switches; the budget
       left them out.
     - The dump replica holds the unit drains at the tail level. The unit
       drains sit within 1 mV of the reference drain at tt.
     - Step bench at the six corners on the schematic.
   * - R4
     - high
     - Inverter-driven switch gates cross at VDD/2, so both switches are
       nearly off at a major carry.
     - Make-before-break drivers: both switch gates rise fast and fall
       slowly. The overlap is not met yet: the dump gate falls through half
       the supply 8 ps before the tail gate rises through it, and the
       carries glitch by tens of LSB.
     - Step bench cases 127→128 and 128→127 (row ``settling_carry``);
       ``bench/driver.sp``.
   * - R5
     - medium
     - A first crossing of the 90 % level reads a glitch before the edge as
       a negative settling time.
     - t90 is the last exit from the band after the last bit edge, measured
       at the D pins.
     - ``tests/measure.test`` cases t90-1.4 (glitch before the edge reads
       slow), t90-1.5 (unsettled step reads the whole hold) and step-6.x
       (missing or garbled input fails).
   * - R6
     - high
     - τmin over an unbounded sample count shrinks to the search grid.
     - Fixed. The envelope study takes τmin at six samples only, 210.61 ps
       on channel 15 (``make envelope``), and fails when a channel passes down
       to the search's first duration or no channel passes.
     - ``tests/envelope.test`` cases count-1.1 to count-1.3 (an added wide
       channel that passes only at eight samples leaves τmin unchanged, an
       empty passing set fails) and search-1.5; ``doc/envelope_study.rst``.
   * - R7
     - high
     - The lv array leaks about 1 µA in power-down at ff_hot.
     - A thick-oxide PMOS header (3000 µm of sg13_hv_pmos) cuts the loads,
       the dump replicas, the clamp source and the drivers.
     - Supply bench at the six corners and over 40 samples (rows
       ``powerdown_current`` and ``powerdown_current_mc``).
   * - R8
     - high
     - Flat transients of the full array overrun the CI budget.
     - The schematic scales every unit slice with ``m``, so a bench
       simulates about 170 devices. The sampled DNL reads the carrier at 16
       codes instead of sweeping 256, and its transients and the static
       sweep at the corners were made faster (``doc/third_cut.rst``
       section 7). CI ended in 16 minutes on two cores alone on commit
       2245c27, and the README projects 36 minutes with the checks of the
       schematic, the CACE datasheet, the array and the whole stage.
     - The CPU-time table of the README.
   * - R9
     - medium
     - CACE corner placeholders rewritten as parameters stop ngspice.
     - Not built. The decks are plain ngspice decks for now.
     - Pending row ``cace:datasheet``.
   * - R10
     - medium
     - A drawn-only open switch fails LVS first, and low-bit open switches
       escape the swing row.
     - Not built. Faults come with the sizer and the array layout.
     - Pending rows ``faults:*``.
   * - R11
     - high
     - The gate-drain feed-through at 4 GHz makes DNL(1) about −1 LSB.
     - Cross-coupled dummy NMOS neutralisers of half the pair width.
     - Rows ``dnl_rf`` and ``carrier_leakage``, and the study without the
       neutralisers in ``doc/first_cut.rst``.
   * - R12
     - high
     - 0→127 and the off cells' drain level were left out of the turn-on
       figure.
     - The step sequence holds 0→127.
     - Step bench.
   * - R13
     - medium
     - The topology could be chosen on settling alone.
     - The choice is the subject of the next topology issue.
     - Pending row ``dca:topology``.
   * - R14
     - medium
     - Twelve holds of 0.3 ns overrun the budget.
     - Holds of 0.25 ns, 2 ps maximum step, one transient.
     - README time table.
   * - R15
     - high
     - B-clamp's drive fell to 0.57 V in the cold.
     - The clamp node is held VX below VDDH by a flipped-voltage follower,
       so the clamp's gate drive stays at 0.76 V or more (ss_cold,
       ``bench/levels.sp`` in ``make studies``). The step still misses at
       ss_cold, by the drivers and the tail slew.
     - Step bench at the six corners, ss_cold and ff_hot_low included.
   * - R16
     - high
     - A MIM neutraliser at its corners leaves DNL(1) at −0.4 to −0.7 LSB.
     - Dummy lv NMOS neutralisers.
     - Row ``dnl_rf`` at the six corners.
   * - R17
     - high
     - The static op cannot see the bursts' gate charge.
     - Burst bench through the block's own drivers.
     - Row ``active_current``: 8.66 to 10.28 mA over the six corners at
       τmin = 210.61 ps (``.ci/run`` on commit ccc492f), missed and pending.
   * - R18
     - medium
     - 100 pF of bias decoupling costs area and wake-up time.
     - 20 pF on the unit bias and about 20 pF on the clamp node, as NMOS
       capacitors of 4360 µm² in all.
     - Area and wake-up in ``doc/first_cut.rst``.
   * - R19
     - high
     - The follower's sink and M1 fell into triode and the level dropped.
     - The follower's sink is its own diode leg (4/0.5 µm); the level is set
       by an error amplifier against VX.
     - ``bench/levels.sp`` at the six corners in ``doc/first_cut.rst``.
   * - R20
     - high
     - At ff_hot the pair is 48 mV into triode at full code.
     - 120 Ω loads. The pair keeps 72 mV at ff_hot but sits 3 mV inside
       triode at ff_hot_low (``bench/levels.sp`` in ``make studies``).
     - Pair margin at the six corners in ``doc/first_cut.rst``.
   * - R21
     - medium
     - Driver self-load and the follower's current were missing from the
       burst budget.
     - Counted by the burst bench.
     - Row ``active_current``.
   * - R22
     - high
     - The clamp level moved with the resistor corner and let the off pairs
       conduct.
     - R1 and R2 of the clamp source are equal rppd devices, so the level
       is VX at every resistor corner.
     - Clamp level at the six corners in ``doc/first_cut.rst``.
   * - R23
     - high
     - Unequal pair fingers left +0.06 to +0.12 LSB at the MSB carry.
     - Every segment is made of the same 0.6 µm finger. Without mismatch the
       static DNL is at most 0.028 LSB; with it, mean + 3σ reaches 1.37 LSB,
       a miss of the unit's size.
     - Rows ``dnl_systematic``, ``dnl_rf`` and ``dnl``.
   * - R24
     - high
     - The diode reference made the array 9 % heavy at ff.
     - Matched replica reference (R1).
     - ``tests/fullscale.test`` at tt and the swing and supply rows.
   * - R25
     - medium
     - Grounding the mirror gate in power-down throws the bias charge away.
     - Power-down opens only the switch between the reference and the unit
       bias, so NBIAS keeps its charge.
     - Wake bench after a short and a long power-down, in
       ``doc/first_cut.rst``.
   * - R26
     - medium
     - An open switch of bit 5 leaves 306 mVpp.
     - Not built (faults).
     - Pending row ``faults:open_low_switch``.
   * - R27
     - high
     - Ideal loads and an unbudgeted mirror error left the ff_hot swing at
       301 mVpp.
     - Kit rppd loads and the header in every deck; swing sampled at tt and
       ff_hot. The worst sample reads 313.4 mVpp, 4.5 % of margin.
     - Rows ``swing`` and ``swing_mc``.
   * - R28
     - high
     - A clamp level 10 % high gave 83.5 ps at ff_hot_low, and the level
       had no tolerance budget.
     - VX is an input from the bias generator with a stated tolerance of
       ±10 mV; the step bench runs at both ends.
     - Step runs at VX = 0.29 V and 0.31 V at ss_cold and ff_hot_low in
       ``doc/first_cut.rst``.
   * - R29
     - high
     - Large rising steps took 165 to 182 ps at tt: 51 ps from the pin to
       the tail gate, about 80 ps of tail ramp and about 30 ps at the output
       node.
     - The second cut drives the tail switch and the clamp from the pin and
       the dump switch through one inverter. Its steps from code 0 settle in
       86 to 129 ps at ss_cold before the next edge (49 to 61 ps of ramp,
       37 to 68 ps of rise), but every step that turns a bit on reads the
       whole hold, because the next step's falling pins move the tails
       before their 50 % point. Four attempts and a written bound show the
       row out of reach for this topology at the charge that row 6 leaves.
     - ``doc/settling_attempts.rst`` (``make -j6 attempt ATTEMPT=N`` for
       N = 1 to 4, ``make topology-a``); ``doc/second_cut.rst`` section 5.1
       (``make shares``); rows ``settling`` and ``settling_mc`` in
       ``signoff/pending``.
   * - R30
     - high
     - The burst figure averaged the VDD current alone, while the bench's
       code inverters drew a quarter of the total unseen, so a stage that
       drove its switch gates from the pins would pass while drawing more.
     - ``idd_ma`` adds the positive current into each D pin to the VDD
       current over the burst. The bench inverters' own capacitance is left
       out, and each pin's capacitance is in the port table.
     - ``tests/burst.test`` (a gate drive moved onto a pin cannot lower the
       figure). The pins' 2.76 mA at tt against a hand count of C·V·f of
       1.68 mA, and 11.2 to 13.5 mA over the six corners, from ``signoff sim
       signoff/dca.toml burst --schematic`` on commit 14db7f6
       (``doc/first_cut.rst`` section 5.2). The second cut drives its
       switches from the pins, which take 0.68 to 0.82 mA of its 5.60 to
       5.85 mA (``doc/second_cut.rst`` section 5.2).
   * - R31
     - high
     - With ideal drivers the first cut still drew 6.27 mA at tt with the
       pins' charge, because the switch and clamp gates took about 1.8 fC a
       unit toggle of the 3 fC that row 6 leaves.
     - A tail switch of 0.7 µm and a clamp of 0.3 µm driven by the pin, and
       a dump switch of 0.4 µm behind an inverter of 0.5 µm: 2.37 fC a unit
       toggle at tt against a hand count of 2.34 fC, and bursts of 5.60 to
       5.85 mA at the six corners (attempt 4, the second cut).
     - Row ``active_current``; ``doc/second_cut.rst`` section 5.2.
   * - R32
     - high
     - Over a long burst the clamp node sags by about 0.2 V, because its
       pull-up cannot supply the lift charge, and the code-0 output grows.
     - The burst runs 16 pulses and prints the clamp node's drift and the
       lowest switched supply. The clamp source is not resized; the second
       cut's narrower switches and clamps lift less charge, and attempt 3's
       complementary edge held the node within 43 mV at 0.5 mA more.
     - The burst bench: −137 to −203 mV of drift in the first cut, in the
       same run as R30, and −86 to −135 mV in the second cut
       (``doc/second_cut.rst`` section 5.4).
   * - R33
     - high
     - The static split of the DNL spread by device group put two thirds of
       the MSB carry's variance in the pair segments, but the static bench
       does not measure the carrier.
     - The split is repeated on the carrier's amplitude over 40 samples at
       tt, with the mismatch of the units, the pair, the switches and all
       other devices switched off in turn.
     - ``make dnl-split`` on commit 14db7f6 (``doc/first_cut.rst`` section
       5.3).
   * - R35
     - medium
     - A capacitor from the complementary edge must be C_tail · ΔV /
       (V_edge − ΔV), 0.38 to 0.90 C_tail over the corners, or it leaves a
       residue.
     - Tried in attempt 3 at 0.5 C_tail (1 fF a unit from the dump gate): it
       held the clamp node within 43 mV over 16 pulses, but pulled the tail
       of the 0→255 step 35 mV below its working level at tt, and the unit's
       drain node recovered over more than 100 ps. The second cut has none.
     - ``make -j6 attempt ATTEMPT=3`` and ``make sim BENCH=step_nodes`` in
       ``doc/settling_attempts.rst`` section 5.
   * - R36
     - medium
     - In the 16-pulse burst the switched supply dipped about 145 mV below
       its static level, beyond the header's 30 mV static budget.
     - The second cut halves the burst current through the header: the
       switched supply dips 25 mV below its static level at ss_cold and
       ff_hot_low.
     - Burst bench (``vddh_min_v``) at the six corners;
       ``doc/second_cut.rst`` section 5.4.
   * - R37
     - medium
     - After power-down entry the supply current reversed to about −3.7 µA
       and decayed over 20 µs, NBIAS sagged 11 % at entry, and the stage
       needed 447 ns to wake after a long power-down against 1.2 ns after a
       short one.
     - The reversal was trapezoidal ringing of the sources' current across
       the header's gate, and the wake bench now runs with Gear integration.
       The sag is the units' channel charge as their drains collapse, and it
       returns at wake-up. The slow wake-up came from gate tunnelling of the
       reference node's MOS capacitor, now a MIM capacitor, and of the bias
       node's gates, recovered through the isolation switch, now 1/0.5 µm.
       The wake-up after 20 µs is 41 to 464 ns against 1.0 to 12.0 ns after
       100 ns, the clamp node recovers in 119 to 327 ns, and the supply
       current averages at most 0.30 µA over the first microsecond.
     - ``make -j6 power-down``; ``doc/third_cut.rst`` section 6; the
       project's row ``wake_ratio`` (wake bench in the sign-off) and its
       rows in ``signoff/pending``.
   * - R38
     - high
     - The static DNL sweep does not track the carrier's amplitude under
       mismatch, so the sampled figure is neither the row's quantity nor a
       bound on it.
     - The sampled row measures the carrier at each bit and each running sum
       with 0.75 ns transients at 4 GHz and sums them as phasors with the
       compression of their sum. A describing function was tried and missed
       by up to 0.13 LSB. The corners keep the static sweep.
     - ``tests/dnl.test``. ``make dnl-compare`` on commit 14db7f6: within
       0.002 LSB of the 4 GHz bench on three samples at tt and three at
       ff_hot_low. ``signoff sim signoff/dca.toml dnl --schematic``: 0.43 to
       0.61 LSB at mean + 3σ, every sample with a value.
   * - R39
     - high
     - In the second cut a falling pin opens its tail switch before the dump
       gate rises, the output overshoots by a third of the step before it
       falls, and every window that turns a bit on reads the whole hold,
       because the next falling pin disturbs its end. An ideal driver that
       draws no charge still leaves 101 to 130 ps.
     - Three attempts with a delayed gate drive. The third cut (attempt 7)
       delays the tail switch's and the clamp's gate by a resistor of about
       8 kΩ a unit and reads row 5 step by step at ff (133.5 ps); attempt 5,
       a driver of two stages, at tt and ff, at 1.2 to 2.0 mA over row 6.
       The bound is rewritten with the ideal driver's ceiling, 118.5 to
       165.6 ps.
     - ``make -j6 attempt ATTEMPT=5``, ``6`` and ``7`` and ``make
       ideal-driver`` (``doc/settling_attempts.rst`` sections 10 to 13);
       the unit drain's excursion and the overshoot in half-bands from
       ``bench/settle_study.tcl`` on ``bench/step_gates.sp``, with
       ``tests/settle.test``.
   * - R40
     - high
     - A low gate level set from the bias reference's drain plus a threshold
       less 50 mV leaves the off switches over threshold: 11 to 21 LSB
       carried at code 0 and −20.2 dBc at ff_hot.
     - Attempt 6 sets the rail from a replica of an off unit's drain behind
       a dump-type switch and a diode of 64 tail switches at about 1 nA
       each: an off switch carries 2.7 nA at tt statically, but the rail
       sits at 0.50 to 0.74 V, where the drivers' pull-downs lose their
       drive, and it rises by 110 to 179 mV in the bursts. The third cut
       keeps the gates' low level at VSS.
     - ``bench/levels.sp`` prints the off pairs' current at code 0
       (``off_pair_ua``) at the six corners of every attempt: 0.00 to
       0.48 µA, and 15.7 to 19.4 µA at ff_hot and ff_hot_low, in attempts 5
       to 7. ``tests/attempt.test``.
   * - R41
     - high
     - A driver that moves a gate before the pin's 50 % point still reads
       128→213 at ss_cold as the whole hold.
     - The ideal driver follows the pin 15 ps late, so no gate moves before
       the midpoint. Attempt 5's first gate moves 12 to 34 ps after it. In
       the third cut the resistor passes the pin's own overshoot above VDD
       to GT before the pin falls (leads of −14 to −18 ps at ss and
       ss_cold). The cut is judged on the step bench's own t90.
     - The lead column of ``bench/settle_study.tcl`` with
       ``tests/settle.test``; the settling rows of the sign-off run.
   * - R42
     - high
     - The off switches' leakage spreads with their threshold and adds up to
       0.37 LSB at the MSB carry at ss.
     - The third cut keeps the gates' low level at VSS, so the off switch
       leakage is that of the second cut.
     - Carrier DNL of attempt 7 over 40 samples: 0.67 LSB at ss and
       0.56 LSB at ff_hot at mean + 3σ (``doc/settling_attempts.rst``
       section 12); the dnl row of the sign-off run.
   * - R43
     - medium
     - Complementary pins from a flip-flop are skewed by 3.9 to 15.7 ps,
       which moves a gate before the pin's midpoint.
     - One pin a bit. Every attempt derives both gates from it inside the
       slice; the third cut drives GT through its resistor and GD through
       its inverter.
     - Step bench, which drives one pin a bit; port table of
       ``doc/third_cut.rst``.
   * - R44
     - medium
     - A raised gate low level is a rail that every falling gate charges.
     - Attempt 6 holds its rail by a shunt sink with 20 pF and one unit of
       standing current. It rises by 110 mV at tt and 179 mV at ff_hot over
       the 16-pulse burst, and the third cut has no such rail.
     - ``make sim BENCH=burst_rail CORNER=C
       NETLIST=netlist/attempts/6/dca.spice`` (``vlow_rise_mv``).
   * - R45
     - high
     - Extracted unit and switch cells raise the bursts above 6 mA
       (uncommitted run).
       Documents omitted the carrier drive, output load, IBIAS level and
       carrier-pin power-down current.
     - The documents state them. Row 6 stays pending.
     - Pending row ``dca:spec:active_current``.

3. Cases of the second review
=============================

The cases of the second review of the plan are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 30 32

   * - ID
     - Case
     - Outcome
     - Covered by
   * - C1
     - The −10 dB bandwidth condition behind τmin has two readings, and
       the loose one sets τmin to 0.262 ns on channel 15.
     - Fixed. The −10 dB bandwidth bounds the sample duration from above
       only, so the mask sets τmin: 210.61 ps on channel 15
       (``make envelope``).
     - ``doc/envelope_study.rst`` sections 5 and 7; ``tests/envelope.test``
       cases bandwidth-1.1 to bandwidth-1.3.
   * - C2
     - Bits 0 to 2 switch only inside large steps, so their settling is
       invisible.
     - Fixed. The step sequence holds 0→1→0→2→0→4→0, and these steps count
       in ``settle_pct``.
     - Step bench figures ``t90_0_1_ps`` to ``t90_4_0_ps``.
   * - C3
     - The settling budget left out the block's own drivers.
     - Fixed in the bench. t90 starts at the 50 % point of the last bit edge
       at the D pins, and the drivers are the block's own. Into its own load a
       unit driver takes 51 ps to the tail gate and 73 ps to the clamp gate
       at tt (``bench/driver.sp``), which the settling row then misses.
     - Step bench; ``doc/first_cut.rst`` section 4.
   * - C4
     - No run skews PMOS against NMOS, though the clamp depends on their
       ratio.
     - Run once outside CI at sf and fs, at both supply and both
       temperature limits, with the step and swing benches, and with the
       burst bench on a stand-in τmin. The swing meets the row there; the
       step and the bursts miss as at the CI corners.
     - ``doc/first_cut.rst`` section 7 and pending row ``crossings:sf_fs``.
