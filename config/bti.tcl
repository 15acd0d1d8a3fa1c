# BTI MODEL PARAMETERS
# Every value here is an assumption, because the kit carries no ageing data.
# They are set so that a PMOS under static stress at 125 C shifts by about
# 50 mV in 10 years (49.9 mV) and an NMOS by a third of that.
set A_nbti 0.00096   ;# V, PMOS (NBTI), assumed
set A_pbti 0.00032   ;# V, NMOS (PBTI), assumed
set T0 1e-8          ;# s, assumed
set R 0.25           ;# duty-cycle exponent, assumed

# INPUT PROBABILITIES
# Probability that an input is high, per cell and pin, for example
# sg13g2_nand3b_1 {A_N 0.9 B 0.1}. An input not listed takes 0.5.
set input_probability {}
