==============================================
Device tables and matching of the lv devices
==============================================

1. Design
=========

The sizer sizes every device of the amplitude stage from measured device
behaviour. The device tables in ``gmid/`` hold that behaviour for the kit's
low-voltage devices sg13_lv_nmos and sg13_lv_pmos, and a matching fit gives
their Pelgrom coefficients. Both are built from ngspice runs of the kit's
models, with PDK=ihp-sg13g2 and the kit's .spiceinit, one thread a run and one
run folder a worker.

A table covers one device at one process corner of ``cornerMOSlv.lib`` (tt,
ss, ff, sf and fs) and one junction temperature of the specification's corners
(−40, 27 and 85 °C), which the builder reads from
``signoff/dca.limits.toml``. The 30 tables sweep the grid in the following
table. Voltages are magnitudes, so a PMOS row at VGS = 0.6 V holds the device
at VSG = 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Axis
     - Values
   * - Length L
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4 and 2.0 µm
   * - Source-bulk voltage VSB
     - 0, 0.2 and 0.4 V
   * - Drain-source voltage VDS
     - 0.05 to 1.35 V in steps of 50 mV
   * - Gate-source voltage VGS
     - 0 to 1.35 V in steps of 25 mV
   * - Width
     - 1 µm in one finger, with the kit's default junction areas

Each row holds the quantities in the next table, per metre of width. A value
in A/m reads as µA/µm, and one in nF/m as fF/µm.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Quantity
   * - ``id_w``
     - drain terminal current per width, A/m
   * - ``gm_id``
     - gm/ID, 1/V
   * - ``gds_id``
     - gds/ID, 1/V
   * - ``ft``
     - gm / (2π Cgg), Hz
   * - ``vdsat``
     - VDSsat of the model, V
   * - ``cgg_w``
     - total gate capacitance with both overlaps, F/m
   * - ``cgd_w``
     - gate-drain capacitance with the drain overlap, F/m
   * - ``cdd_w``
     - drain capacitance with the overlap and the junction, F/m

PSP's own ``cgg`` is intrinsic only, so the builder adds ``cgsol`` and
``cgdol``. Every length and bulk bias is an instance of its own in one deck,
because the device's operating-point values stay at their last value in any
sweep that follows a ``reset``.

2. Use
======

``make gmid`` builds the tables, the matching fit and the summary under
``build/gmid/``, with ``JOBS`` ngspice runs at once (two by default). The
outputs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``tables/DEVICE_PROCESS_TEMP.txt``
     - one table, such as ``nmos_tt_27.txt``
   * - ``pelgrom.txt``
     - the matching fit that the sizer reads, committed as
       ``gmid/pelgrom.txt``
   * - ``summary.txt``
     - the key points of sections 3 and 4, committed as ``gmid/summary.txt``
   * - ``check.txt``
     - the comparisons of section 6, written by ``make test``
   * - ``runs/NAME/``
     - each run's deck, .spiceinit and log

The committed files must equal a rebuild, which the sign-off checks. The
sizer reads the tables through the package ``gmid`` with the calls in the next
table. Lengths are in µm and voltages in V.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Call
     - Returns
   * - ``gmid::table FOLDER DEVICE PROCESS TEMP``
     - a handle to the table, loaded once
   * - ``gmid::lookup H id_w l L vds V vsb S vgs X``
     - ID/W at a gate voltage
   * - ``gmid::lookup H vgs l L vds V vsb S gm_id X``
     - the gate voltage at a gm/ID
   * - ``gmid::lookup H ft l L vds V vsb S id_w X``
     - fT at an ID/W
   * - ``gmid::read_pelgrom FILE``
     - A_VT and A_β of each device with their errors

A lookup interpolates linearly in every axis, and in the logarithm for ID/W
and fT, which grow exponentially in weak inversion. A gm/ID is taken on the
falling side of its curve, above the peak. A point outside the grid, a gm/ID
above the curve's peak and an ID/W outside the curve fail with an error and
are never extrapolated. A table that is missing, empty, short, out of order
or holds a field that is not a number fails when it is loaded, and the
builder fails on an ngspice log that reports an error, a wrong row count or
no end of the run.

