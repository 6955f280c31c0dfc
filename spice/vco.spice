.subckt vco idac band0 band1 band2 pd ib outp outn vdd vss

* BIAS
Xbias idac band0 band1 band2 pd ib tail_bias load_bias vdd vss replica_bias

* RING
* Stage 1 takes stage 4 crossed, which makes the loop inverting.
Xstage1 outn outp tail_bias load_bias stage1_p stage1_n vdd vss vco_stage
Xstage2 stage1_p stage1_n tail_bias load_bias qp qn vdd vss vco_stage
Xstage3 qp qn tail_bias load_bias stage3_p stage3_n vdd vss vco_stage
Xstage4 stage3_p stage3_n tail_bias load_bias outp outn vdd vss vco_stage

* QUADRATURE TAPS
* A powered-down copy of the buffer loads qp/qn as the real one loads outp/outn,
* within an estimated 0.2 fF, until the four-phase output uses it.
Xquadrature qp qn vdd vss quadrature vdd vss cml2cmos

* WIRE LOADS
Ctail_bias tail_bias vss {wire_cap}
Cload_bias load_bias vss {wire_cap}
Cstage1_p stage1_p vss {wire_cap}
Cstage1_n stage1_n vss {wire_cap}
Cqp qp vss {wire_cap}
Cqn qn vss {wire_cap}
Cstage3_p stage3_p vss {wire_cap}
Cstage3_n stage3_n vss {wire_cap}
Cquadrature quadrature vss {wire_cap}
.ends vco
