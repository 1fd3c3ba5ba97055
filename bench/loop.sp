* loop bench of the amplitude stage
* ============================================================================
* loop.sp          Unit-source bias loop gain, broken at the reference node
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
VPD     pd     0    dc 0


.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point for the phase-margin estimate
op
let gm_follower  = 1e6 * @n.xdut.xbias.xmfb.nsg13_lv_nmos[gm]
let gmb_follower = 1e6 * @n.xdut.xbias.xmfb.nsg13_lv_nmos[gmb]
let gm_reference = 1e6 * @n.xdut.xbias.xuref.xm1.nsg13_lv_nmos[gm]
let gm_load      = 1e6 * @n.xdut.xbias.xufb.xm1.nsg13_lv_nmos[gm]
let g_isolation  = 1e6 * @n.xdut.xbias.xmiso.nsg13_lv_nmos[gds]
let c_reference  = 1e12 * @c.xdut.xbias.xcni.c1[capacitance]
let c_bias       = 1e12 * (@n.xdut.xbias.xcnb.nsg13_lv_nmos[cgg] + @n.xdut.xbias.xcnb.nsg13_lv_nmos[cgsol] + @n.xdut.xbias.xcnb.nsg13_lv_nmos[cgdol])
let c_unit0      = 1e12 * (@n.xdut.xbit0.xu.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xbit0.xu.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xbit0.xu.xm1.nsg13_lv_nmos[cgdol])
let c_unit1      = 1e12 * (@n.xdut.xbit1.xu.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xbit1.xu.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xbit1.xu.xm1.nsg13_lv_nmos[cgdol])
let c_unit2      = 1e12 * (@n.xdut.xbit2.xu.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xbit2.xu.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xbit2.xu.xm1.nsg13_lv_nmos[cgdol])
let c_unit3      = 1e12 * (@n.xdut.xbit3.xu.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xbit3.xu.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xbit3.xu.xm1.nsg13_lv_nmos[cgdol])
let c_unit4      = 1e12 * (@n.xdut.xbit4.xu.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xbit4.xu.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xbit4.xu.xm1.nsg13_lv_nmos[cgdol])
let c_unit5      = 1e12 * (@n.xdut.xbit5.xu.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xbit5.xu.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xbit5.xu.xm1.nsg13_lv_nmos[cgdol])
let c_unit6      = 1e12 * (@n.xdut.xbit6.xu.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xbit6.xu.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xbit6.xu.xm1.nsg13_lv_nmos[cgdol])
let c_unit7      = 1e12 * (@n.xdut.xbit7.xu.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xbit7.xu.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xbit7.xu.xm1.nsg13_lv_nmos[cgdol])
let overdrive    = 1e3 * @n.xdut.xbit7.xu.xm1.nsg13_lv_nmos[vgt]
let c_clamp      = 1e12 * (@n.xdut.xcls.xccl.nsg13_lv_nmos[cgg] + @n.xdut.xcls.xccl.nsg13_lv_nmos[cgsol] + @n.xdut.xcls.xccl.nsg13_lv_nmos[cgdol])
let i_mirror     = 1e6 * abs(@n.xdut.xcls.xmps.nsg13_lv_pmos[ids])
let c_units      = c_unit0 + c_unit1 + c_unit2 + c_unit3 + c_unit4 + c_unit5 + c_unit6 + c_unit7
echo "gm_follower_us  = $&gm_follower"
echo "gmb_follower_us = $&gmb_follower"
echo "gm_reference_us = $&gm_reference"
echo "gm_load_us      = $&gm_load"
echo "g_isolation_us  = $&g_isolation"
echo "c_reference_pf  = $&c_reference"
echo "c_bias_pf       = $&c_bias"
echo "c_units_pf      = $&c_units"
echo "unit_overdrive_mv = $&overdrive"
echo "c_clamp_pf      = $&c_clamp"
echo "i_mirror_ua     = $&i_mirror"

* carrier sources silent, loop source on
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
ac dec 20 1 10e9
let loop = -v(ibias) / v(xdut.xbias.nig)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.dat loop_re loop_im
.endc
.end