3. gm/ID at the typical corner
==============================

The points below are read from the tables at tt and 27 °C with VDS = 0.6 V and
VSB = 0, from ``make gmid`` on commit 7901fd3 (``gmid/summary.txt``). The
intrinsic gain gm/gds is the last column.

.. list-table:: sg13_lv_nmos
   :header-rows: 1
   :widths: 14 14 16 18 16 16

   * - L (µm)
     - gm/ID (1/V)
     - VGS (V)
     - ID/W (µA/µm)
     - fT (GHz)
     - gm/gds
   * - 0.13
     - 5
     - 0.844
     - 108.4
     - 49.0
     - 14.1
   * - 0.13
     - 10
     - 0.611
     - 20.5
     - 20.3
     - 17.6
   * - 0.13
     - 15
     - 0.500
     - 5.29
     - 8.5
     - 16.7
   * - 0.13
     - 20
     - 0.440
     - 1.87
     - 4.3
     - 17.8
   * - 0.5
     - 5
     - 0.672
     - 44.9
     - 7.4
     - 21.5
   * - 0.5
     - 10
     - 0.452
     - 9.53
     - 3.6
     - 26.7
   * - 0.5
     - 15
     - 0.360
     - 3.10
     - 2.0
     - 27.2
   * - 0.5
     - 20
     - 0.306
     - 1.21
     - 1.3
     - 28.3
   * - 1
     - 5
     - 0.644
     - 24.6
     - 2.2
     - 27.4
   * - 1
     - 10
     - 0.422
     - 5.19
     - 1.1
     - 33.3
   * - 1
     - 15
     - 0.332
     - 1.73
     - 0.6
     - 34.0
   * - 1
     - 20
     - 0.278
     - 0.68
     - 0.4
     - 35.2
   * - 2
     - 5
     - 0.626
     - 12.9
     - 0.6
     - 34.4
   * - 2
     - 10
     - 0.403
     - 2.70
     - 0.3
     - 41.4
   * - 2
     - 15
     - 0.314
     - 0.91
     - 0.2
     - 42.4
   * - 2
     - 20
     - 0.261
     - 0.36
     - 0.1
     - 43.7

.. list-table:: sg13_lv_pmos
   :header-rows: 1
   :widths: 14 14 16 18 16 16

   * - L (µm)
     - gm/ID (1/V)
     - VSG (V)
     - ID/W (µA/µm)
     - fT (GHz)
     - gm/gds
   * - 0.13
     - 5
     - 0.796
     - 48.1
     - 26.3
     - 12.1
   * - 0.13
     - 10
     - 0.579
     - 10.5
     - 12.1
     - 17.3
   * - 0.13
     - 15
     - 0.488
     - 3.39
     - 6.2
     - 20.0
   * - 0.13
     - 20
     - 0.426
     - 1.16
     - 3.0
     - 22.5
   * - 0.5
     - 5
     - 0.745
     - 12.7
     - 2.1
     - 46.6
   * - 0.5
     - 10
     - 0.533
     - 2.86
     - 1.1
     - 90.1
   * - 0.5
     - 15
     - 0.448
     - 1.01
     - 0.6
     - 126.9
   * - 0.5
     - 20
     - 0.395
     - 0.41
     - 0.4
     - 179.1
   * - 1
     - 5
     - 0.733
     - 6.61
     - 0.6
     - 75.0
   * - 1
     - 10
     - 0.522
     - 1.50
     - 0.3
     - 148.4
   * - 1
     - 15
     - 0.438
     - 0.54
     - 0.2
     - 211.7
   * - 1
     - 20
     - 0.386
     - 0.22
     - 0.1
     - 305.3
   * - 2
     - 5
     - 0.728
     - 3.36
     - 0.2
     - 119.5
   * - 2
     - 10
     - 0.517
     - 0.76
     - 0.1
     - 236.7
   * - 2
     - 15
     - 0.432
     - 0.27
     - 0.1
     - 336.7
   * - 2
     - 20
     - 0.381
     - 0.11
     - 0.03
     - 485.2

