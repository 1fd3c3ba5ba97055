* wake bench of the amplitude stage
* ============================================================================
* wake.sp          Start-up, power-down entry and wake-up
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd    = 1.2
.param fc     = 4e9
.param ain    = 0
.param vid    = 0.3
.param ibias  = 54u
.param vx     = 0.3
.param direct = 1
.param held   = 255

.include harness.spice
.include stimulus/static.spice
VCODE   code   0    dc {held}

* Start-up from all nodes at zero takes up to 2.5 us at ss, so the first
* power-down comes at 5 us.  Power-downs of 100 ns, 1 us and 20 us follow.
VPD     pd     0    pwl(0       0       5u      0       5.002u  {vdd}
+                       5.1u    {vdd}   5.102u  0       8u      0
+                       8.002u  {vdd}   9u      {vdd}   9.002u  0
+                       12u     0       12.002u {vdd}   32u     {vdd}
+                       32.002u 0)

* The trapezoidal rule leaves the current of an ideal source across a
* capacitor ringing from point to point after an edge, up to 29 uA at tt
* across the header's gate after entry.  Gear integration damps it.
.option method=gear

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 36u 0 5n uic
let vod    = v(outp) - v(outn)
let vdd    = v(vdd)
let pd     = v(pd)
let nbias  = v(xdut.nbias)
let idd    = -i(vdd)
let vclamp = v(xdut.vclamp)

* inner nodes of the bias loop and the switched supply
let vddh   = v(xdut.vddh)
let nref   = v(xdut.xbias.nref)
let ni     = v(ibias)
wrdata wake.dat vod vdd pd nbias idd vclamp vddh nref ni
.endc
.end
