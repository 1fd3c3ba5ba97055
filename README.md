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

CI runs on two cores and must end within 60 minutes, planned at 45. The table gives the CPU seconds of one run of each bench on the full schematic at tt with one thread, measured with `/usr/bin/time` around `make sim BENCH=NAME`, and the runs that `signoff run` makes of it for the locked corners and samples. The envelope study, the device tables and the tests are measured the same way around `make envelope`, `make gmid` and `make test`, on commit 7901fd3 and its successor for the last two.

| Step | CPU s a run | Runs | CPU min |
|---|---|---|---|
| swing | 7.9 | 86 | 11.3 |
| ac | 1.9 | 46 | 1.5 |
| dnl | 20.3 | 166 | 56.2 |
| offset | 1.1 | 166 | 3.0 |
| supply | 2.6 | 46 | 2.0 |
| step | 17.9 | 46 | 13.7 |
| dnlrf | 47.9 | 6 | 4.8 |
| leak | 5.6 | 6 | 0.6 |
| burst | 15.0 | 6 | 1.5 |
| envelope study | 33.5 | 1 | 0.6 |
| device tables | 127.1 | 1 | 2.1 |
| tests | 60.5 | 1 | 1.0 |
| total | | 577 | 98.3 |

The device tables are timed around `make gmid` with its two jobs, and take 90 s on two cores, of which about 40 s is the serial reading of the 30 tables. The benches take 47 minutes on two cores, and the build, the study, the tables, the tests and the layout checks about four more, so the projection is 51 minutes, over the 45 planned. `.ci/run` on a clean clone with an empty HOME and two cores ended in 56 minutes (3353 s) on commit dcae6b6 and in 65 minutes (3916 s) on commit a607e8b, each alone on the machine, with the same benches. The second run passed the 60-minute limit. Commit 9c72b56, the first cut without the study, had ended in 48 minutes. The study, the tests and the full burst runs explain about 2 minutes of the difference. The rest was not traced, and single bench runs on the same machine were faster than the table (dnl 16.1 CPU s, swing 5.7), so the spread between runs of the same work is several minutes and the locked DNL sweeps leave two cores no margin. The static DNL sweep is most of it, because every code change makes Newton pass through the bit's driver, about 20 iterations a code, and 166 sweeps are locked. What was done: the KLU solver (a third faster on the sweeps with equal figures), the benches' inverters left out where the code never steps, a start value for the reference node that saves the first operating point's gmin stepping, and the step bench's final values taken by nine operating points instead of a whole sweep. The burst bench and the settling rows read τmin from `envelope/tau_min.spice` since commit ccc492f, so the burst runs now take their full time.
