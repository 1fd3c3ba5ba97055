* leak bench of the amplitude stage
* ============================================================================
* leak.sp          Code-0 carrier leakage at 4 GHz
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd    = 1.2
.param fc     = 4e9
.param ain    = 0.15
.param vid    = 0
.param ibias  = 54u
.param vx     = 0.3
.param direct = 1

.include harness.spice
.include stimulus/static.spice
VCODE   code   0    dc 0
VPD     pd     0    dc 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach code 0 255
  alter vcode dc = $code
  tran 1p 1n 0 2p
  let vod = v(outp) - v(outn)
  wrdata leak_{$code}.dat vod
  destroy
end
.endc
.end
