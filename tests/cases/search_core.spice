* Extracted core for the off-core search tests, written by hand
* Device names and nets follow Magic's extraction, in which Rd1, Rd2 and Rf1
* keep no schematic name. The stage1 subcircuit is the schematic that stays in
* the netlist and must not be edited.
.subckt core rfin in1 emit1 out1 in2 out2 emit2 rfout vdd vss
X0 net_123_203_85 net_121_193_57 vss rppd l=9.85u w=1u b=0
X80 out1 xstage1_feedback vss rppd l=3.14u w=1u b=0
X115 vdd out2 vss rppd l=0.8u
+ w=3.49u b=0
X142 out1 vdd vss rppd l=1u w=10u b=0
X143 out1 vdd vss cap_cmim w=10u l=10u
.ends
.subckt stage1 in base out emit vdd vss
XRd1 vdd out vss rppd w=10u l=1u
.ends stage1
