# ============================================================================
# pkgIndex.tcl    Package index of the envelope study
# ============================================================================

package ifneeded envelope 1.0 [list source [file join $dir envelope.tcl]]