At the shortest length the NMOS reaches 20 GHz at gm/ID = 10, 1.7 times the
PMOS at the same gm/ID. The NMOS gain stays below 18 at 0.13 µm whatever its
inversion level, while the PMOS gain grows steeply with length.

4. Threshold, peaks and leakage
===============================

The threshold is taken from the maximum-slope line of ID against VGS at
VDS = 0.05 V and VSB = 0, and the peaks of gm/ID and fT at VDS = 0.6 V, all at
tt and 27 °C. The leakage is ID/W at VGS = 0 and VDS = 1.32 V at ff_hot (ff,
85 °C). The figures come from the same run as section 3 and are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 16 16 28

   * - Device
     - L (µm)
     - VTH (V)
     - peak gm/ID (1/V)
     - peak fT (GHz)
     - leakage at ff_hot (pA/µm)
   * - nmos
     - 0.13
     - 0.546
     - 27.6
     - 63.6
     - 1879
   * - nmos
     - 0.5
     - 0.330
     - 31.0
     - 9.8
     - 13118
   * - nmos
     - 1
     - 0.291
     - 31.5
     - 3.0
     - 11979
   * - nmos
     - 2
     - 0.267
     - 31.7
     - 0.9
     - 8420
   * - pmos
     - 0.13
     - 0.469
     - 25.9
     - 34.9
     - 4259
   * - pmos
     - 0.5
     - 0.381
     - 30.7
     - 2.9
     - 334
   * - pmos
     - 1
     - 0.363
     - 31.5
     - 0.8
     - 192
   * - pmos
     - 2
     - 0.356
     - 31.9
     - 0.2
     - 112

The NMOS threshold falls by 0.28 V from 0.13 to 2 µm, a reverse
short-channel effect, so its leakage at ff_hot is seven times higher at 0.5 µm
than at 0.13 µm. With its gate at 0 and 1.32 V across it, the stage's unit
current source of 10/2 µm would leak 84 nA at ff_hot, and its 255 units
21 µA, which is twenty times the power-down row. The power-down header takes
the voltage off their drains instead.

5. Matching
===========

The matching fit comes from one run of each device at mos_tt_mismatch and
27 °C with the fixed seed 20261221. The deck holds 200 instances of each of
five unit geometries, each drawing its own mismatch, and sweeps their gates
at VDS = 0.05 V. Each instance's threshold is the intercept of its
maximum-slope line and its β the slope there divided by VDS. A pair of
devices differs by √2 times the deviation of one, and the fit is

    σ(ΔVT) = A_VT / √(W·L),  σ(Δβ/β) = A_β / √(W·L)

by least squares through the origin, with each geometry weighted by the
inverse variance of its deviation, σ²/(2(n − 1)). The standard error of each
coefficient follows from the sample counts. The fit from ``make gmid`` on
commit 7901fd3 (``gmid/pelgrom.txt``) is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Device
     - A_VT (mV·µm)
     - A_β (%·µm)
   * - nmos
     - 5.48 ± 0.12
     - 0.835 ± 0.019
   * - pmos
     - 3.10 ± 0.07
     - 0.747 ± 0.017

The measured pair deviations and the fitted lines at each geometry are listed
in the next table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 16 16 16 16

   * - Device
     - W (µm)
     - L (µm)
     - σ(ΔVT) (mV)
     - fit (mV)
     - σ(Δβ/β) (%)
     - fit (%)
   * - nmos
     - 0.5
     - 0.13
     - 21.20
     - 21.50
     - 2.94
     - 3.28
   * - nmos
     - 1
     - 0.25
     - 11.65
     - 10.96
     - 1.48
     - 1.67
   * - nmos
     - 1
     - 1
     - 5.41
     - 5.48
     - 0.92
     - 0.84
   * - nmos
     - 4
     - 1
     - 2.76
     - 2.74
     - 0.43
     - 0.42
   * - nmos
     - 10
     - 2
     - 1.19
     - 1.23
     - 0.24
     - 0.19
   * - pmos
     - 0.5
     - 0.13
     - 11.88
     - 12.15
     - 3.30
     - 2.93
   * - pmos
     - 1
     - 0.25
     - 6.57
     - 6.19
     - 1.32
     - 1.49
   * - pmos
     - 1
     - 1
     - 3.07
     - 3.10
     - 0.72
     - 0.75
   * - pmos
     - 4
     - 1
     - 1.56
     - 1.55
     - 0.36
     - 0.37
   * - pmos
     - 10
     - 2
     - 0.67
     - 0.69
     - 0.20
     - 0.17

