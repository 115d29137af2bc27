Bias block sweep

.include ../circuits/bias.spice

* supplies and reference
Vbias vdd_bias 0 {vdd}
Vload vdd_load 0 {vdd}
Iref 0 iref dc 100u
Rref iref 0 10meg

Xbias iref base1 base2 s1 s2 b1 vdd_bias 0 0 0 bias

* stage 1 load
* The 5 ohm stands for the DC resistance of a 1 nH load inductor. Vgm1 drives
* the base for the small-signal gm and is a short at DC.
Vgm1 qbase1 base1 dc 0 ac 1
Vcol1 vdd_load col1_top dc 0
Rcol1 col1_top col1 5
Xq1a col1 qbase1 0 0 npn13G2 Nx=8
Xq1b col1 qbase1 0 0 npn13G2 Nx=8
Xq1c col1 qbase1 0 0 npn13G2 Nx=8

* stage 2 load
Vgm2 qbase2 base2 dc 0 ac 1
Vcol2 vdd_load col2_top dc 0
Rcol2 col2_top col2 5
Xq2a col2 qbase2 0 0 npn13G2 Nx=8
Xq2b col2 qbase2 0 0 npn13G2 Nx=8
Xq2c col2 qbase2 0 0 npn13G2 Nx=8

.control
echo bias_sweep: operating point
op
let ic1_ma = 1e3*i(Vcol1)
let ic2_ma = 1e3*i(Vcol2)
let leg1 = @n.xbias.xmleg1.nsg13_lv_pmos[ids]
let leg2 = @n.xbias.xmleg2.nsg13_lv_pmos[ids]
let leg1_x24_ma = 24e3*leg1
let leg2_x24_ma = 24e3*leg2
let ratio1 = ic1_ma/leg1_x24_ma
let ratio2 = ic2_ma/leg2_x24_ma
let widlar_ua = 1e6*@n.xbias.xmdiode.nsg13_lv_pmos[ids]
let sense1_mv = 1e3*(v(vdd_bias)-v(s1))
let sense2_mv = 1e3*(v(vdd_bias)-v(s2))
let iref_v = v(iref)
let b1_v = v(b1)
let supply_ua = -1e6*i(Vbias)
let pmos_vsd1_mv = 1e3*(v(s1)-v(xbias.leg1))
let pmos_vsd2_mv = 1e3*(v(s2)-v(xbias.leg2))
let pmos_vdsat1_mv = 2e3*leg1/@n.xbias.xmleg1.nsg13_lv_pmos[gm]
let widlar_vce_mv = 1e3*(v(xbias.gate)-v(xbias.widlar_emitter))
print ic1_ma ic2_ma leg1_x24_ma leg2_x24_ma ratio1 ratio2 widlar_ua
print sense1_mv sense2_mv iref_v b1_v supply_ua
print pmos_vsd1_mv pmos_vsd2_mv pmos_vdsat1_mv widlar_vce_mv

* Read gm at 1 GHz, above the thermal corner of the stage devices and below
* the frequencies where the base resistance and Cbe take over.
echo bias_sweep: small-signal gm
ac lin 1 1e9 1e9
let gm1_ms = 1e3*real(i(Vcol1)/v(qbase1))
let gm2_ms = 1e3*real(i(Vcol2)/v(qbase2))
print gm1_ms gm2_ms
.endc

.end
