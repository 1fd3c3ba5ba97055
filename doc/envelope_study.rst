==============================================
Envelope study of the UWB pulse synthesizer
==============================================

1. Design
=========

The amplitude stage applies a sample-and-hold triangular envelope to the
carrier. The envelope memory loads one amplitude word per sample, and each word
is held for one sample duration τe. The envelope study in ``envelope/``
computes the spectra and energies of that envelope and of the rectangular and
triangular envelopes it approximates, judges them against the transmit mask of
each IEEE 802.15.4 HRP UWB channel, and searches the sample durations that
pass. Its one output that the sign-off reads is τmin, the shortest sample
duration with which six samples meet the mask and the −10 dB bandwidth of any
channel. The settling limit of the stage is 40 % of τmin.

An envelope of K samples lasts K·τe and is centred on the carrier's peak.
Sample k (k = 0 to K − 1) has the level 1 − |2k − (K − 1)|/K of the peak, which
is the triangle of duration K·τe taken at the centre of each hold. Six samples
give 1/6, 1/2 and 5/6 of full scale, the codes 43, 128 and 213 of the step and
burst benches.

The study is a Tcl package (``envelope/envelope.tcl``), a channel table
(``envelope/channels.txt``) and a driver (``envelope/study.tcl``). The spectra
are computed on a grid of f·τ from 0 to 6 in steps of 1/4096, so one grid
serves every duration. Beyond the grid the level is bounded by the envelope's
sinc, at most −25.5 dBr for the rectangle and the held samples. The conditions
that a pulse must meet on a channel are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Condition
     - Definition
   * - Mask
     - The level, relative to the spectrum's peak, stays at or below the
       channel's inner level (−10 dBr) beyond 0.65/Tp from the centre and at
       or below its outer level (−18 dBr) beyond 0.8/Tp. Tp is the channel's
       pulse duration.
   * - −10 dB bandwidth
     - The span between the outermost frequencies at which the level is
       −10 dBr is at least 500 MHz.
   * - Adjacent-channel rejection
     - The power inside the channel is at least 18 dB above the power in an
       adjacent band of the channel's own width on either side. For the
       499.2 MHz channels these bands are the neighbouring channels. The wide
       channels 4, 7, 11 and 15 overlap the narrow ones, so their adjacent
       bands are those of a raster of their own width.

The reference states the third condition as a rejection of the side lobes in
the adjacent channels of at least 18 dB (*Ultra-Wideband Pulse Synthesizer with
Sample-and-Hold Envelope in 28 nm CMOS*, section 2) without defining it. A
level taken point by point cannot serve, because the main lobe of any passing
pulse is near −3 dBr at the edge of the adjacent channel. The study therefore
integrates the power. τmin is taken on the first two conditions only, as
section 7 explains.

2. Use
======

``make envelope`` runs the study in about 35 s and writes the files below into
``build/envelope/``. The following table lists them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - ``tau_min.spice``
     - τmin in ps and its channel, as ``.param`` lines that the step and
       burst benches read
   * - ``results.txt``
     - the closed forms against numerical integration, the passing ranges of
       every channel for four to eight samples, τmin, the reference's pulses
       and its claims
   * - ``spectrum_*.txt``
     - the spectra of four pulses for the FFT check

The first two are committed as ``envelope/tau_min.spice`` and
``envelope/results.txt``, and the sign-off checks that a rebuild reproduces
them. ``make test`` runs the package's tests (``tests/envelope.test``) and
the FFT check of section 8. Every figure in sections 3 to 7 comes from
``make envelope`` and stands in the committed ``envelope/results.txt``, which
the sign-off compares with a rebuild.

3. Closed forms of the reference
================================

Each closed form of the reference's section 2 was compared with a Simpson
integration of the envelope it describes. The transforms were taken at five
frequencies and compared relative to the transform at the centre. The
energies were integrated with the carrier, moved near channel 3's centre
until whole half periods fill the pulse as equation (6) has it, at 0.15 V
into 100 Ω. The pulses are those of the reference's Figures 1 to 3. The
results are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 44

   * - Equation
     - As printed
     - Printed against the integral
     - Corrected form, and its difference from the integral
   * - (4)
     - X_R(f) = A τp sinc(π f τp)
     - agrees (1.7·10⁻⁹)
     - unchanged
   * - (5)
     - E_pR = A² τp / (2 Z_L)
     - agrees (5·10⁻¹⁵)
     - unchanged
   * - (8)
     - X_T(f) = A τp sinc²(π f τp)
     - twice the integral at the centre, and twice as narrow
     - X_T(f) = (A τp / 2) sinc²(π f τp / 2), 1.5·10⁻¹⁰
   * - (9)
     - E_pT = A² τp / (8 Z_L)
     - 0.750 of the integral
     - E_pT = A² τp / (6 Z_L), 6·10⁻⁴
   * - (11)
     - the hold's sinc times the sum of X_C(f − k/τe) over k = 0 to K − 1
     - off by up to 2.5 % of the centre's value
     - X_s(f) = sinc(π f τe) Σ (−1)^(m(K−1)) X_C(f − m/τe) over every
       integer m, 4.5·10⁻¹⁰ with |m| ≤ 4000
   * - (12)
     - E_pS = τp / (2 Z_L) Σ x_C²(t_k)
     - 6.00 times the integral for K = 6
     - E_pS = τe / (2 Z_L) Σ x_C²(t_k), 5·10⁻¹⁶

