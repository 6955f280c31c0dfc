* loop filter as the netlister writes it
.subckt loop_filter vf vss
Rzero vf zero {5.4k*res_scale} m=1
Cintegral zero vss {36p*cap_scale} m=1
Cripple vf vss {0.37p*cap_scale} m=1
Cwire1 zero vss {wire_cap}
.ends loop_filter
