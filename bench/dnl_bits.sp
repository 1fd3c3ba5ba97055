* dnl_bits bench of the amplitude stage
* ============================================================================
* dnl_bits.sp      Carrier's amplitude from each bit alone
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
VCODE   code   0    dc 0
VPD     pd     0    dc 0

* The carrier's differential swing, 0.3 V peak, swept slowly
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
  alter vcode dc = $code
  dc vdiff -0.3 0.3 0.01
  let vod = v(outp) - v(outn)
  wrdata bits_{$code}.dat vod
  destroy
end
.endc
.end
