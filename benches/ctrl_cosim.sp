alblna controller under d_cosim, transistor buffers

.include ../circuits/alblna.spice

Xdut rfin rfout iref atest vdd 0 vss1 vss2 tst_rst_n tst_clk tst_data tst_load alblna

* supply ramp
Vsupply vdd 0 pwl(0 0 10n 0 30n {vdd})

* RF ports, bias and meter
Rsource rfin 0 50
Rload rfout 0 50
Iref 0 iref 100u
Rmeter atest 0 10meg
Cmeter atest 0 2p

* tester drivers
Vrst rst_drive 0 pwl(0 0 100n 0 101n {vdd} 1800n {vdd} 1801n 0)
Rrst rst_drive tst_rst_n 50

* clock at 50 MHz
* The first rising edge is at 150 ns and edge k at 150 + 20 k ns.
Vclk clk_drive 0 pulse(0 {vdd} 150n 1n 1n 9n 20n)
Rclk clk_drive tst_clk 50

* serial words, MSB first
* Data and load move 10 ns before each rising edge. The words are 1000_0011,
* 1000_1111, 1100_1000 (loaded on two edges in a row), 1000_0111, 0000_1101,
* 1100_0000, 1000_1100, 1000_0101 and 1000_1110, each followed by a load edge.
Vdata data_drive 0 pwl(
+ 0n 0 140n 0 141n {vdd} 160n {vdd} 161n 0 260n 0 261n {vdd} 340n {vdd}
+ 341n 0 400n 0 401n {vdd} 540n {vdd} 541n 0 580n 0 581n {vdd} 600n {vdd}
+ 601n 0 700n 0 701n {vdd} 720n {vdd} 721n 0 800n 0 801n {vdd} 880n {vdd}
+ 881n 0 960n 0 961n {vdd} 1000n {vdd} 1001n 0 1020n 0 1021n {vdd} 1100n {vdd}
+ 1101n 0 1240n 0 1241n {vdd} 1260n {vdd} 1261n 0 1320n 0 1321n {vdd} 1360n {vdd}
+ 1361n 0 1420n 0 1421n {vdd} 1440n {vdd} 1441n 0 1520n 0 1521n {vdd} 1540n {vdd}
+ 1541n 0 1560n 0 1561n {vdd} 1620n {vdd} 1621n 0 1680n 0 1681n {vdd} 1740n {vdd}
+ 1741n 0)
Rdata data_drive tst_data 50

Vload load_drive 0 pwl(
+ 0n 0 300n 0 301n {vdd} 320n {vdd} 321n 0 480n 0 481n {vdd} 500n {vdd}
+ 501n 0 660n 0 661n {vdd} 700n {vdd} 701n 0 860n 0 861n {vdd} 880n {vdd}
+ 881n 0 1040n 0 1041n {vdd} 1060n {vdd} 1061n 0 1220n 0 1221n {vdd} 1240n {vdd}
+ 1241n 0 1400n 0 1401n {vdd} 1420n {vdd} 1421n 0 1580n 0 1581n {vdd} 1600n {vdd}
+ 1601n 0 1760n 0 1761n {vdd} 1780n {vdd} 1781n 0)
Rload_pin load_drive tst_load 50

.control
save v(vdd) v(tst_clk) v(xdut.det_en_b) v(xdut.chan0_b) v(xdut.chan1_b) v(xdut.chan2_b)
+ v(xdut.chan3_b) v(xdut.chan4_b) v(xdut.chan5_b) v(xdut.chan6_b) v(xdut.chan7_b)
echo running the transient to 1.85 us
tran 0.1n 1850n

* expected state at each check
* Each check sits 15 ns after a load edge, or inside a reset.
compose check_time values 90n 325n 505n 685n 705n 885n 1065n 1245n 1425n 1605n 1785n 1830n
compose check_chan values 0 3 7 1 2 7 0 1 4 5 6 0
compose check_det values 0 0 1 1 1 0 0 0 1 0 1 0

* compare every buffer output with its rail
let points = length(time)
let wrong_outputs = 0
let worst_high = 10
let worst_low = -10
let k = 0
foreach label reset sel3 det_sel7 step_from7 step_again sel7 test_off step_from0 det_sel4 sel5 det_sel6 reset_again
  let index = points - mean(time ge check_time[k]) * points
  let supply = v(vdd)[index]
  let chan = check_chan[k]
  let n = -1
  foreach out det_en_b chan0_b chan1_b chan2_b chan3_b chan4_b chan5_b chan6_b chan7_b
    let level = v(xdut.$out)[index]
    if n < 0
      let expect = check_det[k]
      let det_level = level
    else
      let expect = (n eq chan)
      if expect
        let chan_level = level
      end
    end
    if expect
      if level / supply < worst_high
        let worst_high = level / supply
      end
      if level < 0.9 * supply
        let wrong_outputs = wrong_outputs + 1
      end
    else
      if level / supply > worst_low
        let worst_low = level / supply
      end
      if level > 0.1 * supply
        let wrong_outputs = wrong_outputs + 1
      end
    end
    let n = n + 1
  end
  echo {$label}_chan$&chan = $&chan_level
  echo {$label}_det_en = $&det_level
  let k = k + 1
end

* time from the first load edge to chan3
let half = v(vdd)[points - 1] / 2
let clock_window = (time ge 305n) * (time le 318n)
let clock_cross = mean(time le 318n) * points - mean(clock_window * (v(tst_clk) ge half)) * points
let chan_window = (time ge 305n) * (time le 480n)
let chan_cross = mean(time le 480n) * points - mean(chan_window * (v(xdut.chan3_b) ge half)) * points
let load_to_chan3_ns = (time[chan_cross] - time[clock_cross]) * 1e9

echo checks = $&k
echo wrong_outputs = $&wrong_outputs
echo worst_high_fraction = $&worst_high
echo worst_low_fraction = $&worst_low
echo load_to_chan3_ns = $&load_to_chan3_ns
.endc

.end
