* ============================================================================
* ideal_driver.spice    Bit slice with gates driven by ideal sources
* ============================================================================
* Probe only.  The gates follow the pin delayed by tdrive through a matched
* line, and draw no charge.  GT rises and GD falls during the first half of
* the delayed edge, so both are high at every crossing and no gate moves
* before the pin's midpoint when tdrive is at least half the pin's edge.
* Both gates fall only to vlow; the clamp's gate swings the full supply.

.param tdrive = 15p
.param vlow   = 0.25

.subckt dca_bit D TAIL DUMP NBIAS VCLAMP PD VDDH VSS weight=1
XU     X    NBIAS VSS                    dca_unit   m={weight}
XSW    TAIL DUMP  X     GT GD VSS        dca_switch m={weight}
XMCL   TAIL GC    VCLAMP VCLAMP          sg13_lv_pmos w=0.30u l=0.13u ng=1 m={weight}

* delayed pin
EDL    DI   VSS   D     VSS   1
TDL    DI   VSS   DO    VSS   z0=50 td={tdrive}
RDL    DO   VSS   50

* gates
BGT    GT   VSS   V = {vlow} + (v(VDDH) - {vlow}) * min(1, max(0, 2 * v(DO) / v(VDDH)))
BGD    GD   VSS   V = {vlow} + (v(VDDH) - {vlow}) * min(1, max(0, 2 - 2 * v(DO) / v(VDDH)))
BGC    GC   VSS   V = v(VDDH) * min(1, max(0, 2 * v(DO) / v(VDDH)))
.ends dca_bit
