* dnl bench of the amplitude stage
* ============================================================================
* dnl.sp           Static DNL from one code sweep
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

* Quarter steps let each point start from the one before.  In whole codes
* the sweep fell back to gmin stepping at 180 to 256 of the 256 codes.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vcode 0 255 0.25
let vod = v(outp) - v(outn)
wrdata dnl.dat vod
.endc
.end
