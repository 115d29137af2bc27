* Bias block

.subckt bias iref base1 base2 s1 s2 b1 vdd vss vss1 vss2

* set the delta-VBE current
XQdiode iref iref vss vss npn13G2 Nx=1 $ one emitter unit carries iref
XQwidlar gate iref widlar_emitter vss npn13G2 Nx=8 $ eight units at a quarter of iref, ln 32 keeps the law near T^0.75
XRwidlar widlar_emitter vss vss rppd w=1u l=12.13u $ 3.2 kohm sets about 28 uA at 27 C

* mirror it by ten
XRdiode vdd diode_source vss rppd w=1u l=3.58u $ 1 kohm, a tenth of the sense width at the same length
XMdiode gate gate diode_source vdd sg13_lv_pmos w=80u l=0.5u ng=4 $ a tenth of each leg device, same fingers
XRsense1 vdd s1 vss rppd w=10u l=3.58u $ 100 ohm drops 25 mV at 250 uA
XMleg1 leg1 gate s1 vdd sg13_lv_pmos w=800u l=0.5u ng=40 $ moderate inversion at 0.5 um, so 25 uA slews the mirror gate within 150 ns
XRsense2 vdd s2 vss rppd w=10u l=3.58u $ 100 ohm drops 25 mV at 250 uA
XMleg2 leg2 gate s2 vdd sg13_lv_pmos w=800u l=0.5u ng=40 $ moderate inversion at 0.5 um, so 25 uA slews the mirror gate within 150 ns

* Bridge each compensation chain with a small lead cap. Without it the
* reference loop has only 26 degrees of phase margin at fast_cold.

* Split each series base resistor around a filter cap. Fed straight from the
* leg, the stage base charged through 2.6 kohm while the reference base charged
* through the 65 kohm chain, so at power-up the stage took the leg's excess
* current as base current and drew 40 mA for 100 ns.

* build the stage 1 reference leg
* Each reference emitter and its Cref return to their stage's local ground, so the
* mirror compares the stage with its reference at one ground.
XQref1 leg1 b1 vss1 vss npn13G2 Nx=1 $ one unit at 250 uA, the density of the stage's 24 units at 6 mA
XRbase1a leg1 filter1 vss rppd w=1u l=2.5u $ 0.7 kohm, delays the stage base by 14 ns with the filter cap, and with the 1.9 kohm makes one chain unit
XCfilter1a filter1 vss cap_cmim w=66.6u l=66.6u $ a third of 20 pF, which shunts the leg's own noise and makes the stage base rise after the reference base
XCfilter1b filter1 vss cap_cmim w=66.6u l=66.6u
XCfilter1c filter1 vss cap_cmim w=66.6u l=66.6u
XRbase1b filter1 base1 vss rppd w=1u l=7.08u $ 1.9 kohm at the stage base, whose noise current is 2.6% of the source's
XCref1 b1 vss1 cap_cmim w=8.16u l=8.16u $ 0.1 pF holds the reference base, and more would let the stage base overtake it at power-up
XClead1 leg1 b1 cap_cmim w=10u l=10u $ 0.15 pF lead

* build the stage 2 reference leg
XQref2 leg2 b2 vss2 vss npn13G2 Nx=1 $ one unit at 250 uA, the density of the stage's 24 units at 6 mA
XRbase2a leg2 filter2 vss rppd w=1u l=2.5u $ 0.7 kohm, delays the stage base by 14 ns with the filter cap, and with the 1.9 kohm makes one chain unit
XCfilter2a filter2 vss cap_cmim w=66.6u l=66.6u $ a third of 20 pF, which shunts the leg's own noise and makes the stage base rise after the reference base
XCfilter2b filter2 vss cap_cmim w=66.6u l=66.6u
XCfilter2c filter2 vss cap_cmim w=66.6u l=66.6u
XRbase2b filter2 base2 vss rppd w=1u l=7.08u $ 1.9 kohm at the stage base, whose noise current is 2.6% of the source's
XCref2 b2 vss2 cap_cmim w=8.16u l=8.16u $ 0.1 pF holds the reference base, and more would let the stage base overtake it at power-up
XClead2 leg2 b2 cap_cmim w=10u l=10u $ 0.15 pF lead

* Build each chain from 25 units of Rbase, one more than the stage's emitter
* count. The extra drop grows as beta falls, and lifts the stage current at
* slow_hot from 7.6% to 5.6% below N times the leg current.

