* ============================================================================
* harness.spice    Sources and loads around the amplitude stage
* ============================================================================
* The deck sets vdd, fc, ain, vid, ibias, vx and direct, and drives the nodes
* p0 to p7 (bit pulses, 0 or 1), code (a dc code value) and pd.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDD     vdd    0    {vdd}
VDDD    vddd   0    {vdd}
VVX     vx     0    {vx}
BIBIAS  0      ibias  I = {ibias} * (1 - min(1, max(0, v(pd) / {vdd})))

* The reference input is a high-impedance node inside a loop; without a
* starting value the first operating point needs gmin stepping, and with
* KLU and some mismatch samples it fails.
.nodeset v(ibias)=0.8

* ----------------------------------------------------------------------------
* Carrier, 50 ohm per side
* ----------------------------------------------------------------------------
VINP    inps   0    dc {vdd - 0.15 + vid/2} sin({vdd - 0.15 + vid/2}  {ain} {fc}) ac  0.5
VINN    inns   0    dc {vdd - 0.15 - vid/2} sin({vdd - 0.15 - vid/2} {-ain} {fc}) ac -0.5
RSP     inps   inp  50
RSN     inns   inn  50

* ----------------------------------------------------------------------------
* Antenna port and pad load
* ----------------------------------------------------------------------------
RLOAD   outp   outn 100
CLP     outp   0    100f
CLN     outn   0    100f

* ----------------------------------------------------------------------------
* Code inputs
* ----------------------------------------------------------------------------
* Each bit is an ideal source with 20 ps edges behind a CMOS inverter, whose
* size follows the bit weight like the stage's own drivers.  VQ0 to VQ7 read
* the current into each pin.  A dc sweep
* through the inverters falls back to gmin stepping at every code, so with
* mode at 1 ideal switches force the pins to the decoded levels instead.
* Decks that never step the code leave the inverters out (direct at 1).

.subckt bench_inverter A Y VDDD VSS
XMN  Y A VSS  VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
XMP  Y A VDDD VDDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
.ends bench_inverter

.model forcing sw vt=0.5 vh=0.1 ron=1 roff=1e12
.func codebit(c, k) {floor(c / pow(2, k) + 1e-4) - 2 * floor(c / pow(2, k + 1) + 1e-4)}

* Between two whole codes each forced bit moves linearly from the lower
* code's level to the upper one's, so a dc sweep in fractions of a code
* follows the stage from one code to the next.  At whole codes the levels
* are the code's bits.
.func codefloor(c) {floor(c + 1e-4)}
.func codelevel(c, k) {codebit(codefloor(c), k) + (c - codefloor(c)) * (codebit(codefloor(c) + 1, k) - codebit(codefloor(c), k))}

VMODE   mode   0    dc {direct}
.if (direct == 0)
B0      s0     0    V = {vdd} * (1 - min(1, v(p0) + codebit(v(code), 0)))
B1      s1     0    V = {vdd} * (1 - min(1, v(p1) + codebit(v(code), 1)))
B2      s2     0    V = {vdd} * (1 - min(1, v(p2) + codebit(v(code), 2)))
B3      s3     0    V = {vdd} * (1 - min(1, v(p3) + codebit(v(code), 3)))
B4      s4     0    V = {vdd} * (1 - min(1, v(p4) + codebit(v(code), 4)))
B5      s5     0    V = {vdd} * (1 - min(1, v(p5) + codebit(v(code), 5)))
B6      s6     0    V = {vdd} * (1 - min(1, v(p6) + codebit(v(code), 6)))
B7      s7     0    V = {vdd} * (1 - min(1, v(p7) + codebit(v(code), 7)))
XINV0   s0     q0   vddd 0 bench_inverter m=1
VQ0     q0     d0   0
XINV1   s1     q1   vddd 0 bench_inverter m=2
VQ1     q1     d1   0
XINV2   s2     q2   vddd 0 bench_inverter m=4
VQ2     q2     d2   0
XINV3   s3     q3   vddd 0 bench_inverter m=8
VQ3     q3     d3   0
XINV4   s4     q4   vddd 0 bench_inverter m=16
VQ4     q4     d4   0
XINV5   s5     q5   vddd 0 bench_inverter m=32
VQ5     q5     d5   0
XINV6   s6     q6   vddd 0 bench_inverter m=64
VQ6     q6     d6   0
XINV7   s7     q7   vddd 0 bench_inverter m=128
VQ7     q7     d7   0
.endif
BF0     f0     0    V = {vdd} * min(1, v(p0) + codelevel(v(code), 0))
BF1     f1     0    V = {vdd} * min(1, v(p1) + codelevel(v(code), 1))
BF2     f2     0    V = {vdd} * min(1, v(p2) + codelevel(v(code), 2))
BF3     f3     0    V = {vdd} * min(1, v(p3) + codelevel(v(code), 3))
BF4     f4     0    V = {vdd} * min(1, v(p4) + codelevel(v(code), 4))
BF5     f5     0    V = {vdd} * min(1, v(p5) + codelevel(v(code), 5))
BF6     f6     0    V = {vdd} * min(1, v(p6) + codelevel(v(code), 6))
BF7     f7     0    V = {vdd} * min(1, v(p7) + codelevel(v(code), 7))
SF0     f0     d0   mode 0 forcing
SF1     f1     d1   mode 0 forcing
SF2     f2     d2   mode 0 forcing
SF3     f3     d3   mode 0 forcing
SF4     f4     d4   mode 0 forcing
SF5     f5     d5   mode 0 forcing
SF6     f6     d6   mode 0 forcing
SF7     f7     d7   mode 0 forcing

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT    vdd 0 inp inn outp outn d0 d1 d2 d3 d4 d5 d6 d7 pd ibias vx dca
