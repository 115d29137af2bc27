* Off-core part values

* inductors
.param lb_henry=0.56n $ with Le, resonates the input near 10 GHz
.param le_henry=0.111n $ sets the input's real part with its strap and the ground lead
.param ld1_henry=2.82n $ stage 1 load, low in the band
.param lm_henry=0.643n $ absorbs the interstage capacitance
.param ld2_henry=0.527n $ stage 2 load, high in the band

* pads
.param pad_rf=60f pad_other=150f

* core straps
* The sizes are the main bars that layout/core.py reports for the drawn core,
* whose extraction holds their capacitance but not their inductance.
.param strap_rfin_length=6.4u strap_rfin_width=8u
.param strap_emit1_length=6u strap_emit1_width=6u
.param strap_emit2_length=6u strap_emit2_width=6u
.param strap_rfout_length=8.2u strap_rfout_width=10u
.param strap_thick=3u strap_sheet=0.011
