* ============================================================================
* no_sections.lib    Library without corner sections
* ============================================================================

.param sg13g2_lv_nmos_vfbo_mm = 1.0
