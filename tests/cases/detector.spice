.subckt duty_detector in pd detp detn vdd vss
Ndirect_down direct inverse vss vss nmos_lvt l=20n nfin=4
Rdirect direct detp {40k*res_scale} m=1
Cdirect detp vss {500f*cap_scale} m=1
Rinverse inverse detn {40k*res_scale} m=1
Cinverse detn vss {500f*cap_scale} m=1
.ends duty_detector
