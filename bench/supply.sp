* supply bench of the amplitude stage
* ============================================================================
* supply.sp        Static and power-down supply current
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd     = 1.2
.param fc      = 4e9
.param ain     = 0
.param vid     = 0.3
.param ibias   = 54u
.param vx      = 0.3
.param direct  = 1
.param pdlevel = 0

.include harness.spice
.include stimulus/static.spice
VCODE   code   0    dc 255
VPD     pd     0    dc {pdlevel * vdd}

.control

* active at full code
op
let idd_ma = -1000 * i(vdd)
echo "idd_ma = $&idd_ma"

* power-down at codes 0 and 255
alterparam pdlevel = 1
reset
op
let ipd = -1e6 * i(vdd)
set ipd_full = $&ipd
alter vcode dc = 0
op
let ipd = -1e6 * i(vdd)
set ipd_zero = $&ipd
let ipd_ua = $ipd_full
if $ipd_zero > $ipd_full
  let ipd_ua = $ipd_zero
end
echo "ipd_full_ua = $ipd_full"
echo "ipd_zero_ua = $ipd_zero"
echo "ipd_ua = $&ipd_ua"
.endc
.end
