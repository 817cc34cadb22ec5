# a small coefficients file for the loop reader's tests

[coefficients]
a1 = 0.63
c2 = 1.05
c3 = 0.32
f2 = 1.33
k1 = 1.48
kd = 0.68
dac3a = 2.85
g = 0.22

[lags]
dac1 = nan
dac3b = 0.04

[bench]
vref = 1.8
output_range_mv = 500
rc_tt = 1.0
rc_ss = 1.3
rc_ff = 0.74

[noise]
input_uv = 47.6
