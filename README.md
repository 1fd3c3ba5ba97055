# HANDAS amplitude stage on IHP SG13G2

## 1. Design

The digitally controlled amplitude stage (DCA) sets the envelope of an impulse-radio UWB pulse. It is a resistively loaded NMOS differential pair split into eight binary-weighted segments that share 120 Ω loads. Each segment sits over its bit's current cell of 18 µA units, and a PMOS clamp holds the tail of an off segment 0.30 V below the supply. The code pins drive the tail switches and the clamps through a resistor of about 8 kΩ a unit, which delays them without drawing charge, and one inverter a unit drives the dump switches. The schematic is `netlist/dca.spice`, the third cut with a revised bias. In power-down a thick-oxide header cuts the switched supply and the bias node keeps its charge, so the stage draws at most 0.030 µA and, after a power-down of up to 1 µs between pulses, has its output within 1 % in 19 ns and its clamp level in 304 ns. Its first central cells, the unit current source and the unit steering-switch pair, are drawn in `layout/draw.py`. The benches in `bench/` measure every row of the specification, which is locked in `signoff/dca.limits.toml`. The settling limit is 40 % of the shortest sample duration τmin, which the envelope study in `envelope/` computes from the IEEE 802.15.4 channel masks and writes to `envelope/tau_min.spice`. The device tables and the matching fit in `gmid/`, from which the sizer will size the stage, are built from ngspice runs of the kit's models. `doc/third_cut.rst` reports the third cut against that specification, `doc/settling_attempts.rst` the attempts from which the second and third cuts were chosen and the bound on settling, `doc/second_cut.rst` and `doc/first_cut.rst` the earlier cuts, `doc/envelope_study.rst` the envelope study and `doc/devices.rst` the device tables.

## 2. Use

The project is built and signed off from a clean clone with two commands. The first builds every layout and netlist from source and runs the sign-off, and the second runs the project's own tests.

```
make signoff
make test
```

`make gmid` builds the device tables alone (`JOBS=N` runs N ngspice processes at once), `make sim BENCH=swing CORNER=ss` runs one bench alone at one corner in `build/sim/` (tt when no corner is given, `SEED=N` for mismatch sample N as signoff draws it), and `make studies`, `make -j6 dnl-compare` and `make -j6 dnl-split` run the studies of `doc/first_cut.rst`. `make -j6 attempt ATTEMPT=N` runs attempt N of `netlist/attempts/` through the corner benches and the carrier DNL and prints its table, `make ideal-driver` runs the step sequence with the bit slices' gates driven by ideal sources (`netlist/probes/ideal_driver.spice`), and `make shares` and `make topology-a` run the time shares and the topology A run of `doc/second_cut.rst` and `doc/settling_attempts.rst`. `make -j6 power-down` runs the wake-up, bias-loop and start-up benches at the six corners with the probes of `doc/third_cut.rst` section 6 and prints their tables. `tclsh bench/settle_study.tcl FOLDER -margin 20` splits each step of a step run into its shares, and on a run of `bench/step_gates.sp` also prints bit 7's gate crossing, its level, the unit drain's excursion and the overshoot. The sampled DNL row runs `bench/dnl.tcl` as signoff's command: a mismatch sample measures the 4 GHz carrier at each bit and its running sum (`bench/dnl_carrier.sp`), and a corner sweeps all 256 codes statically (`bench/dnl.sp`). The step row runs `bench/step.tcl`: a corner runs the whole step sequence, and a mismatch sample the short sequence of the slowest steps (0, 255, 0, 1, 0, 127, 128, 127, 0). Only a last line of `SIGNOFF PASS` from `signoff run signoff/dca.toml` means that the stage is signed off. A last line of `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which lists each open row, cell and fault with its reason.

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

CI runs on two cores and must end within 60 minutes, planned at 45. The table gives the CPU seconds of one run of each step with one thread and the runs that `signoff run` makes of each bench for the locked corners and samples, for the second cut. Each step was timed with `/usr/bin/time` on core 7 of the machine, one step after another, while other simulations ran on two of its other cores. The benches were timed around `make sim BENCH=NAME` at tt, the sampled DNL as `make sim BENCH=dnl_carrier SEED=1`, the sampled step as the difference of `signoff sim signoff/dca.toml step --schematic --corner tt` with two samples and with none, and the build and the tests around `make -B layout`, `make -B envelope`, `make -B gmid JOBS=1` and `tclsh tests/all.tcl`.

| Step | CPU s a run | Runs | CPU min |
|---|---|---|---|
| swing | 5.4 | 86 | 7.7 |
| ac | 1.3 | 46 | 1.0 |
| dnl at the corners, static sweep | 102.5 | 6 | 10.3 |
| dnl in the samples, carrier | 16.0 | 160 | 42.6 |
| offset | 0.9 | 166 | 2.4 |
| supply | 1.8 | 46 | 1.4 |
| step at the corners, whole sequence | 16.9 | 6 | 1.7 |
| step in the samples, short sequence | 7.2 | 40 | 4.8 |
| dnlrf | 39.3 | 6 | 3.9 |
| leak | 5.2 | 6 | 0.5 |
| burst, 16 pulses | 33.7 | 6 | 3.4 |
| layout | 7.3 | 1 | 0.1 |
| envelope study | 45.5 | 1 | 0.8 |
| device tables | 105.7 | 1 | 1.8 |
| tests | 37.3 | 1 | 0.6 |
| total | | 578 | 83.0 |

The third cut's benches were timed against the second cut's once more on an idle core 7 around the same commands: swing, step, burst, the sampled DNL and the static sweep took 3.1, 8.2, 17.5, 9.5 and 60.6 CPU s against 3.6, 10.9, 15.5, 8.2 and 56.0 s, within 16 % either way, so the table, timed on the second cut while two other cores were loaded, stands for the third cut too. The benches take 80 CPU minutes and the build and the tests three more, which projects 42 minutes on two cores; two parallel runs have shared the cores at about 85 % of the table's speed, which gives about 49 minutes. `.ci/run` on a clean clone of commit 49b5edc, the third cut, with an empty HOME and two cores (taskset), alone on the machine, ended in 30 minutes (1811 s), against 41 minutes (2435 s) for the second cut on commit c3924eb. The sampled DNL is half of the CPU time, and the static sweep at the corners now an eighth: with the tail switches and clamps on the pins, the sweep's continuation from one code to the next falls back to gmin stepping at 226 of the 256 codes (16 in the first cut), and neither more iterations, SPARSE nor Gear integration avoided it. The first cut's benches took 85.0 CPU minutes on a clean clone of commit 5f6ca23, and its CI runs took 52 and 58 minutes (commits 5f6ca23 and 1c00fda). The wake bench, which the sign-off runs from the bias revision of `doc/third_cut.rst` section 6 on, took 12.9 CPU s a run at tt on an idle core 7 (`make sim BENCH=wake`), 1.3 CPU minutes at the six corners. `.ci/run` on a clean clone of commit 71ddad8, which carries that revision, with an empty HOME and two cores (taskset), while cores 2 to 7 ran the power-down study in its first minutes, ended in 28 minutes (1706 s). What was done to save time: the KLU solver (a third faster on the sweeps with equal figures), the benches' inverters left out where the code never steps, a start value for the reference node that saves the first operating point's gmin stepping, the step bench's final values taken by nine operating points instead of a whole sweep, a 4 ps step limit in the burst and the carrier transients, SPARSE only for the codes that KLU cannot start, and the short step sequence in the samples, which the architecture allows once the projection passes 45 minutes.
