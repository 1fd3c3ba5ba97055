* burst bench of the amplitude stage
* ============================================================================
* burst.sp         Supply current over envelope bursts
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

* the sample duration is the envelope study's shortest
.include ../envelope/tau_min.spice
.param hold   = {tau_min_ps * 1p}

.include harness.spice
.include stimulus/burst.spice
VCODE   code   0    dc 0
VPD     pd     0    dc 0

.tran 1p {lead + 14 * hold} 0 2p
.meas tran idd_ma avg par('-1000 * i(vdd)') from={lead} to={lead + 14 * hold}

.control
run
.endc
.end
