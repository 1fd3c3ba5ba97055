* clamp_entry bench of the amplitude stage
* ============================================================================
* clamp_entry.sp   Clamp source through power-down entry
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

* one power-down at 5 us, after start-up from all nodes at zero
VPD     pd     0    pwl(0 0 5u 0 5.002u {vdd})
.option method=gear

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save all @n.xdut.xcls.xmps.nsg13_lv_pmos[ids] @n.xdut.xcls.xm2.nsg13_lv_nmos[ids]
tran 1n 5.2u 0 5n uic

* follower's gate and sink bias, mirror gate, and the currents of the
* mirror's output PMOS and the follower's output NMOS
let vclamp   = v(xdut.vclamp)
let vddh     = v(xdut.vddh)
let a        = v(xdut.xcls.a)
let nb       = v(xdut.xcls.nb)
let pb       = v(xdut.xcls.pb)
let mirror   = abs(@n.xdut.xcls.xmps.nsg13_lv_pmos[ids])
let follower = abs(@n.xdut.xcls.xm2.nsg13_lv_nmos[ids])
meas tran a_before      find a        at=4.99u
meas tran nb_before     find nb       at=4.99u
meas tran a_peak        max  a        from=5u to=5.2u
meas tran pb_least      min  pb       from=5u to=5.2u
meas tran mirror_peak   max  mirror   from=5u to=5.2u
meas tran follower_peak max  follower from=5u to=5.2u
let mirror_peak_ua   = 1e6 * mirror_peak
let follower_peak_ua = 1e6 * follower_peak
echo "a_before_v = $&a_before"
echo "nb_before_v = $&nb_before"
echo "a_peak_v = $&a_peak"
echo "pb_least_v = $&pb_least"
echo "mirror_peak_ua = $&mirror_peak_ua"
echo "follower_peak_ua = $&follower_peak_ua"
.endc
.end
