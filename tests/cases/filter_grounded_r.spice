.subckt loop_filter vf vss
Rzero vf zero 5.4k
Rbleed zero vss 1meg
Cintegral zero vss 36p
Cripple vf vss 0.37p
.ends loop_filter
