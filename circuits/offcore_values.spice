* Off-core part values

* inductors
.param lb_henry=0.56n $ with Le, resonates the input near 10 GHz
.param le_henry=0.08812n $ sets the input's real part with its strap and the ground lead
.param ld1_henry=4.302n $ stage 1 load, low in the band
.param lm_henry=0.6315n $ absorbs the interstage capacitance
.param ld2_henry=0.5579n $ stage 2 load, high in the band

* pads
.param pad_rf=60f pad_other=150f

* core straps
* The sizes are the bars that layout/core.py reports for the drawn core, whose
* extraction holds their capacitance but not their inductance.
.param strap_rfin_length=25.8u strap_rfin_width=8u
.param strap_rfout_length=26u strap_rfout_width=10u
.param strap_emit1_length=6u strap_emit1_width=6u
.param strap_emit1_strip_length=56.1u strap_emit1_strip_width=3u
.param strap_emit2_length=6u strap_emit2_width=6u
.param strap_emit2_strip_length=56.1u strap_emit2_strip_width=3u
.param strap_vdd1_length=10.2u strap_vdd1_width=7u
.param strap_vdd2_length=10.01u strap_vdd2_width=7u
.param strap_vss1_length=3.7u strap_vss1_width=10.5u
.param strap_vss2_length=4u strap_vss2_width=3u

* strap metals, thickness and sheet resistance at 27 C
.param strap_tm2_thick=3u strap_tm2_sheet=0.011
.param strap_tm1_thick=2u strap_tm1_sheet=0.018
.param strap_m4_thick=0.49u strap_m4_sheet=0.088
