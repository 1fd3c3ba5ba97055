* step_gates bench of the amplitude stage
* ============================================================================
* step_gates.sp    Step sequence with bit 7's gates and nodes saved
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
.param direct = 0
.param lead   = 0.1n
.param hold   = 0.25n
.param edge   = 20p

.include harness.spice
.include stimulus/step.spice
VCODE   code   0    dc 0
VPD     pd     0    dc 0

* The stage must name bit 7's tail-switch gate GT and dump gate GD; in the
* second cut GT is the pin itself, so use step_nodes.sp there.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* final values at the codes of the sequence
alter vmode dc = 1
echo "v-sweep vod" > step_dc.dat
foreach code 0 1 2 4 43 127 128 213 255
  alter vcode dc = $code
  op
  let vod = v(outp) - v(outn)
  echo "$code $&vod" >> step_dc.dat
end

* code sequence from code 0
alter vcode dc = 0
alter vmode dc = 0
tran 1p 5.35n 0 2p
let vod    = v(outp) - v(outn)
let vdd    = v(vdd)
let d0     = v(d0)
let d1     = v(d1)
let d2     = v(d2)
let d3     = v(d3)
let d4     = v(d4)
let d5     = v(d5)
let d6     = v(d6)
let d7     = v(d7)
let gt7    = v(xdut.xbit7.gt)
let gd7    = v(xdut.xbit7.gd)
let tail7  = v(xdut.tail7)
let drain7 = v(xdut.xbit7.x)
let clamp  = v(xdut.vclamp)
wrdata step.dat vod vdd d0 d1 d2 d3 d4 d5 d6 d7 gt7 gd7 tail7 drain7 clamp
.endc
.end
