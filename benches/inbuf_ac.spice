Input buffer loop gain at unity gain, and its step response
* ---------------------------------------------------------------------------------------------
* inbuf_ac.spice   Input buffer loop gain, Tian probe, step
* ---------------------------------------------------------------------------------------------

* one case: buffer with its bias, the bridge and a closed arm of the quad on VIN
.subckt inbuf_case src vdda vddd range vref out vin
Rin     src    inp    1k
Ichip   vdda   ibias  5u
Rchip   vdda   ibias  100meg
Cchip   vdda   ibias  1p
Xbias   ibias range ib nc_hamp nc_guard nc_rbk vdda vddd 0 gs_bias
Xdut    inp vin out ib vdda 0 gs_inbuf
Xbridge vin vref cap_cmim w=11.55u l=11.55u
XTn     vin vdda top 0 sg13_hv_nmos w=0.6u l=0.45u
XTp     vin 0 top vdda sg13_hv_pmos w=1.2u l=0.4u
Xsc     top 0 cap_cmim w=11.55u l=11.55u
Cwire   vin 0 10f
.ends inbuf_case

* supplies and reference
Vdda       vdda        0  {vdd}
Vddd       vddd        0  {vddd}
Vrange_hi  range_high  0  {vddd}
Vref       vref        0  {vdd/2}

* cases at mid-rail and at both ends of the input range, each stepped up by 50 mV at 100 ns
Vin_mid   src_mid   0 dc {vdd/2}     pwl(0 {vdd/2}     100n {vdd/2}     101n {vdd/2+0.05})
Vin_low   src_low   0 dc {vdd/2-0.5} pwl(0 {vdd/2-0.5} 100n {vdd/2-0.5} 101n {vdd/2-0.45})
Vin_high  src_high  0 dc {vdd/2+0.5} pwl(0 {vdd/2+0.5} 100n {vdd/2+0.5} 101n {vdd/2+0.55})
Xmid   src_mid  vdda vddd range_high vref out_mid  vin_mid  inbuf_case
Xlow   src_low  vdda vddd range_high vref out_low  vin_low  inbuf_case
Xhigh  src_high vdda vddd range_high vref out_high vin_high inbuf_case
Vtian_mid  vin_mid  out_mid  dc 0 ac 0
Itian_mid  0        vin_mid  dc 0 ac 0
Vtian_low  vin_low  out_low  dc 0 ac 0
Itian_low  0        vin_low  dc 0 ac 0
Vtian_high vin_high out_high dc 0 ac 0
Itian_high 0        vin_high dc 0 ac 0

.control
set cases = ( mid low high )
op
let idd_ua = -i(vdda) * 1e6 / 3
echo inbuf_idd_ua = $&idd_ua

* loop gain, voltage then current injection
foreach case $cases
  alter @vtian_{$case}[acmag] = 1
end
ac dec 20 1 10g
foreach case $cases
  let v1_{$case} = v(vin_{$case})
  let i1_{$case} = i(vtian_{$case})
  alter @vtian_{$case}[acmag] = 0
  alter @itian_{$case}[acmag] = 1
end
ac dec 20 1 10g
foreach case $cases
  let v2_{$case} = v(vin_{$case})
  let i2_{$case} = i(vtian_{$case})
  wrdata tian_{$case}.txt ac1.v1_{$case} ac1.i1_{$case} v2_{$case} i2_{$case}
end

* step response; every result is cleared first, because a failed meas keeps its last value
tran 0.1n 600n 0 0.5n
let overshoot_max = 0
foreach case $cases
  let before = 0
  let after = 0
  let peak = 1e3
  meas tran before find v(vin_{$case}) at=99n
  meas tran after  find v(vin_{$case}) at=600n
  meas tran peak   max  v(vin_{$case}) from=100n to=600n
  let overshoot = (peak - after) / (after - before) * 100
  let overshoot_max = max(overshoot_max, overshoot)
  echo "overshoot_{$case}_pct = $&overshoot"
end
echo "overshoot_pct = $&overshoot_max"
rusage time
.endc

.end
