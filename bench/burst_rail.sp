* burst_rail bench of the amplitude stage
* ============================================================================
* burst_rail.sp    Bursts with the gate low-level rail saved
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
.param direct = 0
.param lead   = 0.1n
.param edge   = 20p
.param pulses = 16

* the sample duration is the envelope study's shortest
.include ../envelope/tau_min.spice
.param hold   = {tau_min_ps * 1p}

* stimulus/burst.spice holds 16 pulses of six envelope samples and one
* sample at code 0; pulses and period must match it.
.csparam start  = {lead}
.csparam period = {7 * hold}
.csparam pulses = {pulses}

.include harness.spice
.include stimulus/burst.spice
VCODE   code   0    dc 0
VPD     pd     0    dc 0

* A 4 ps step limit reads idd_ma within 0.1 % and the drift within 0.1 mV
* of a 2 ps limit at tt and ff_hot_low, in 40 % less time.
.tran 1p {lead + 7 * pulses * hold} 0 4p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run

echo "start period pulses" > burst_window.dat
echo "$&start $&period $&pulses" >> burst_window.dat

* drift of the gate low-level rail, for a stage that has one
let vlow = v(xdut.vlow)
let vlow_start_v = vlow[0]
let vlow_rise_mv = 1000 * (vecmax(vlow) - vlow[0])
let vlow_end_mv  = 1000 * (vlow[length(vlow) - 1] - vlow[0])
echo "vlow_start_v = $&vlow_start_v"
echo "vlow_rise_mv = $&vlow_rise_mv"
echo "vlow_end_mv = $&vlow_end_mv"

* supply, clamp node and pins
let idd    = -i(vdd)
let vdd    = v(vdd)
let vclamp = v(xdut.vclamp)
let vddh   = v(xdut.vddh)
let ipin0  = i(vq0)
let ipin1  = i(vq1)
let ipin2  = i(vq2)
let ipin3  = i(vq3)
let ipin4  = i(vq4)
let ipin5  = i(vq5)
let ipin6  = i(vq6)
let ipin7  = i(vq7)
let d0     = v(d0)
let d1     = v(d1)
let d2     = v(d2)
let d3     = v(d3)
let d4     = v(d4)
let d5     = v(d5)
let d6     = v(d6)
let d7     = v(d7)
wrdata burst.dat idd vdd vclamp vddh ipin0 ipin1 ipin2 ipin3 ipin4 ipin5 ipin6 ipin7
+ d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
