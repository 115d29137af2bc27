Test mux check

.include ../circuits/test_mux.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlogic vlogic 0 {vdd}

* detector outputs, followers at their own emitter level
Xq_in vdd vdd det_in vss npn13G2 Nx=1
Xre_in det_in vss vss rppd w=1u l=33u
Xq_out vdd vdd det_out vss npn13G2 Nx=1
Xre_out det_out vss vss rppd w=1u l=33u
Inudge vss det_in 0

* sense legs 25 mV below vdd
Xrs1 vdd s1 vss rppd w=10u l=3.8u
Ileg1 s1 vss 250u
Xrs2 vdd s2 vss rppd w=10u l=3.8u
Ileg2 s2 vss 250u

* reference base, a diode at leg current
Ileg_ref vdd b1 250u
Xqref b1 b1 vss vss npn13G2 Nx=1

* dbias high, as with the detectors on
Vdet det_src vss 0
Xinv_det dbias det_src vlogic vss sg13g2_inv_1

* one-hot selects through kit buffers
Vsel0 sel_src0 vss 0
Vsel1 sel_src1 vss 0
Vsel2 sel_src2 vss 0
Vsel3 sel_src3 vss 0
Vsel4 sel_src4 vss 0
Vsel5 sel_src5 vss 0
Vsel6 sel_src6 vss 0
Vsel7 sel_src7 vss 0
Xbuf0 chan0 sel_src0 vlogic vss sg13g2_buf_1
Xbuf1 chan1 sel_src1 vlogic vss sg13g2_buf_1
Xbuf2 chan2 sel_src2 vlogic vss sg13g2_buf_1
Xbuf3 chan3 sel_src3 vlogic vss sg13g2_buf_1
Xbuf4 chan4 sel_src4 vlogic vss sg13g2_buf_1
Xbuf5 chan5 sel_src5 vlogic vss sg13g2_buf_1
Xbuf6 chan6 sel_src6 vlogic vss sg13g2_buf_1
Xbuf7 chan7 sel_src7 vlogic vss sg13g2_buf_1

Xmux chan0 chan1 chan2 chan3 chan4 chan5 chan6 chan7 det_in det_out s1 s2 b1 dbias atest vdd vss test_mux

* tester meter and test current
Rmeter atest vss 10Meg
Cmeter atest vss 2p
Itest atest vss 0

* second mux on channel 1, its input swept from vss to vdd
Vhigh high_src vss {vdd}
Xbuf_high high high_src vlogic vss sg13g2_buf_1
Xbuf_low low vss vlogic vss sg13g2_buf_1
Vfraction fraction vss 0
Blevel swept vss v=v(fraction)*v(vdd)
Xsweep low high low low low low low low swept det_out s1 s2 b1 dbias sweep_atest vdd vss test_mux
Rmeter_sweep sweep_atest vss 10Meg
Cmeter_sweep sweep_atest vss 2p
Itest_sweep sweep_atest vss 0

.nodeset v(det_in)=0.4 v(det_out)=0.4 v(b1)=0.85 v(s1)=1.15 v(s2)=1.15

.control
set nodes = ( vss det_in det_out vdd s1 s2 b1 dbias )
set sources = ( vsel0 vsel1 vsel2 vsel3 vsel4 vsel5 vsel6 vsel7 )

* keep results in the constants plot, which outlives each operating point
setplot const
let high_level = 0
let test_current = 1u
let resistance = vector(8)
let error = vector(8)
let leakage = vector(8)
let channel_level = 0
let drop = 0
let nudge_mv = 0
let nudge_error_uv = 0
let k = 0
let channel = 0
let r_value = 0
let error_value = 0
let leakage_value = 0
op
let high_level = v(vdd)

* select each channel in turn
repeat 8
  let k = k + 1
  foreach source $sources
    alter $source dc=0
  end
  set selected = $sources[$&k]
  set node = $nodes[$&k]
  alter $selected dc=$&high_level
  let channel = k - 1
  echo "selecting channel $&channel ($node)"

  * read with the meter alone, then with the test current, then without the meter
  alter itest dc=0
  alter rmeter = 10Meg
  op
  let channel_level = v($node)
  let error[k - 1] = (v(atest) - v($node))*1e6
  let drop = v($node) - v(atest)
  alter itest dc=$&test_current
  op
  let resistance[k - 1] = (v($node) - v(atest) - drop)/test_current
  alter itest dc=0
  alter rmeter = 1e15
  op
  let leakage[k - 1] = (v(atest) - v($node))*1e6

  let r_value = resistance[k - 1]
  let error_value = error[k - 1]
  let leakage_value = leakage[k - 1]
  echo "level_ch$&channel = $&channel_level"
  echo "r_ch$&channel = $&r_value"
  echo "error_uv_ch$&channel = $&error_value"
  echo "leakage_uv_ch$&channel = $&leakage_value"
end
alter rmeter = 10Meg

* move det_in by about a detector rise and see how much the reading error moves
echo "nudging det_in on channel 1"
foreach source $sources
  alter $source dc=0
end
alter vsel1 dc=$&high_level
op
let channel_level = v(det_in)
let drop = v(atest) - v(det_in)
alter inudge dc=2u
op
let nudge_mv = (v(det_in) - channel_level)*1e3
let nudge_error_uv = (v(atest) - v(det_in) - drop)*1e6
alter inudge dc=0
print nudge_mv nudge_error_uv

let r_max = vecmax(resistance)
let error_max_uv = vecmax(abs(error))
let leakage_max_uv = vecmax(abs(leakage))
print r_max error_max_uv leakage_max_uv

* sweep the second mux's input across the rail
echo "sweeping the level on channel 1"
dc vfraction 0 1 0.005
set unloaded_plot = $curplot
alter itest_sweep dc=$&test_current
dc vfraction 0 1 0.005
let sweep_r = ({$unloaded_plot}.v(sweep_atest) - v(sweep_atest))/test_current
meas dc r_sweep_max max sweep_r
let level_at_max = vecmax((sweep_r ge r_sweep_max)*v(swept))
print r_sweep_max level_at_max

* take the worst of the channels and the sweep
let r_worst = max(vecmax(resistance), r_sweep_max)
print r_worst
.endc

.end
