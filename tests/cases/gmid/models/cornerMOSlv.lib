* ============================================================================
* cornerMOSlv.lib    Corner sections of the library tests
* ============================================================================

.LIB mos_tt
.param sg13g2_lv_nmos_vfbo_mm = 1.0
.ENDL mos_tt

.LIB mos_tt_mismatch
.param sg13g2_lv_nmos_vfbo_mm = 1.0
.ENDL mos_tt_mismatch

.LIB mos_tt_stat
.param sg13g2_lv_nmos_vfbo_mm = 1.0
.ENDL mos_tt_stat

.LIB mos_ss
.param sg13g2_lv_nmos_vfbo_mm = 1.0
.ENDL mos_ss

.LIB mos_ff
.param sg13g2_lv_nmos_vfbo_mm = 1.0
.ENDL mos_ff
