* nol_gap: non-overlap gaps and edges of gs_nol at 10 MHz
* -----------------------------------------------------------------------------------------------------
* nol_gap.spice   Non-overlap generator gaps and edges
* -----------------------------------------------------------------------------------------------------
* Each gap runs from the later edge of the pair that opens a switch to the earlier edge of the pair that
* closes the next one, both at half supply.

* the latches have no static operating point, so the supplies ramp from zero
Vdda     vdda     0  pwl(0 0 0.1u {vdd})
Vddd     vddd     0  pwl(0 0 0.1u {vddd})
Vclk     clk_cmd  0  pulse(0 {vddd} 0 1n 1n 49n 100n)
* From 1.2 us EN falls twelve times, 2 to 7 ns after a CLK fall (arm C turning on) and after a CLK rise
* (arm D), and rises again 250 ns into each 400 ns slot.
Ven      en_cmd   0  pwl(0 0 0.2u 0 0.201u {vddd} 1252.0n {vddd} 1253.0n 0 1450.5n 0 1451.5n {vddd}
+ 1653.0n {vddd} 1654.0n 0 1850.5n 0 1851.5n {vddd} 2054.0n {vddd} 2055.0n 0 2250.5n 0 2251.5n {vddd}
+ 2455.0n {vddd} 2456.0n 0 2650.5n 0 2651.5n {vddd} 2856.0n {vddd} 2857.0n 0 3050.5n 0 3051.5n {vddd}
+ 3257.0n {vddd} 3258.0n 0 3450.5n 0 3451.5n {vddd} 3702.0n {vddd} 3703.0n 0 3850.5n 0 3851.5n {vddd}
+ 4103.0n {vddd} 4104.0n 0 4250.5n 0 4251.5n {vddd} 4504.0n {vddd} 4505.0n 0 4650.5n 0 4651.5n {vddd}
+ 4905.0n {vddd} 4906.0n 0 5050.5n 0 5051.5n {vddd} 5306.0n {vddd} 5307.0n 0 5450.5n 0 5451.5n {vddd}
+ 5707.0n {vddd} 5708.0n 0 5850.5n 0 5851.5n {vddd})
Xbuf_clk clk      clk_cmd vddd 0 sg13g2_buf_4
Xbuf_en  en       en_cmd  vddd 0 sg13g2_buf_4

Xnol clk en p1 p1b p2 p2b pc1 pc1b pc2 pc2b pd1 pd1b pd2 pd2b vdda vddd 0 gs_nol

* gate loads of the quad and its wiring, two arms on P1 and P2, one on the others
Cp1   p1   0 20f
Cp1b  p1b  0 20f
Cp2   p2   0 20f
Cp2b  p2b  0 20f
Cpc1  pc1  0 15f
Cpc1b pc1b 0 15f
Cpc2  pc2  0 15f
Cpc2b pc2b 0 15f
Cpd1  pd1  0 15f
Cpd1b pd1b 0 15f
Cpd2  pd2  0 15f
Cpd2b pd2b 0 15f

* reltol 1e-3 and a 2 ns step cap move every figure by under 0.03 ns or 4 mV at tt, under a tenth of
* each limit, in half the time of reltol 1e-4 and 0.5 ns (design note 36)
.options method=gear reltol=1e-3 klu
.tran 10p 6.0u 0 2n uic
.control
run
meas tran supply find v(vdda) at=1u
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* gaps after the CLK rise at 1.0 us (phase 2 to 1) and the fall at 1.05 us (phase 1 to 2)
let gap_min = 1
let gap_max = 0
* every result is cleared first, because a failed meas keeps the value of the last pass
foreach arm p pc pd
  let off2_n = 1
  let off2_p = 1
  let on1_n = 0
  let on1_p = 0
  let off1_n = 1
  let off1_p = 1
  let on2_n = 0
  let on2_p = 0
  meas tran off2_n when v({$arm}2)=$&half fall=1 td=1u
  meas tran off2_p when v({$arm}2b)=$&half rise=1 td=1u
  meas tran on1_n  when v({$arm}1)=$&half rise=1 td=1u
  meas tran on1_p  when v({$arm}1b)=$&half fall=1 td=1u
  meas tran off1_n when v({$arm}1)=$&half fall=1 td=1.04u
  meas tran off1_p when v({$arm}1b)=$&half rise=1 td=1.04u
  meas tran on2_n  when v({$arm}2)=$&half rise=1 td=1.04u
  meas tran on2_p  when v({$arm}2b)=$&half fall=1 td=1.04u
  let gap21 = min(on1_n, on1_p) - max(off2_n, off2_p)
  let gap12 = min(on2_n, on2_p) - max(off1_n, off1_p)
  let gap_min = min(gap_min, min(gap21, gap12))
  let gap_max = max(gap_max, max(gap21, gap12))
  let gap21_ns = gap21 * 1e9
  let gap12_ns = gap12 * 1e9
  echo "gap21_{$arm}_ns = $&gap21_ns"
  echo "gap12_{$arm}_ns = $&gap12_ns"
end

* 10 to 90 % edges of every line
let edge_max = 0
foreach line p1 p1b p2 p2b pc1 pc1b pc2 pc2b pd1 pd1b pd2 pd2b
  let edge_rise = 1
  let edge_fall = 1
  meas tran edge_rise trig v({$line}) val=$&low rise=1 td=1u targ v({$line}) val=$&high rise=1 td=1u
  meas tran edge_fall trig v({$line}) val=$&high fall=1 td=1u targ v({$line}) val=$&low fall=1 td=1u
  let edge_max = max(edge_max, max(edge_rise, edge_fall))
end

* both switches of a pair conducting at once, through the EN falls too: the lower of the two NMOS gate
* lines and the lower of the two PMOS gate drives, at their highest
let overlap = 0
foreach arm p pc pd
  let nmos_both = (v({$arm}1) + v({$arm}2) - abs(v({$arm}1) - v({$arm}2))) / 2
  let pmos_both = supply - (v({$arm}1b) + v({$arm}2b) + abs(v({$arm}1b) - v({$arm}2b))) / 2
  let nmos_peak = 1e3
  let pmos_peak = 1e3
  meas tran nmos_peak max nmos_both from=1.2u to=6.0u
  meas tran pmos_peak max pmos_both from=1.2u to=6.0u
  let overlap = max(overlap, max(nmos_peak, pmos_peak))
end

let gap_min_ns = gap_min * 1e9
let gap_max_ns = gap_max * 1e9
let edge_ns = edge_max * 1e9
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "edge_ns = $&edge_ns"
echo "overlap_v = $&overlap"
rusage time
.endc
.end