The threshold follows the Pelgrom line within 7 % at every geometry. β does
not follow it as well, because the kit draws the width and the length with
4 nm and 2 nm whatever the device's size, and these draws do not scale with
the area. The fitted A_β of 0.835 %·µm therefore predicts the 10/2 µm NMOS 20 %
low (0.19 against 0.24 %). The sizer should take β from the measured point
nearest its device, or from the hand sum of section 6, rather than from A_β
alone.

6. Checks
=========

``make test`` runs ``gmid/check.tcl``, which compares the tables and the fit
with a second calculation at one point and fails beyond the limits in the
following table. The table's point is L = 0.3 µm, VDS = 0.425 V, VSB = 0.1 V
and VGS = 0.6125 V at tt and 27 °C, off every grid line, and the direct figures
come from an operating point of one device and its small-signal gate and drain
currents at 1 MHz, not from the model's operating-point values. The kit's
mismatch parameters are read from ``sg13g2_moslv_mismatch.lib`` (3.9 and
2.2 mV·µm of threshold for one NMOS and one PMOS, 0.5 and 0.33 %·µm of
mobility, 4 nm of width and 2 nm of length). The figures are from ``make test``
on commit 7901fd3.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 14 18

   * - Figure
     - Tables or fit
     - Direct or kit
     - Error
     - Limit
   * - nmos ID/W (µA/µm)
     - 31.96
     - 32.63
     - −2.1 %
     - 5 %
   * - nmos gm/ID (1/V)
     - 7.009
     - 6.924
     - +1.2 %
     - 5 %
   * - nmos Cgg/W (fF/µm)
     - 3.100
     - 3.101
     - 0.0 %
     - 5 %
   * - pmos ID/W (µA/µm)
     - 6.701
     - 6.691
     - +0.2 %
     - 5 %
   * - pmos gm/ID (1/V)
     - 8.323
     - 8.267
     - +0.7 %
     - 5 %
   * - pmos Cgg/W (fF/µm)
     - 2.886
     - 2.895
     - −0.3 %
     - 5 %
   * - nmos A_VT (mV·µm)
     - 5.48
     - 5.52
     - −0.6 %
     - 10 %
   * - pmos A_VT (mV·µm)
     - 3.10
     - 3.11
     - −0.5 %
     - 10 %
   * - nmos σ(Δβ/β) at 10/2 µm (%)
     - 0.235
     - 0.220
     - +7.0 %
     - 20 %
   * - pmos σ(Δβ/β) at 10/2 µm (%)
     - 0.198
     - 0.185
     - +7.2 %
     - 20 %

The kit's A_VT is √2 times its per-device value. The β figure of the kit is
the hand sum √2·√((f/√(W·L))² + (σW/W)² + (σL/L)²) of its mobility factor f
and its width and length draws. The gate capacitance agrees within 0.3 %,
which confirms that the tables add both overlaps. The table's own tests are in
``tests/gmid.test``.

7. Limits of the tables
=======================

The tables cover one finger of 1 µm, so the capacitance per width of wide or
many-fingered devices differs by their edges and shared junctions. Bulk bias
stops at 0.4 V and the drain voltage starts at 0.05 V, so a device deep in
triode or with its source higher above its bulk lies outside them and fails. No temperature
between the three corners' is interpolated. The thick-oxide devices of the
power-down header are not tabulated.
