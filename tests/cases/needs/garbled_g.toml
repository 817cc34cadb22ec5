# the coefficients file with g garbled

# NTF in powers of z, highest first, from synthesizeNTF(3, osr, 0, out_of_band_gain)
[ntf]
out_of_band_gain = 2.2
numerator = [1, -3, 3, -1]
denominator = [1, -1.50498, 0.925487, -0.205892]

# loop products fitted with the path lags: k3 = a1 c2 c3, k2 = a1 f2, k1, kd
[products]
k3 = 0.21442
k2 = 0.818394
k1 = 1.48979
kd = 0.670854
fit_residual = 0.0263735

# as built from whole units at the nominal corner; dac3a is the v0 weight into x3 before g
[coefficients]
a1 = 0.630506
c2 = 1.01139
c3 = 0.336253
f2 = 1.30545
k1 = 1.47951
kd = 0.669607
dac3a = 2.82453
g = "seven over thirty-two"

# first moment of each string into its virtual ground, clock periods
[lags]
c2 = 0.00197555
c3 = 0.00957008
dac1 = 0.0235309
dac3a = 0.00664522
dac3b = 0.0295673
f2 = 0.000632878
in1 = 0.000450783
in3 = 0.000492238

# peak of x1, x2, x3 per side that set a1, c2 and g, before rounding to whole units
[swing]
rc = 0.72
amplitude_dbfs = -3
peak_mv = [378.727, 374.032, 367.446]

# comparator k trips at (2k - 8)/7 g (VREFP - VREFN); taps sit this far either side of VCM
[quantizer]
g = "seven over thirty-two"
ladder_inner_units = 1
ladder_end_units = 13
tap_offset_mv = [0, 56.25, 112.5, 168.75]
lsb_mv = 112.5

# res_xhigh_po and cap_mim_m3_1 units at the nominal corner
[units]
resistor_width_um = 0.35
integrator1_length_um = 34
integrator1_ohms = 250569
integrator2_length_um = 8.5
integrator2_ohms = 62482.7
integrator3_length_um = 8.5
integrator3_ohms = 62482.7
ladder_length_um = 34
ladder_ohms = 250569
capacitor_side_um = 10
capacitor_farads = 2.06045e-13

# units in series per side; dac strings are per element, seven elements a side
[strings]
in1 = 4
dac1 = 28
c2 = 30
c3 = 66
f2 = 17
in3 = 15
dac3a = 55
dac3b = 116

# units in parallel per side
[capacitors]
c1 = 12
c2 = 4
c3 = 25

# error of each integrator-3 path weight from whole units against its fitted value
[rounding]
c3_pct = 0.00166715
f2_pct = 0.574487
in3_pct = -0.690088
dac3a_pct = -0.24641
dac3b_pct = -0.185859

# mean current from VREFP, VREFP - VREFN = VDD of the corner
[currents]
dac1_tt_ua = 0.897956
dac3a_tt_ua = 1.83323
dac3b_tt_ua = 0.869206
ladder_tt_ua = 0.224489
dac1_ss_ua = 0.702762
dac3a_ss_ua = 1.43482
dac3b_ss_ua = 0.680301
ladder_ss_ua = 0.17569
dac1_ff_ua = 1.16203
dac3a_ff_ua = 2.37217
dac3b_ff_ua = 1.12474
ladder_ff_ua = 0.290508

# what the behavioural loop needs beyond the coefficients; RC against nominal at each corner
[bench]
vref = 1.8
output_range_mv = 500
rc_tt = 1
rc_ss = 1.30634
rc_ff = 0.742425

# input-referred, differential, over the signal band at 27 C
[noise]
input_uv = 47.5873
ota1_budget_uv = 20
band_hz = 10000

# both sides, units at the drawn arrays' pitches, without dummies, rings or ports
[budgets]
resistor_mohm = 273.825
resistor_area_um2 = 28295.3
capacitor_pf = 16.8957
capacitor_area_um2 = 15348.6
