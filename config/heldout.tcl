# LISTED HELD-OUT POINTS
# Points between grid values where an aged table once missed 5% or 2 ps
# against a direct aged run. The aged library step of the named library runs
# each point on every state of the arc, beside the generated held-out points,
# and judges the arc's table as a timing tool reads it: bilinear over the
# written grid, a default arc (when {}) as the greatest over its states
# against the slowest direct run. Slews in ns, loads in pF.
set listed {
    {library typ_1p20V_25C_10y  cell sg13g2_mux2_2   related_pin A1 when {} table fall_transition slew 0.0186 load 0.006725}
    {library typ_1p20V_25C_10y  cell sg13g2_mux2_2   related_pin A0 when {} table fall_transition slew 0.0186 load 0.006725}
    {library typ_1p20V_25C_1y   cell sg13g2_mux2_2   related_pin A1 when {} table fall_transition slew 0.0186 load 0.006725}
    {library typ_1p20V_125C_10y cell sg13g2_mux2_2   related_pin A1 when {} table fall_transition slew 0.0381 load 0.006725}
    {library typ_1p20V_125C_10y cell sg13g2_nand2_1  related_pin A  when {} table rise_transition slew 0.0381 load 0.0038}
    {library typ_1p20V_125C_10y cell sg13g2_a221oi_1 related_pin C1 when {!A1&A2&!B1&!B2} table cell_fall slew 2.1963 load 0.0038}
}
