.subckt loop_filter vf vss
Rzero vf zero 5.4k
Cintegral zero vss 36p
.ends loop_filter
