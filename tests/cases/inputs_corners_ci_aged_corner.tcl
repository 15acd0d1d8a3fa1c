# An aged entry ages a corner that no fresh entry builds
set corners {
    typ_1p20V_25C   {section mos_tt vdd 1.20 temp 25  process tt kit sg13g2_stdcell_typ_1p20V_25C.lib   unlike_kit {}}
    slow_1p08V_125C {section mos_ss vdd 1.08 temp 125 process ss kit sg13g2_stdcell_slow_1p08V_125C.lib unlike_kit {}}
}

set default_corner typ_1p20V_25C

set cells {sg13g2_inv_1 sg13g2_nand2_1}

set ci_sample {
    tide-mark {corners {typ_1p20V_25C} cells {sg13g2_inv_1}}
    tide-mark-aged {corners {slow_1p08V_125C} ages {1 10} cells {sg13g2_inv_1}}
}
