.subckt loop_filter vf vss
Rzero vf zero 5.4k
Rother vf other 5.4k
Cintegral zero vss 36p
Cother other vss 36p
Cripple vf vss 0.37p
.ends loop_filter
