# a coefficients file without the string counts

[coefficients]
a1 = 0.630506
c2 = 1.01139
c3 = 0.336253
f2 = 1.30545
k1 = 1.47951
kd = 0.669607
dac3a = 2.82453
g = 0.21875

[units]
integrator3_ohms = 62482.7
capacitor_farads = 2.06045e-13

[capacitors]
c3 = 25

[noise]
ota1_budget_uv = 20
band_hz = 10000
