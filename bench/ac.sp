* ac bench of the amplitude stage
* ============================================================================
* ac.sp            Small-signal bandwidth at full code
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd    = 1.2
.param fc     = 4e9
.param ain    = 0
.param vid    = 0
.param ibias  = 54u
.param vx     = 0.3
.param direct = 1

.include harness.spice
.include stimulus/static.spice
VCODE   code   0    dc 255
VPD     pd     0    dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* differential source of 1 V behind the 50 ohm resistors
ac dec 40 10e6 100e9
let gain = mag(v(outp) - v(outn))
wrdata ac.dat gain
.endc
.end
