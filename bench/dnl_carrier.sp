* dnl_carrier bench of the amplitude stage
* ============================================================================
* dnl_carrier.sp   Carrier's amplitude at each bit and its running sum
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

* Each code's tran of 0.75 ns at 10 ps steps is read over its last two
* periods.  doc/third_cut.rst section 7 compares it with the replaced
* steps of 4 ps.
* Each code's operating point needs gmin stepping, in which gmin falls by 2
* at each step instead of 10, which takes fewer iterations in all.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option gminfactor=2
foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
  alter vcode dc = $code
  tran 1p 0.75n 0 10p
  let vod = v(outp) - v(outn)
  wrdata carrier_{$code}.dat vod
  destroy
end
.endc
.end
