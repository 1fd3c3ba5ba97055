* levels bench of the amplitude stage
* ============================================================================
* levels.sp        Bias levels, headroom and full-scale ratio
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

.control

* code 0: off segments held by the clamp
op
let vod = v(outp) - v(outn)
set vod_zero = $&vod
let clamp_mv = 1000 * (v(vdd) - v(xdut.vclamp))
let clamp_vddh_mv = 1000 * (v(xdut.vddh) - v(xdut.vclamp))
echo "clamp_below_vdd_mv = $&clamp_mv"
echo "clamp_below_vddh_mv = $&clamp_vddh_mv"

* current of the off pairs
let off_pair = 0
foreach segment 0 1 2 3 4 5 6 7
  let off_pair = off_pair + @n.xdut.xseg{$segment}.xmp.nsg13_lv_nmos[ids]
  let off_pair = off_pair + @n.xdut.xseg{$segment}.xmn.nsg13_lv_nmos[ids]
end
let off_pair_ua = 1e6 * off_pair
echo "off_pair_ua = $&off_pair_ua"

* full code with the input fully steered: the on device's drain is lowest
alter vcode dc = 255
op
let vod = v(outp) - v(outn)
let off_lsb = 255 * $vod_zero / vod
echo "off_leak_lsb = $&off_lsb"
let header_mv = 1000 * (v(vdd) - v(xdut.vddh))
echo "header_drop_mv = $&header_mv"
let sat_mv = 1000 * (v(outn) - v(xdut.tail7) - @n.xdut.xseg7.xmp.nsg13_lv_nmos[vdss])
echo "pair_margin_mv = $&sat_mv"
let unit_mv = 1000 * v(xdut.xbit7.x)
let unit_sat_mv = 1000 * (v(xdut.xbit7.x) - @n.xdut.xbit7.xu.xm1.nsg13_lv_nmos[vdss])
let ref_mv = 1000 * v(xdut.xbias.xr)
echo "unit_vds_mv = $&unit_mv"
echo "unit_margin_mv = $&unit_sat_mv"
echo "reference_vds_mv = $&ref_mv"
let tail_mv = 1000 * v(xdut.tail7)
echo "tail_mv = $&tail_mv"

* full-scale current against the reference, three units of IBIAS
let array = 0
foreach bit 0 1 2 3 4 5 6 7
  let array = array + @n.xdut.xbit{$bit}.xu.xm1.nsg13_lv_nmos[ids]
end
let fs_error_pct = 100 * (array / (255 * @bibias[i] / 3) - 1)
let fullscale_ma = 1000 * array
echo "fullscale_ma = $&fullscale_ma"
echo "fs_error_pct = $&fs_error_pct"
.endc
.end
