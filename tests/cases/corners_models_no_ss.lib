* A stand-in for the kit's cornerMOSlv.lib with the typical and fast sections
* and no slow one. Its sections are never simulated; only their names are read.

.LIB mos_tt
.param sg13g2_lv_nmos_vfbo_mm = 1.0
.ENDL mos_tt

.LIB mos_ff
.param sg13g2_lv_nmos_vfbo_mm = 1.0
.ENDL mos_ff
