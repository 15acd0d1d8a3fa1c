set index_1 {0.0186 0.1}
set index_2 {0.001 0.01}
