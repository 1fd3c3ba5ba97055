* ============================================================================
* dca.spice    Segmented amplitude stage, third cut of topology B
* ============================================================================

.include dca_unit.spice
.include dca_switch.spice

* ----------------------------------------------------------------------------
* Bit slice, binary weight
* ----------------------------------------------------------------------------
* The pin drives the tail switch and the clamp through an rhigh resistor of
* about 8 kOhm a unit, which delays their gate GT without drawing charge of
* its own, and one inverter on the pin drives the dump switch.
* Rhigh rather than rppd, because rppd of the same value adds about 1.5 fF a
* unit to the pin.  In power-down the inverter's supply is off and its
* output is held low.

.subckt dca_bit D TAIL DUMP NBIAS VCLAMP PD VDDH VSS weight=1
XU     X    NBIAS VSS                    dca_unit   m={weight}
XSW    TAIL DUMP  X     GT GD VSS        dca_switch m={weight}
XRG    D    GT    VSS                    rhigh w=0.5u l=2.6u b=0 m={weight}
XMCL   TAIL GT    VCLAMP VCLAMP          sg13_lv_pmos w=0.30u l=0.13u ng=1 m={weight}
XMIN   GD   D     VSS   VSS              sg13_lv_nmos w=0.15u l=0.13u ng=1 m={weight}
XMIP   GD   D     VDDH  VDDH             sg13_lv_pmos w=0.35u l=0.13u ng=1 m={weight}
XMPD   GD   PD    VSS   VSS              sg13_lv_nmos w=0.15u l=0.13u ng=1 m={weight}
.ends dca_bit

* ----------------------------------------------------------------------------
* Output segment with its dump replica, one unit weight
* ----------------------------------------------------------------------------
* The dump replica sits at the input common mode, not on the inputs, so it
* does not load the carrier source.  It is two of the pair's fingers as one
* device, because an instance's m replaces the m of the devices inside.

.subckt dca_segment INP INN CMI OUTP OUTN TAIL DUMP VDDH VSS
XMP    OUTN INP TAIL VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMN    OUTP INN TAIL VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
XMD    VDDH CMI DUMP VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1
.ends dca_segment

* ----------------------------------------------------------------------------
* Unit-source bias
* ----------------------------------------------------------------------------
* The reference carries three units' current through a replica of the
* switch and the segment, so its drain sits at the units' VDS.  The follower
* closes the loop; the capacitor on NI makes that node the dominant pole.
* In power-down the isolation switch opens and NBIAS keeps its charge.
* The capacitor on NI is a MIM capacitor because a thin-oxide MOS capacitor
* of 6 pF there leaks 27 nA by gate tunnelling and lets the loop's starting
* point sag during a long power-down.

.subckt dca_bias IBIAS INP INN NBIAS PDB VDDH VSS
XMPRP  IBIAS INP  TR    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 m=3
XMPRN  IBIAS INN  TR    VSS  sg13_lv_nmos w=0.60u l=0.13u ng=1 m=3
XMSWR  TR    VDDH XR    VSS  sg13_lv_nmos w=0.7u  l=0.13u ng=1 m=3
XUREF  XR    NREF VSS        dca_unit m=3
XMFB   VDDH  IBIAS NREF VSS  sg13_lv_nmos w=2u    l=0.5u  ng=1 m=1
XUFB   NREF  NREF VSS        dca_unit m=1
XCNI   IBIAS VSS             cap_cmim     w=64u   l=64u   m=1
XMISO  NREF  PDB  NBIAS VSS  sg13_lv_nmos w=1u    l=0.5u  ng=1 m=1
XCNB   VSS   NBIAS VSS  VSS  sg13_lv_nmos w=10u   l=10u   ng=1 m=20
.ends dca_bias

* ----------------------------------------------------------------------------
* Clamp-level source
* ----------------------------------------------------------------------------
* R1 and R2 are equal, so VCLAMP sits VX below VDDH at every resistor
* corner.  M1 copies the reference follower M1R at twice its current.

.subckt dca_clamp_source VX NBIAS VCLAMP VDDH VSS
XMCB   PB    NBIAS VSS        dca_unit m=1
XMPB   PB    PB    VDDH VDDH  sg13_lv_pmos w=4u  l=1u    ng=1 m=1
XMPT   TA    PB    VDDH VDDH  sg13_lv_pmos w=4u  l=1u    ng=1 m=1
XMPN   NB    PB    VDDH VDDH  sg13_lv_pmos w=4u  l=1u    ng=1 m=2
XMNB   NB    NB    VSS  VSS   sg13_lv_nmos w=4u  l=0.5u  ng=1 m=1
XMPS   VCLAMP PB   VDDH VDDH  sg13_lv_pmos w=4u  l=1u    ng=1 m=3

