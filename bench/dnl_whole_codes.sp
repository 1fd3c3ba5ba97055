* dnl_whole_codes bench of the amplitude stage
* ============================================================================
* dnl_whole_codes.sp   Static DNL by the sweep before dnl.sp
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
VCODE   code   0    dc 0
VPD     pd     0    dc 0

* The sweep steps in whole codes.  make method-compare holds dnl.sp to it.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vcode 0 255 1
let vod = v(outp) - v(outn)
wrdata dnl.dat vod
.endc
.end
