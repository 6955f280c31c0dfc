.subckt loop_filter vf vss
Rzero vf zero 5.4k
Cintegral zero vss 36p
Cripple vf vss 0.37p
Nleak vf vf vss vss nmos_lvt l=20n nfin=1
.ends loop_filter