* error amplifier
XMA1   AD    N2    TA   TA    sg13_lv_pmos w=10u l=1u    ng=1 m=1
XMA2   VG    VX    TA   TA    sg13_lv_pmos w=10u l=1u    ng=1 m=1
XMA3   AD    AD    VSS  VSS   sg13_lv_nmos w=2u  l=1u    ng=1 m=1
XMA4   VG    AD    VSS  VSS   sg13_lv_nmos w=2u  l=1u    ng=1 m=1
XCVG   VSS   VG    VSS  VSS   sg13_lv_nmos w=10u l=10u   ng=1 m=1

* reference leg
XR1    VDDH  N1    VSS        rppd w=1u l=66u b=0 m=1
XM1R   N2    VG    N1   N1    sg13_lv_pmos w=20u l=0.5u  ng=1 m=1
XR2    N2    VSS   VSS        rppd w=1u l=66u b=0 m=1

* flipped-voltage follower
XM1    A     VG    VCLAMP VCLAMP sg13_lv_pmos w=20u l=0.5u ng=1 m=2
XMSK   A     NB    VSS  VSS   sg13_lv_nmos w=4u  l=0.5u  ng=1 m=1
XM2    VCLAMP A    VSS  VSS   sg13_lv_nmos w=3u  l=0.13u ng=1 m=1
XCCL   VSS   VCLAMP VSS VSS   sg13_lv_nmos w=10u l=10u   ng=1 m=16
.ends dca_clamp_source

* ----------------------------------------------------------------------------
* Amplitude stage
* ----------------------------------------------------------------------------

.subckt dca VDD VSS INP INN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 D7 PD IBIAS VX

* power-down header and its control
XMHDR  VDDH  PD   VDD  VDD    sg13_hv_pmos w=10u  l=0.45u ng=1 m=300
XMPDN  PDB   PD   VSS  VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPDP  PDB   PD   VDD  VDD    sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* loads and neutralisation
XRLP   VDDH  OUTP VSS         rppd w=4u l=1.58u b=0 m=1
XRLN   VDDH  OUTN VSS         rppd w=4u l=1.58u b=0 m=1
XMNTP  OUTP  INP  OUTP VSS    sg13_lv_nmos w=0.6u l=0.13u ng=1 m=128
XMNTN  OUTN  INN  OUTN VSS    sg13_lv_nmos w=0.6u l=0.13u ng=1 m=128

* input common mode for the dump replicas
XRCP   INP   CMI  VSS         rppd w=0.5u l=19u b=0 m=1
XRCN   INN   CMI  VSS         rppd w=0.5u l=19u b=0 m=1
XCCM   VSS   CMI  VSS  VSS    sg13_lv_nmos w=10u l=8u ng=1 m=2

XBIAS  IBIAS INP INN NBIAS PDB VDDH VSS   dca_bias
XCLS   VX NBIAS VCLAMP VDDH VSS           dca_clamp_source

* segments and bit slices, binary weighted
XSEG0  INP INN CMI OUTP OUTN TAIL0 DUMP0 VDDH VSS  dca_segment m=1
XSEG1  INP INN CMI OUTP OUTN TAIL1 DUMP1 VDDH VSS  dca_segment m=2
XSEG2  INP INN CMI OUTP OUTN TAIL2 DUMP2 VDDH VSS  dca_segment m=4
XSEG3  INP INN CMI OUTP OUTN TAIL3 DUMP3 VDDH VSS  dca_segment m=8
XSEG4  INP INN CMI OUTP OUTN TAIL4 DUMP4 VDDH VSS  dca_segment m=16
XSEG5  INP INN CMI OUTP OUTN TAIL5 DUMP5 VDDH VSS  dca_segment m=32
XSEG6  INP INN CMI OUTP OUTN TAIL6 DUMP6 VDDH VSS  dca_segment m=64
XSEG7  INP INN CMI OUTP OUTN TAIL7 DUMP7 VDDH VSS  dca_segment m=128

XBIT0  D0 TAIL0 DUMP0 NBIAS VCLAMP PD VDDH VSS dca_bit weight=1
XBIT1  D1 TAIL1 DUMP1 NBIAS VCLAMP PD VDDH VSS dca_bit weight=2
XBIT2  D2 TAIL2 DUMP2 NBIAS VCLAMP PD VDDH VSS dca_bit weight=4
XBIT3  D3 TAIL3 DUMP3 NBIAS VCLAMP PD VDDH VSS dca_bit weight=8
XBIT4  D4 TAIL4 DUMP4 NBIAS VCLAMP PD VDDH VSS dca_bit weight=16
XBIT5  D5 TAIL5 DUMP5 NBIAS VCLAMP PD VDDH VSS dca_bit weight=32
XBIT6  D6 TAIL6 DUMP6 NBIAS VCLAMP PD VDDH VSS dca_bit weight=64
XBIT7  D7 TAIL7 DUMP7 NBIAS VCLAMP PD VDDH VSS dca_bit weight=128
.ends dca
