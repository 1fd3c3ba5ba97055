* device_caps bench of the amplitude stage
* ============================================================================
* device_caps.sp   Capacitances and conductances of bit 0's slice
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

* PSP's cgg is the intrinsic part only; the overlaps come as cgsol and cgdol.
.control
foreach code 0 255
  alter vcode dc = $code
  op
  echo "code $code"
  echo "pair_cjs     = $&@n.xdut.xseg0.xmp.nsg13_lv_nmos[cjs]"
  echo "pair_cgsol   = $&@n.xdut.xseg0.xmp.nsg13_lv_nmos[cgsol]"
  echo "pair_cgg     = $&@n.xdut.xseg0.xmp.nsg13_lv_nmos[cgg]"
  echo "pair_gm      = $&@n.xdut.xseg0.xmp.nsg13_lv_nmos[gm]"
  echo "tail_cjd     = $&@n.xdut.xbit0.xsw.xmtail.nsg13_lv_nmos[cjd]"
  echo "tail_cgdol   = $&@n.xdut.xbit0.xsw.xmtail.nsg13_lv_nmos[cgdol]"
  echo "tail_cjs     = $&@n.xdut.xbit0.xsw.xmtail.nsg13_lv_nmos[cjs]"
  echo "tail_cgsol   = $&@n.xdut.xbit0.xsw.xmtail.nsg13_lv_nmos[cgsol]"
  echo "tail_gm      = $&@n.xdut.xbit0.xsw.xmtail.nsg13_lv_nmos[gm]"
  echo "tail_gds     = $&@n.xdut.xbit0.xsw.xmtail.nsg13_lv_nmos[gds]"
  echo "dump_cjs     = $&@n.xdut.xbit0.xsw.xmdump.nsg13_lv_nmos[cjs]"
  echo "dump_cgsol   = $&@n.xdut.xbit0.xsw.xmdump.nsg13_lv_nmos[cgsol]"
  echo "clamp_cjd    = $&@n.xdut.xbit0.xmcl.nsg13_lv_pmos[cjd]"
  echo "clamp_cgdol  = $&@n.xdut.xbit0.xmcl.nsg13_lv_pmos[cgdol]"
  echo "unit_cjd     = $&@n.xdut.xbit0.xu.xm1.nsg13_lv_nmos[cjd]"
  echo "unit_cgdol   = $&@n.xdut.xbit0.xu.xm1.nsg13_lv_nmos[cgdol]"
  echo "unit_ids     = $&@n.xdut.xbit0.xu.xm1.nsg13_lv_nmos[ids]"
  echo "tail_v       = $&v(xdut.tail0)"
  echo "drain_v      = $&v(xdut.xbit0.x)"
  echo "clamp_v      = $&v(xdut.vclamp)"
end
.endc
.end
