# HANDAS amplitude stage on IHP SG13G2

## 1. Design

The digitally controlled amplitude stage (DCA) sets the envelope of an impulse-radio UWB pulse. It is a resistively loaded NMOS differential pair split into eight binary-weighted segments that share 120 Ω loads. Each segment sits over its bit's current cell of 18 µA units, and a PMOS clamp holds the tail of an off segment 0.30 V below the supply. The code pins drive the tail switches and the clamps through a resistor of about 8 kΩ a unit, which delays them without drawing charge, and one inverter a unit drives the dump switches. The schematic is `netlist/dca.spice`, the third cut with a revised bias. In power-down a thick-oxide header cuts the switched supply and the bias node keeps its charge, so the VDD pin draws at most 0.030 µA. The carrier pins hold the gates of the pair and the neutralisers, which draw more from the carrier's driver in power-down, and that current is not in this figure. After a power-down of up to 1 µs between pulses, the stage has its output within 1 % in 19 ns and its clamp level in 304 ns. Its first central cells, the unit current source and the unit steering-switch pair, are drawn in `layout/draw.py`. The benches in `bench/` measure every row of the specification, which is locked in `signoff/dca.limits.toml`. The settling limit is 40 % of the shortest sample duration τmin, which the envelope study in `envelope/` computes from the IEEE 802.15.4 channel masks and writes to `envelope/tau_min.spice`. The device tables and the matching fit in `gmid/`, from which the sizer will size the stage, are built from ngspice runs of the kit's models. `doc/third_cut.rst` reports the third cut against that specification, `doc/settling_attempts.rst` the attempts from which the second and third cuts were chosen and the bound on settling, `doc/second_cut.rst` and `doc/first_cut.rst` the earlier cuts, `doc/envelope_study.rst` the envelope study and `doc/devices.rst` the device tables.

## 2. Use

The project is built and signed off from a clean clone with two commands. The first builds every layout and netlist from source and runs the sign-off, and the second runs the project's own tests.

```
make signoff
make test
```

`make gmid` builds the device tables alone (`JOBS=N` runs N ngspice processes at once), `make sim BENCH=swing CORNER=ss` runs one bench alone at one corner in `build/sim/` (tt when no corner is given, `SEED=N` for mismatch sample N as signoff draws it), and `make studies`, `make -j6 dnl-compare` and `make -j6 dnl-split` run the studies of `doc/first_cut.rst`. `make -j7 method-compare` runs the DNL benches against the methods that they replaced and prints the table of `doc/third_cut.rst` section 7.3. `make -j6 attempt ATTEMPT=N` runs attempt N of `netlist/attempts/` through the corner benches and the carrier DNL and prints its table, `make ideal-driver` runs the step sequence with the bit slices' gates driven by ideal sources (`netlist/probes/ideal_driver.spice`), and `make shares` and `make topology-a` run the time shares and the topology A run of `doc/second_cut.rst` and `doc/settling_attempts.rst`. `make -j6 power-down` runs the wake-up, bias-loop and start-up benches at the six corners with the probes of `doc/third_cut.rst` section 6 and prints their tables. `tclsh bench/settle_study.tcl FOLDER -margin 20` splits each step of a step run into its shares, and on a run of `bench/step_gates.sp` also prints bit 7's gate crossing, its level, the unit drain's excursion and the overshoot. The sampled DNL row runs `bench/dnl.tcl` as signoff's command: a mismatch sample measures the 4 GHz carrier at each bit and its running sum (`bench/dnl_carrier.sp`), and a corner sweeps all 256 codes statically (`bench/dnl.sp`). The step row runs `bench/step.tcl`: a corner runs the whole step sequence, and a mismatch sample the short sequence of the slowest steps (0, 255, 0, 1, 0, 127, 128, 127, 0). Only a last line of `SIGNOFF PASS` from `signoff run signoff/dca.toml` means that the stage is signed off. A last line of `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which lists each open row, cell and fault with its reason.

## 3. Tools

The tools that the project needs are listed in the following table. All of them are on the machine, and `.ci/run` installs the Debian packages that are missing.

| Tool | Use |
|---|---|
| signoff | sign-off of the specification: DRC, LVS, extraction, benches over corners and mismatch |
| ngspice | benches, with the kit's OSDI models |
| KLayout | drawing the layout from SG13_dev PCells, and the kit's DRC |
| Magic, netgen | extraction and LVS inside signoff |
| xschem | schematic capture, from the next issues on |
| Tcl 8.6 with tcllib | envelope study, device tables, bench measurements, stimulus generation and tests (tcltest) |
| Python 3 with numpy | the FFT check of the envelope study's spectra |
| GNU make | the build |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`, and every tool runs with `PDK=ihp-sg13g2`.

## 4. Repository

The folders follow the flow, as the following table shows.

