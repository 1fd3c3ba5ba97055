* ============================================================================
* dca_switch.spice    Unit steering switch pair of the DCA
* ============================================================================

.subckt dca_switch TAIL DUMP X GT GD VSS
XMTAIL TAIL GT X VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMDUMP DUMP GD X VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends dca_switch
