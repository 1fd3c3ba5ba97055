# ============================================================================
# pkgIndex.tcl    Package index of the device tables
# ============================================================================

package ifneeded gmid 1.0 [list source [file join $dir gmid.tcl]]
