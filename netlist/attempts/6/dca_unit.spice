* ============================================================================
* dca_unit.spice    Unit current source of the DCA
* ============================================================================
* The drawn cell also holds a dummy with every terminal on VSS, which LVS
* drops as a shorted device.

.subckt dca_unit D G VSS
XM1 D G VSS VSS sg13_lv_nmos w=10u l=2.5u ng=2 m=1
.ends dca_unit
