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

.include harness.spice
.include stimulus/static.spice
VCODE   code   0    dc 255

* a short and a long power-down, after start-up from all nodes at zero
VPD     pd     0    pwl(0 0 2u 0 2.002u {vdd} 2.1u {vdd} 2.102u 0
+                       4u 0 4.002u {vdd} 24u {vdd} 24.002u 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 28u 0 5n uic
let vod   = v(outp) - v(outn)
let vdd   = v(vdd)
let pd    = v(pd)
let nbias = v(xdut.nbias)
let idd   = -i(vdd)
wrdata wake.dat vod vdd pd nbias idd
.endc
.end
