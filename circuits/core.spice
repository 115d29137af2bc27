* Drawn core of alblna

.include stage1.spice
.include stage2.spice
.include bias.spice
.include detector.spice

.subckt core rfin in1 emit1 out1 in2 out2 emit2 rfout iref det_en det_in det_out dbias s1 s2 b1 vdd vss

* amplify
Xstage1 in1 base1 out1 emit1 vdd vss stage1
Xstage2 in2 base2 out2 emit2 rfout vdd vss stage2

* bias and detect
Xbias iref base1 base2 s1 s2 b1 vdd vss bias
Xdetector rfin rfout det_en det_in det_out dbias vdd vss detector

* decouple the supply
* Two halves keep each MIM plate under the kit's largest allowed area.
XCdecouple_a vdd vss cap_cmim w=56.6u l=56.6u $ half of 9.6 pF, returns both load inductors to ground at RF
XCdecouple_b vdd vss cap_cmim w=56.6u l=56.6u

.ends core
