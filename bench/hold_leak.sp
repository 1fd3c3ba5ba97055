* hold_leak bench of the amplitude stage
* ============================================================================
* hold_leak.sp     Leakage of the held bias nodes in power-down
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
VPD     pd     0    dc {vdd}

* The reference node and the bias node are held at their working levels
* by sources whose currents are the leakage that the held charge feeds.
.param hold_reference = 0.842
.param hold_bias      = 0.324
VHNI    ibias       0    dc {hold_reference}
VHNB    xdut.nbias  0    dc {hold_bias}

.control
op
let reference_na = 1e9 * -i(vhni)
let bias_na      = 1e9 * -i(vhnb)
let switch_na    = 1e9 * @n.xdut.xbias.xmiso.nsg13_lv_nmos[ids]
let capacitor_na = 1e9 * (@n.xdut.xbias.xcnb.nsg13_lv_nmos[igs] + @n.xdut.xbias.xcnb.nsg13_lv_nmos[igd] + @n.xdut.xbias.xcnb.nsg13_lv_nmos[igb])
echo "reference_na = $&reference_na"
echo "bias_na = $&bias_na"
echo "bias_switch_na = $&switch_na"
echo "bias_capacitor_na = $&capacitor_na"
.endc
.end
