Readback buffer loop gain at unity gain, and its step response
* ---------------------------------------------------------------------------------------------
* rbk_ac.spice   Readback buffer loop gain, Tian probe, step
* ---------------------------------------------------------------------------------------------

* one case: buffer with its bias and the converter's 10 pF
.subckt rbk_case src vdda vddd range out rbk
Rin     src    inp    1k
Ichip   vdda   ibias  5u
Rchip   vdda   ibias  100meg
Cchip   vdda   ibias  1p
Xbias   ibias range nc_inbuf nc_hamp nc_guard ib vdda vddd 0 gs_bias
Xdut    inp rbk out ib vdda 0 gs_rbk
Cload   rbk 0 10p
.ends rbk_case

* supplies
Vdda       vdda        0  {vdd}
Vddd       vddd        0  {vddd}
Vrange_hi  range_high  0  {vddd}

* cases at mid-rail and at both ends of the 2 V swing, each stepped up by 50 mV at 100 ns
Vin_mid   src_mid   0 dc {vdd/2}   pwl(0 {vdd/2}   100n {vdd/2}   101n {vdd/2+0.05})
Vin_low   src_low   0 dc {vdd/2-1} pwl(0 {vdd/2-1} 100n {vdd/2-1} 101n {vdd/2-0.95})
Vin_high  src_high  0 dc {vdd/2+1} pwl(0 {vdd/2+1} 100n {vdd/2+1} 101n {vdd/2+1.05})
Xmid   src_mid  vdda vddd range_high out_mid  rbk_mid  rbk_case
Xlow   src_low  vdda vddd range_high out_low  rbk_low  rbk_case
Xhigh  src_high vdda vddd range_high out_high rbk_high rbk_case
Vtian_mid  rbk_mid  out_mid  dc 0 ac 0
Itian_mid  0        rbk_mid  dc 0 ac 0
Vtian_low  rbk_low  out_low  dc 0 ac 0
Itian_low  0        rbk_low  dc 0 ac 0
Vtian_high rbk_high out_high dc 0 ac 0
Itian_high 0        rbk_high dc 0 ac 0

.control
set cases = ( mid low high )
op
let idd_ua = -i(vdda) * 1e6 / 3
echo rbk_idd_ua = $&idd_ua

* loop gain, voltage then current injection
foreach case $cases
  alter @vtian_{$case}[acmag] = 1
end
ac dec 20 1 10g
foreach case $cases
  let v1_{$case} = v(rbk_{$case})
  let i1_{$case} = i(vtian_{$case})
  alter @vtian_{$case}[acmag] = 0
  alter @itian_{$case}[acmag] = 1
end
ac dec 20 1 10g
foreach case $cases
  let v2_{$case} = v(rbk_{$case})
  let i2_{$case} = i(vtian_{$case})
  wrdata tian_{$case}.txt ac1.v1_{$case} ac1.i1_{$case} v2_{$case} i2_{$case}
end

* step response; every result is cleared first, because a failed meas keeps its last value
tran 0.1n 2u 0 0.5n
let overshoot_max = 0
foreach case $cases
  let before = 0
  let after = 0
  let peak = 1e3
  meas tran before find v(rbk_{$case}) at=99n
  meas tran after  find v(rbk_{$case}) at=2u
  meas tran peak   max  v(rbk_{$case}) from=100n to=2u
  let overshoot = (peak - after) / (after - before) * 100
  let overshoot_max = max(overshoot_max, overshoot)
  echo "overshoot_{$case}_pct = $&overshoot"
end
echo "overshoot_pct = $&overshoot_max"
rusage time
.endc

.end
