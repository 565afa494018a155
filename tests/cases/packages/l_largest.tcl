set source "test values of the package reader, not a measured package"
set R_pkg {typ 0.25 min 0.20 max 0.30}
set L_pkg {typ 1e308 min 1.5e-9 max 2.5e-9}
set C_pkg {typ 0.40e-12 min 0.30e-12 max 0.50e-12}
