* Detector pair

.subckt detector tap_in tap_out det_en det_in det_out dbias vdd vss

* enable inverter
Xinv_n en_b det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xinv_p en_b det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dbias switch
Xbias_p dbias en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.88u pd=4.68u $ under 1 kohm, so the meter's 2 pF settles on dbias within 60 ns
Xbias_n dbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* base bias
Xrb_in dbias base_in vss rppd w=0.5u l=19u $ 9.8 kohm, 35 times the base node reactance at 10 GHz
Xrb_out dbias base_out vss rppd w=0.5u l=19u $ 9.8 kohm, 35 times the base node reactance at 10 GHz

* input tap, 7 unit caps in and 2 to vss
* Both base nodes carry nine unit caps and one transistor, so the cap corner and the
* transistor's own capacitance move both amplitudes by the same factor.
Xcci1 tap_in base_in cap_cmim w=1.9u l=1.9u $ unit cap, 5.7 fF
Xcci2 tap_in base_in cap_cmim w=1.9u l=1.9u
Xcci3 tap_in base_in cap_cmim w=1.9u l=1.9u
Xcci4 tap_in base_in cap_cmim w=1.9u l=1.9u
Xcci5 tap_in base_in cap_cmim w=1.9u l=1.9u
Xcci6 tap_in base_in cap_cmim w=1.9u l=1.9u
Xcci7 tap_in base_in cap_cmim w=1.9u l=1.9u
Xcbi1 base_in vss cap_cmim w=1.9u l=1.9u
Xcbi2 base_in vss cap_cmim w=1.9u l=1.9u

* output tap, 1 unit cap in and 8 to vss
* A ratio of 7 to 1 between Cci and Ctop follows the nominal gain of 17 dB.
Xctop tap_out base_out cap_cmim w=1.9u l=1.9u $ unit cap, 5.7 fF
Xcbot1 base_out vss cap_cmim w=1.9u l=1.9u
Xcbot2 base_out vss cap_cmim w=1.9u l=1.9u
Xcbot3 base_out vss cap_cmim w=1.9u l=1.9u
Xcbot4 base_out vss cap_cmim w=1.9u l=1.9u
Xcbot5 base_out vss cap_cmim w=1.9u l=1.9u
Xcbot6 base_out vss cap_cmim w=1.9u l=1.9u
Xcbot7 base_out vss cap_cmim w=1.9u l=1.9u
Xcbot8 base_out vss cap_cmim w=1.9u l=1.9u

* followers
* Keep self-heating on. An npn13G2 with selft=0 takes in ngspice the stale temperature of
* the self-heating device loaded before it, which moved both emitters by 7 mV beside a 6 mA
* transistor. At 40 uW each follower warms itself by under 0.5 K, and it starts from zero
* current at -40 C without stalling.
Xq_in vdd base_in det_in vss npn13G2 Nx=1 $ smallest device, least capacitance on the tap
Xq_out vdd base_out det_out vss npn13G2 Nx=1 $ smallest device, least capacitance on the tap

* hold caps
Xch_in det_in vss cap_cmim w=36.5u l=36.5u $ 2 pF, 8 ohm at 10 GHz against re of 500 ohm
Xch_out det_out vss cap_cmim w=36.5u l=36.5u $ 2 pF, 8 ohm at 10 GHz against re of 500 ohm

* emitter resistors and footswitches
Xre_in det_in foot_in vss rppd w=1u l=33u $ 8.6 kohm for 50 uA from an emitter at 0.43 V
Xre_out det_out foot_out vss rppd w=1u l=33u $ 8.6 kohm for 50 uA from an emitter at 0.43 V
Xsw_in foot_in det_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drop under 5% of the emitter voltage
Xsw_out foot_out det_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drop under 5% of the emitter voltage

* protect the enable gates
* det_en reaches the gates over long Metal4, which the kit's antenna rule only
* accepts with a diode on the net. The p+ diode sits in the inverter's well, as
* ngspice crawls through a supply ramp with the n+ diode's model on the net.
Xantenna det_en vdd dpantenna w=0.78u l=0.78u

.ends detector
