* driver bench of the amplitude stage
* ============================================================================
* driver.sp        Delay of one unit driver into its own load
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd = 1.2

* the bench's unit inverter drives the pin from a 20 ps edge
VDDH    vddh   0    {vdd}
VCL     vclamp 0    {vdd - 0.3}
VS      s      0    pwl(0 {vdd} 100p {vdd} 120p 0 400p 0 420p {vdd})
XMN     d      s    0      0      sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP     d      s    vddh   vddh   sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* one unit slice's gates: switch pair, clamp and driver
XDRV    d      gt   gd     gc     0    vddh 0    dca_driver
XSW     tail   dump x      gt     gd   0         dca_switch
XMCL    tail   gc   vclamp vclamp sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
VTAIL   tail   0    0.47
VDUMP   dump   0    0.47
VX      x      0    0.42

.tran 0.5p 0.7n
.meas tran gt_rise_s trig v(d) val={vdd/2} rise=1 targ v(gt) val={vdd/2} rise=1
.meas tran gd_fall_s trig v(d) val={vdd/2} rise=1 targ v(gd) val={vdd/2} fall=1
.meas tran gc_rise_s trig v(d) val={vdd/2} rise=1 targ v(gc) val={vdd/2} rise=1
.meas tran gt_fall_s trig v(d) val={vdd/2} fall=1 targ v(gt) val={vdd/2} fall=1
.meas tran gd_rise_s trig v(d) val={vdd/2} fall=1 targ v(gd) val={vdd/2} rise=1
.meas tran gc_fall_s trig v(d) val={vdd/2} fall=1 targ v(gc) val={vdd/2} fall=1

.control
run
.endc
.end
