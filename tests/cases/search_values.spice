* Off-core values for the search tests, written by hand

.param lb_henry=0.56n $ a comment
.param le_henry=111p
.param ld1_henry=2.82n ld2_henry=0.527n
.param lm_henry=643e-12
.param pad_rf=60f pad_other=150f
