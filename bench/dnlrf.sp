* dnlrf bench of the amplitude stage
* ============================================================================
* dnlrf.sp         DNL of the 4 GHz fundamental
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
foreach code 0 1 2 3 4 5 6 7 8 15 16 31 32 63 64 127 128 254 255
  alter vcode dc = $code
  tran 1p 1n 0 2p
  let vod = v(outp) - v(outn)
  wrdata dnlrf_{$code}.dat vod
  destroy
end
.endc
.end