Equation (8) describes the triangle of base τp with τp where τp/2 belongs, so
the printed form is the spectrum of a triangle twice as long. The reference's
Figure 2 pulse (τp = 3.55 ns) meets channel 3's mask only under the corrected
form, with 0.03 dB to spare at the outer corner; under the printed form its
−10 dB bandwidth is 314 MHz. Equation (11) sums K images of the triangle's
spectrum on one side only. The sampling theorem gives images on both sides
without end, and when K is even the samples sit half a hold off the centre,
which alternates their sign. Its phase factor has a modulus of 1 and was not
judged. Equation (12) counts each sample over the whole pulse instead of one
hold. The study computes the held spectrum as a direct sum over the samples,
τe sinc(π f τe) Σ x_k cos(2π f t_k), which differs from the integral by
2.6·10⁻¹¹. Equation (2), the one-sided spectrum X(f − fc)/√2, is a convention
under which the integral of |P⁺|² over positive frequencies equals the pulse
energy, and it was not compared.

4. Pulses of the reference
==========================

The pulses that the reference shows were judged on their channels, with the
energy per pulse at the stage's full scale of 0.15 V peak into 100 Ω. The
results are listed in the following table. A margin is the least distance
below the mask, and the outer zone sets it in every row. The second margin
adds the carrier's image at negative frequencies, which equation (2) leaves
out, in phase with the spectrum at every frequency, so it bounds every carrier
phase. The conditions that a pulse fails are judged without the image.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 11 10 10 10 9 10

   * - Pulse
     - Channel
     - Duration (ps)
     - −10 dB bandwidth (MHz)
     - Mask margin (dB)
     - With the image (dB)
     - Rejection (dB)
     - Energy (fJ)
     - Fails
   * - Figure 1, rectangle
     - 3
     - 6750 (pulse)
     - 218.7
     - 2.41
     - 2.01
     - 17.28
     - 759.4
     - bandwidth, rejection
   * - Figure 2, triangle
     - 3
     - 3550 (pulse)
     - 627.6
     - 0.03
     - 0.01
     - 13.44
     - 133.1
     - rejection
   * - Figure 3, six samples
     - 3
     - 666.67
     - 532.5
     - 3.59
     - 2.21
     - 17.01
     - 145.8
     - rejection
   * - section 4, channel 14
     - 14
     - 651
     - 545.3
     - 3.59
     - 2.98
     - 16.42
     - 142.4
     - rejection
   * - section 4, channel 15
     - 15
     - 256
     - 1386.6
     - 3.59
     - 2.91
     - 18.10
     - 56.0
     - none
   * - τmin
     - 15
     - 210.61
     - 1685.4
     - 0.00
     - −0.50
     - 13.63
     - 46.1
     - rejection
   * - τmin, 8-bit codes
     - 15
     - 210.61
     - 1682.4
     - 0.09
     - −0.40
     - 13.67
     - 46.4
     - rejection

A held pulse whose main lobe falls inside the mask with room to spare has a
margin of 3.59 dB, because the highest side lobe of six samples lies at
−21.6 dBr whatever the duration. The row of 8-bit codes rounds the samples to
43, 128 and 213 of 255, as the benches drive the stage, and gains 0.09 dB at
τmin. The reference's
channel 15 pulse of 256 ps sits 1 ps above the rejection edge of 255.07 ps.
Its channel 3 and channel 14 pulses meet the mask and the bandwidth but reject
the adjacent channels by 17.0 and 16.4 dB only.

5. Passing ranges
=================

