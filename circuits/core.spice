* Drawn core of alblna

.include stage1.spice
.include stage2.spice
.include bias.spice
.include detector.spice

.subckt core rfin in1 emit1 out1 in2 out2 emit2 rfout iref det_en det_in det_out dbias s1 s2 b1 vdd vss vdd1 vss1 vdd2 vss2

* amplify
Xstage1 in1 base1 out1 emit1 vdd1 vss stage1
Xstage2 in2 base2 out2 emit2 rfout vdd2 vss stage2

* bias and detect
Xbias iref base1 base2 s1 s2 b1 vdd vss vss1 vss2 bias
Xdetector rfin rfout det_en det_in det_out dbias vdd vss detector

* decouple the bias block's supply
* Two halves keep each MIM plate under the kit's largest allowed area.
XCdecouple_a vdd vss cap_cmim w=56.6u l=56.6u $ half of 9.6 pF for the bias block and the detectors
XCdecouple_b vdd vss cap_cmim w=56.6u l=56.6u

* decouple each stage locally
* Each stage's load returns through its own caps to its own ground, which carries
* no substrate tie. vdd1, vss1, vdd2 and vss2 leave the core as ports, and the
* level above joins them to vdd and vss through the lines that the core draws.
XClocal1a vdd1 vss1 cap_cmim w=27.7u l=56.6u $ 2.35 pF, the pair fills the gap beside Rd1
XClocal1b vdd1 vss1 cap_cmim w=27.7u l=56.6u
XClocal2a vdd2 vss2 cap_cmim w=31.7u l=48.8u $ 2.3 pF, the pair fills the space under the stage 2 array
XClocal2b vdd2 vss2 cap_cmim w=31.7u l=48.8u

.ends core
