# Just inside every limit: a small positive vdd, a temperature just above absolute zero, a short kit file name and free text in unlike_kit; passes
set corners {
    typ_1p20V_25C   {section mos_tt vdd 1.20 temp 25  process tt kit sg13g2_stdcell_typ_1p20V_25C.lib   unlike_kit {}}
    edge_0p001V_m273C {section mos_ss vdd 0.001 temp -273 process ss kit a.lib unlike_kit {not in the kit; 1 mV}}
}

set default_corner edge_0p001V_m273C

set cells {sg13g2_inv_1 sg13g2_nand2_1}

set ci_sample {
    tide-mark {corners {typ_1p20V_25C edge_0p001V_m273C} cells {sg13g2_inv_1}}
}