The search scans every duration from 50 to 2000 ps in steps of 1 ps and
bisects each edge to 0.001 ps. The ranges of two channels that stand for the
others are listed in the following table, first for the mask and the
bandwidth and then with the rejection added. The narrow channels all share
channel 3's ranges, channels 4 and 11 pass from 213.46 ps (259.63 ps with the
rejection), and channel 7 from 261.84 ps (319.54 ps). ``envelope/results.txt``
section 2 holds every channel.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 23 23

   * - Samples
     - Channel 3, mask and bandwidth (ps)
     - Channel 3, with rejection (ps)
     - Channel 15, mask and bandwidth (ps)
     - Channel 15, with rejection (ps)
   * - 4
     - 804.04 to 1002.55
     - 999.30 to 1002.55
     - 297.50 to 1002.55
     - 368.16 to 895.08
   * - 5
     - 712.85 to 864.60
     - none
     - 263.75 to 864.60
     - 324.44 to 864.60
   * - 6
     - 569.22 to 709.95
     - 692.34 to 709.95
     - 210.61 to 709.95
     - 255.07 to 709.95
   * - 7
     - 507.70 to 626.97
     - 624.25 to 626.97
     - 187.85 to 626.97
     - 229.99 to 626.97
   * - 8
     - 434.56 to 543.31
     - 530.57 to 543.31
     - 160.79 to 543.31
     - 195.47 to 543.31

The mask sets the lower end of every range and the −10 dB bandwidth the upper
end, which is the same on every channel, because 500 MHz is an absolute
bandwidth. Both ends scale about as 1/K, so more samples shorten every sample,
and the lower end over all channels and sample counts falls with K
(design-review R6). τmin is therefore taken at six samples only.

6. Claims of the reference
==========================

The reference claims that six samples of about 690 ± 60 ps fit the 499.2 MHz
channels and six of about 280 ± 30 ps the others. The first claim holds from
630 to 709.95 ps for the mask and the bandwidth, and the durations from 710
to 750 ps fail the 500 MHz bandwidth. With the rejection, only 692.34 to
709.95 ps pass. The second claim holds over its whole range on channels 4, 11
and 15 for the mask and the bandwidth, while channel 7 needs 261.84 ps. With
the rejection, channels 4 and 11 pass from 259.63 ps, channel 15 from 255.07
ps, and channel 7 nowhere in the claimed range. The reference's channel 14
pulse of 651 ps meets the mask and the bandwidth and misses the rejection,
and its channel 15 pulse of 256 ps meets all three conditions (section 4).
The lower ends of the rejection ranges, 692 ps and 255 ps, lie close to the
reference's 690 and 256 ps, so the reference may have judged a similar
integral.

7. Shortest sample duration
===========================

With six samples, channel 15 meets its mask and the −10 dB bandwidth from
τmin = 210.61 ps on, and no channel passes with a shorter duration. The
outer mask corner sets it. The settling limit of row 5 is therefore
84.2 ps. The −10 dB bandwidth bounds the duration from above only, so it never
sets τmin.

τmin leaves out the adjacent-channel rejection, which would raise it to
255.07 ps on channel 15. The standard's transmit mask is the binding emission
limit, while the rejection's definition for the wide channels is the
project's own choice. τmin also leaves out the carrier's image, which at the
worst phase takes 0.50 dB of margin from the τmin pulse (section 4) and
would lengthen channel 15's shortest sample. Each of these choices gives the
shorter duration, which is the safe side for the settling row.

8. Checks
=========

An FFT in Python with numpy (``envelope/fft_check.py``) recomputes the spectra
of four pulses from their sample count and duration alone: channel 3's
Figure 3 pulse, the channel 14 and 15 pulses and the τmin pulse. It samples
each envelope at τe/64, takes a 2¹⁸-point FFT whose bins fall on the study's
grid, and compares the levels over each channel's mask region out to 3/τe.
Levels below −120 dBr are compared as −120 dBr. On ``make test`` the largest
difference was 0.031 dB in each of the four, where 0.2 dB is allowed. This is
the expected gain of sampling at the midpoints, (π f dt)/sin(π f dt), at
f = 3/τe.

The tests in ``tests/envelope.test`` compare the energies and one spectrum
point with hand calculations to 10⁻¹², judge synthetic spectra just inside and
just outside each mask level, the 500 MHz bandwidth and the 18 dB rejection,
pick the least and the worst in both orders, and refuse garbled channel
tables and parameters. The case of R6 adds a wide channel (2500 MHz, Tp =
0.40 ns, outer level −23.5 dBr) that passes only with eight samples, from
under 210 ps, and τmin stays 210.61 ps on channel 15. A table whose channel
passes with no duration makes the study fail instead of writing a τmin.

A test integrates the τmin pulse on its carrier by Simpson's rule at 3600
carrier phases and finds the level of section 4's image column within
0.01 dB at both outer corners. The study did not cover the finite edges that
the stage's settling gives each step, or jitter of the sample clock. The
image and the 8-bit codes were judged on the pulses of section 4 only, not
in the search.