| Folder | Contents |
|---|---|
| `netlist/` | schematic of the stage and its cells (SPICE), the attempts of the second and third cuts in `attempts/` and probe slices in `probes/` |
| `envelope/` | envelope study (Tcl package, channel table, driver), its FFT check and its committed results |
| `gmid/` | device tables and matching fit (Tcl package, builder, one-point check) and their committed summary and fit |
| `bench/` | ngspice benches, their shared harness, stimulus generator and measurement program |
| `layout/` | KLayout driver that draws the cells |
| `signoff/` | sign-off configuration, the locked specification and the open items |
| `tests/` | Tcl tests, with `cases/` for inputs written here and `fixtures/` for files from elsewhere |
| `doc/` | third-cut, second-cut and first-cut reports, the attempts, envelope study, device report and the project's design review |

## 5. CI time

CI runs on two cores and must end within 60 minutes, planned at 45, and `.ci/run` alone on two cores within 40. At its end `.ci/run` prints the wall time of its build, tests and sign-off steps. The following table gives the CPU minutes of each step for the third cut with its bias revision, before and after the faster DNL benches of `doc/third_cut.rst` section 7 (commits 29bddf4 and 2245c27). Each bench was timed with GNU time around `signoff sim signoff/dca.toml BENCH --schematic`, which makes all the runs of its corners and samples that `signoff run` makes, seven runs at a time on the machine's eight cores. The build and the tests were timed on one core of commit 29bddf4 around `make -B layout`, `make -B envelope`, `make -B gmid JOBS=1` and `tclsh tests/all.tcl`.

| Step | Runs | CPU min, 29bddf4 | CPU min, 2245c27 |
|---|---|---|---|
| swing | 86 | 2.8 | 3.0 |
| ac | 46 | 0.5 | 0.5 |
| dnl, static sweep at the corners and carrier in the samples | 166 | 25.7 | 14.5 |
| offset | 166 | 1.5 | 1.4 |
| supply | 46 | 0.7 | 0.6 |
| step, whole sequence at the corners and short one in the samples | 46 | 2.7 | 2.8 |
| dnlrf | 6 | 1.9 | 1.9 |
| leak | 6 | 0.3 | 0.3 |
| burst, 16 pulses | 6 | 1.4 | 1.4 |
| wake | 6 | 1.0 | 1.0 |
| all benches | 580 | 38.5 | 27.3 |
| layout, envelope study, device tables and tests | 1 each | 1.5 | not timed again |

The benches that did not change read up to 14 % apart in the two runs, which is the spread of this way of timing. `.ci/run` on a clean clone of commit 2245c27 with an empty HOME and two cores (taskset), alone on the machine, ended in 16 minutes (978 s), of which 65 s went to the build, 33 s to the tests and 879 s to the sign-off. Its 419 tests passed, the DNL row read 0.6731 LSB against 0.6720 in the run on commit 29bddf4, and every other sign-off figure agreed with that run to six digits. The same run took 29 minutes (1738 s) on commit 29bddf4, 30 minutes (1811 s) on the third cut's first commit 49b5edc and 41 minutes (2435 s) on the second cut's commit c3924eb. The table's 29 CPU minutes over those 16 minutes kept the two cores 89 % busy.

The checks that the next issues add are projected in the following table, from the figures above and from the probes that it names. Two assumptions stand in for runs that cannot be made yet. A fault is taken to run its named row whole, and the whole stage's extraction, which keeps each bit's slices as one m-scaled slice with each net's parasitics lumped onto it, to take 1.5 times the schematic's CPU time in every bench.

| Check to come | Issue | CPU min | Basis |
|---|---|---|---|
| xschem netlisting of the stage and its benches | schematic | 0.1 | xschem netlisted the kit's `inv_mc_tb.sch` in 0.08 CPU s |
| fault `msb_half_width`, the dnl row again | schematic | 14.5 | the dnl row above |
| fault `msb_switch_open`, the swing row again | schematic | 3.0 | the swing row above |
| `make cace-short`, six benches once at tt | CACE | 0.3 and CACE's own time | the benches' runs at tt, 18 CPU s in all; installing CACE not timed |
| drc, lvs and pex of `dca_array`, `make check-layout` | array | 1 | the kit's three DRC decks took 22 CPU s on a probe array of 380 `dca_unit` cells |
| faults `array_spacing` and `guard_ring` | array | 0.5 | one more DRC run and the layout check |
| drc, lvs and pex of the whole stage, fault `outputs_shorted` | whole stage | 2 | twice the array |
| the benches on the whole stage's extraction | whole stage | 13.7 | half the benches' 27.3 CPU minutes more |

The checks to come add 35 CPU minutes to today's 29. At the same 89 % of two cores, CI with all of them would take about 36 minutes, within the 45 planned. The fault that reruns the dnl row and the benches on the extraction make up four fifths of the addition.

Time is saved by the KLU solver (a third faster on the sweeps with equal figures), the benches' inverters left out where the code never steps, a start value for the reference node that saves the first operating point's gmin stepping, the step bench's final values taken by nine operating points instead of a whole sweep, a 4 ps step limit in the burst transient and 10 ps in the carrier transients, gmin stepping by a factor of 2 in the carrier's operating points, the static sweep in quarter codes, SPARSE only for the codes that KLU cannot start, and the short step sequence in the samples, which the architecture allows once the projection passes 45 minutes.
