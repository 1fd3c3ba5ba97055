# HANDAS amplitude stage on IHP SG13G2

## 1. Design

The digitally controlled amplitude stage (DCA) sets the envelope of an impulse-radio UWB pulse. It is a resistively loaded NMOS differential pair split into eight binary-weighted segments that share 120 Ω loads. Each segment sits over its bit's current cell of 18 µA units, and a PMOS clamp holds the tail of an off segment 0.30 V below the supply. The schematic is `netlist/dca.spice`. Its first central cells, the unit current source and the unit steering-switch pair, are drawn in `layout/draw.py`. The benches in `bench/` measure every row of the specification, which is locked in `signoff/dca.limits.toml`. The settling limit is 40 % of the shortest sample duration τmin, which the envelope study in `envelope/` computes from the IEEE 802.15.4 channel masks and writes to `envelope/tau_min.spice`. The device tables and the matching fit in `gmid/`, from which the sizer will size the stage, are built from ngspice runs of the kit's models. `doc/first_cut.rst` reports the first cut against that specification, `doc/envelope_study.rst` reports the envelope study and `doc/devices.rst` the device tables.

## 2. Use

The project is built and signed off from a clean clone with two commands. The first builds every layout and netlist from source and runs the sign-off, and the second runs the project's own tests.

```
make signoff
make test
```

`make gmid` builds the device tables alone (`JOBS=N` runs N ngspice processes at once), `make sim BENCH=swing CORNER=ss` runs one bench alone at one corner in `build/sim/` (tt when no corner is given, `SEED=N` for mismatch sample N as signoff draws it), and `make studies`, `make -j6 dnl-compare` and `make -j6 dnl-split` run the studies of `doc/first_cut.rst`. The sampled DNL row runs `bench/dnl.tcl` as signoff's command: a mismatch sample measures the 4 GHz carrier at each bit and its running sum (`bench/dnl_carrier.sp`), and a corner sweeps all 256 codes statically (`bench/dnl.sp`). Only a last line of `SIGNOFF PASS` from `signoff run signoff/dca.toml` means that the stage is signed off. A last line of `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which lists each open row, cell and fault with its reason.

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
| `netlist/` | schematic of the stage and its cells (SPICE) |
| `envelope/` | envelope study (Tcl package, channel table, driver), its FFT check and its committed results |
| `gmid/` | device tables and matching fit (Tcl package, builder, one-point check) and their committed summary and fit |
| `bench/` | ngspice benches, their shared harness, stimulus generator and measurement program |
| `layout/` | KLayout driver that draws the cells |
| `signoff/` | sign-off configuration, the locked specification and the open items |
| `tests/` | Tcl tests, with `cases/` for inputs written here and `fixtures/` for files from elsewhere |
| `doc/` | first-cut report, envelope study, device report and the project's design review |

## 5. CI time

CI runs on two cores and must end within 60 minutes, planned at 45. The table gives the CPU seconds of one run of each step with one thread and the runs that `signoff run` makes of each bench for the locked corners and samples. Each step was timed with `/usr/bin/time` on a clean clone of commit 5f6ca23 with an empty HOME, one step after another on two cores of an otherwise idle machine. The benches were timed around `make sim BENCH=NAME` at tt, the sampled DNL as `make sim BENCH=dnl_carrier SEED=1` (the deck that `bench/dnl.tcl` runs in a sample), and the build and the tests around `make layout`, `make envelope`, `make gmid` and `make test`.

| Step | CPU s a run | Runs | CPU min |
|---|---|---|---|
| swing | 4.5 | 86 | 6.5 |
| ac | 1.0 | 46 | 0.7 |
| dnl at the corners, static sweep | 13.3 | 6 | 1.3 |
| dnl in the samples, carrier | 18.9 | 160 | 50.4 |
| offset | 0.8 | 166 | 2.3 |
| supply | 1.9 | 46 | 1.5 |
| step | 15.0 | 46 | 11.5 |
| dnlrf | 43.8 | 6 | 4.4 |
| leak | 5.2 | 6 | 0.5 |
| burst, 16 pulses | 28.5 | 6 | 2.9 |
| layout | 7.6 | 1 | 0.1 |
| envelope study | 35.2 | 1 | 0.6 |
| device tables | 97.6 | 1 | 1.6 |
| tests | 38.7 | 1 | 0.6 |
| total | | 578 | 85.0 |

The benches take 82 CPU minutes and the build and the tests three more, which projects 43 minutes on two cores. `.ci/run` on a clean clone of the same commit with an empty HOME and two cores, alone on the machine, ended in 52 minutes (3099 s), of which the benches took 49 minutes, so two parallel runs share the cores at about 85 % of the table's speed. The same run on commit 1c00fda, whose benches are those of 5f6ca23, ended in 58 minutes (3479 s), so the spread between runs of the same work is about six minutes and leaves two minutes of margin. The sampled DNL is three fifths of the CPU time. Each sample runs 16 transients of 0.75 ns, and the operating point at each code takes about 0.6 s of the 18.9 s. A describing function of the stage's dc transfer cost 13 CPU s a sample but missed the 4 GHz figure (`doc/first_cut.rst` section 5.3). Earlier runs of `.ci/run` took 56, 65 and 62 minutes (commits dcae6b6, a607e8b and 67f8545) with slower single runs than the table's, the last with other jobs on the machine's remaining cores, so a loaded machine leaves little margin. What was done to save time: the KLU solver (a third faster on the sweeps with equal figures), the benches' inverters left out where the code never steps, a start value for the reference node that saves the first operating point's gmin stepping, the step bench's final values taken by nine operating points instead of a whole sweep, a 4 ps step limit in the burst and the carrier transients, and SPARSE only for the codes that KLU cannot start.