* chain stage 1
XRcomp1_01 leg1 chain1_01 vss rppd w=1u l=9.85u
XRcomp1_02 chain1_01 chain1_02 vss rppd w=1u l=9.85u
XRcomp1_03 chain1_02 chain1_03 vss rppd w=1u l=9.85u
XRcomp1_04 chain1_03 chain1_04 vss rppd w=1u l=9.85u
XRcomp1_05 chain1_04 chain1_05 vss rppd w=1u l=9.85u
XRcomp1_06 chain1_05 chain1_06 vss rppd w=1u l=9.85u
XRcomp1_07 chain1_06 chain1_07 vss rppd w=1u l=9.85u
XRcomp1_08 chain1_07 chain1_08 vss rppd w=1u l=9.85u
XRcomp1_09 chain1_08 chain1_09 vss rppd w=1u l=9.85u
XRcomp1_10 chain1_09 chain1_10 vss rppd w=1u l=9.85u
XRcomp1_11 chain1_10 chain1_11 vss rppd w=1u l=9.85u
XRcomp1_12 chain1_11 chain1_12 vss rppd w=1u l=9.85u
XRcomp1_13 chain1_12 chain1_13 vss rppd w=1u l=9.85u
XRcomp1_14 chain1_13 chain1_14 vss rppd w=1u l=9.85u
XRcomp1_15 chain1_14 chain1_15 vss rppd w=1u l=9.85u
XRcomp1_16 chain1_15 chain1_16 vss rppd w=1u l=9.85u
XRcomp1_17 chain1_16 chain1_17 vss rppd w=1u l=9.85u
XRcomp1_18 chain1_17 chain1_18 vss rppd w=1u l=9.85u
XRcomp1_19 chain1_18 chain1_19 vss rppd w=1u l=9.85u
XRcomp1_20 chain1_19 chain1_20 vss rppd w=1u l=9.85u
XRcomp1_21 chain1_20 chain1_21 vss rppd w=1u l=9.85u
XRcomp1_22 chain1_21 chain1_22 vss rppd w=1u l=9.85u
XRcomp1_23 chain1_22 chain1_23 vss rppd w=1u l=9.85u
XRcomp1_24 chain1_23 chain1_24 vss rppd w=1u l=9.85u
XRcomp1_25 chain1_24 b1 vss rppd w=1u l=9.85u

* chain stage 2
XRcomp2_01 leg2 chain2_01 vss rppd w=1u l=9.85u
XRcomp2_02 chain2_01 chain2_02 vss rppd w=1u l=9.85u
XRcomp2_03 chain2_02 chain2_03 vss rppd w=1u l=9.85u
XRcomp2_04 chain2_03 chain2_04 vss rppd w=1u l=9.85u
XRcomp2_05 chain2_04 chain2_05 vss rppd w=1u l=9.85u
XRcomp2_06 chain2_05 chain2_06 vss rppd w=1u l=9.85u
XRcomp2_07 chain2_06 chain2_07 vss rppd w=1u l=9.85u
XRcomp2_08 chain2_07 chain2_08 vss rppd w=1u l=9.85u
XRcomp2_09 chain2_08 chain2_09 vss rppd w=1u l=9.85u
XRcomp2_10 chain2_09 chain2_10 vss rppd w=1u l=9.85u
XRcomp2_11 chain2_10 chain2_11 vss rppd w=1u l=9.85u
XRcomp2_12 chain2_11 chain2_12 vss rppd w=1u l=9.85u
XRcomp2_13 chain2_12 chain2_13 vss rppd w=1u l=9.85u
XRcomp2_14 chain2_13 chain2_14 vss rppd w=1u l=9.85u
XRcomp2_15 chain2_14 chain2_15 vss rppd w=1u l=9.85u
XRcomp2_16 chain2_15 chain2_16 vss rppd w=1u l=9.85u
XRcomp2_17 chain2_16 chain2_17 vss rppd w=1u l=9.85u
XRcomp2_18 chain2_17 chain2_18 vss rppd w=1u l=9.85u
XRcomp2_19 chain2_18 chain2_19 vss rppd w=1u l=9.85u
XRcomp2_20 chain2_19 chain2_20 vss rppd w=1u l=9.85u
XRcomp2_21 chain2_20 chain2_21 vss rppd w=1u l=9.85u
XRcomp2_22 chain2_21 chain2_22 vss rppd w=1u l=9.85u
XRcomp2_23 chain2_22 chain2_23 vss rppd w=1u l=9.85u
XRcomp2_24 chain2_23 chain2_24 vss rppd w=1u l=9.85u
XRcomp2_25 chain2_24 b2 vss rppd w=1u l=9.85u

.ends bias
