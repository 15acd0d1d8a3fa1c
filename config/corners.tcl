# CORNER TABLE
# name section vdd temperature kit_liberty
# typ_1p20V_125C has no kit library; its header comes from the 1.2 V typical file
# and its conditions from this table.
set corners {
    typ_1p20V_25C   {section mos_tt vdd 1.20 temp 25  process tt kit sg13g2_stdcell_typ_1p20V_25C.lib   unlike_kit {}}
    typ_1p50V_25C   {section mos_tt vdd 1.50 temp 25  process tt kit sg13g2_stdcell_typ_1p50V_25C.lib   unlike_kit {}}
    slow_1p08V_125C {section mos_ss vdd 1.08 temp 125 process ss kit sg13g2_stdcell_slow_1p08V_125C.lib unlike_kit {}}
    slow_1p35V_125C {section mos_ss vdd 1.35 temp 125 process ss kit sg13g2_stdcell_slow_1p35V_125C.lib unlike_kit {}}
    fast_1p32V_m40C {section mos_ff vdd 1.32 temp -40 process ff kit sg13g2_stdcell_fast_1p32V_m40C.lib unlike_kit {}}
    fast_1p65V_m40C {section mos_ff vdd 1.65 temp -40 process ff kit sg13g2_stdcell_fast_1p65V_m40C.lib unlike_kit {}}
    typ_1p20V_125C  {section mos_tt vdd 1.20 temp 125 process tt kit sg13g2_stdcell_typ_1p20V_25C.lib   unlike_kit {ageing at temperature; the kit ships no 1.2 V 125 C library}}
}

set default_corner typ_1p20V_25C

# CELLS
set cells {
    sg13g2_a221oi_1 sg13g2_mux2_2 sg13g2_xor2_1 sg13g2_nand3b_1
    sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1
}

# CI SAMPLE
# One entry per signoff configuration (signoff/NAME.toml), which CI builds and
# judges whole. An entry with ages holds the aged libraries of a corner that
# a fresh entry builds, one fit per corner. The slow and fast corners take five cells, sized by
# transients so that CI with the ageing runs fits 45 minutes on two cores
# (README, sign-off), with sg13g2_nand2_1 because abc maps designs/small.v
# onto every CI library and needs a 2-input NAND.
set ci_sample {
    tide-mark {
        corners {typ_1p20V_25C typ_1p20V_125C}
        cells {sg13g2_a221oi_1 sg13g2_mux2_2 sg13g2_xor2_1 sg13g2_nand3b_1
               sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}
    }
    tide-mark-extremes {
        corners {slow_1p08V_125C fast_1p65V_m40C}
        cells {sg13g2_xor2_1 sg13g2_nand3b_1 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}
    }
    tide-mark-aged {
        corners {typ_1p20V_125C}
        ages {1 10}
        cells {sg13g2_a221oi_1 sg13g2_mux2_2 sg13g2_xor2_1 sg13g2_nand3b_1
               sg13g2_ebufn_2 sg13g2_buf_8 sg13g2_inv_1 sg13g2_nand2_1}
    }
}

# CELLS LEFT OUT OF A CORNER'S LIBRARY
# Each stands in signoff/pending as tide-mark...:liberty:CELL/CORNER/present
# with its measured error. Where its tables are built, the cell goes to the
# corner's left-out library (build/lib/left_out/) for our own checks.
set left_out {
    typ_1p20V_25C {
        sg13g2_ebufn_2 {signoff places the index_2 value outside Z while our Z index adds the pin's own capacitance, as OpenSTA reads it, and reads A to Z fall at 0.174 ns and 16.18 fF 7.1% slower than our table}
    }
    typ_1p20V_125C {
        sg13g2_ebufn_2 {signoff holds Z for a few ns from a floating DC point before the enable and reads 52.83 ps where our settled start gives 56.17 ps}
    }
    slow_1p08V_125C {
        sg13g2_ebufn_2 {signoff's enable rise between grid points, after a hold of a few ns from a floating DC point, misses our settled start by 5.5% in delay and 7.0% in slew}
    }
    slow_1p35V_125C {
        sg13g2_ebufn_2 {signoff's enable rise at a grid point, after a hold of a few ns from a floating DC point, reads -128.5 ps where our settled start gives -114.5 ps}
    }
    fast_1p32V_m40C {
        sg13g2_ebufn_2 {signoff's enable rise at a grid point, after a hold of a few ns from a floating DC point, reads 13.05 ps where our settled start gives 18.66 ps}
    }
    fast_1p65V_m40C {
        sg13g2_ebufn_2 {signoff places the index_2 value outside Z while our Z index adds the pin's own capacitance, as OpenSTA reads it, and reads the enable rise at 0.0966 ns and 11.29 fF as 38.42 ps where our table gives 27.44 ps}
    }
}
