# frontend_mc test configuration
# Two corners and the rows of both frontend benches that benches/frontend_mc.py reads, named as the study
# may meet them. The paper rows take a statistic, so values.csv holds only their two bounds.
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "ss_100C_3v00"
process = "ss"
vdd = 3.0
temp = 100

[[spec]]
name = "slope_mv_per_c"
at = {vdd = 3.3}
figure = "frontend.slope_mv_per_c"
max = -0.1

[[spec]]
name = "residual_c"
at = {vdd = 3.3}
figure = "frontend.residual_c"
max = 0.65

[[spec]]
name = "residual_supply_c"
at = {vdd = [3.0, 3.6]}
figure = "frontend.residual_supply_c"
max = 0.65

[[spec]]
name = "residual_c_paper"
figure = "frontend.residual_c"
samples = 30
statistic = "3sigma"
min = -1.1
max = 1.1
stretch = true

[[spec]]
name = "residual_c_mismatch"
figure = "frontend.residual_c"
samples = 30
max = 0.9

[[spec]]
name = "frontend_ss4_slope_mv_per_c"
at = {vdd = 3.3}
figure = "frontend_ss4.slope_mv_per_c"
max = -0.1

[[spec]]
name = "frontend_ss4_residual_c"
at = {vdd = 3.3}
figure = "frontend_ss4.residual_c"
max = 0.65

[[spec]]
name = "frontend_ss4_residual_supply_c"
at = {vdd = [3.0, 3.6]}
figure = "frontend_ss4.residual_supply_c"
max = 0.65

[[spec]]
name = "frontend_ss4_residual_c_mismatch"
figure = "frontend_ss4.residual_c"
samples = 30
max = 0.9

[[spec]]
name = "frontend_ss4_residual_c_paper"
figure = "frontend_ss4.residual_c"
samples = 30
statistic = "3sigma"
min = -1.1
max = 1.1
stretch = true
