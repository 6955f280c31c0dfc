* two resistors in parallel, a repeated C2 and the nodes written in reverse
.subckt loop_filter vf vss
Ra zero vf 10.8k
Rb vf zero {10.8k}
C1 vss zero 36p
C2a vf vss 0.2p
C2b vss vf 0.17p m=1
.ends loop_filter
