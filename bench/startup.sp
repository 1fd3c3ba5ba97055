* startup bench of the amplitude stage
* ============================================================================
* startup.sp       Start-up from a state other than all nodes at zero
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

* State 1 starts with the reference node, the bias node and the clamp node
* at the supply, state 2 with the bias node at the supply and the other two
* at zero.  The transient starts from an operating point with these nodes
* held, not from uic: with uic a capacitor's inner node stays at zero and
* pulls its terminal down in the first step.
.param state  = 1

.include harness.spice
.include stimulus/static.spice
VCODE   code   0    dc 255
VPD     pd     0    dc 0

.if (state == 1)
.ic v(ibias)={vdd} v(xdut.nbias)={vdd} v(xdut.vclamp)={vdd}
.else
.ic v(ibias)=0 v(xdut.nbias)={vdd} v(xdut.vclamp)=0
.endif

.option method=gear

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point that the start-up must reach
op
let vod = v(outp) - v(outn)
wrdata startup_op.dat vod
destroy all

tran 1n 8u 0 5n
let vod   = v(outp) - v(outn)
let nbias = v(xdut.nbias)
let ni    = v(ibias)
wrdata startup.dat vod nbias ni
.endc
.end
