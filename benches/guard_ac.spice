Guard driver loop gain with the shield load, and its step response
* ---------------------------------------------------------------------------------------------
* guard_ac.spice   Guard driver loop gain, Tian probe, step
* ---------------------------------------------------------------------------------------------

* supplies and reference
Vdda   vdda  0     {vdd}
Vddd       vddd        0  {vddd}
Vrange_hi  range_high  0  {vddd}
Vrange_lo  range_low   0  0
Vssa   vssa  0     0
Vddb   vddb  0     {vdd}
* the electrode steps up by 50 mV at 100 ns
Vref   vref  0     dc {vdd/2} pwl(0 {vdd/2} 100n {vdd/2} 101n {vdd/2+0.05})

* electrode series resistance and bias
Rs     vref  elec  1k
Ichip_dut  vddb  ibias_dut  5u
Rchip_dut  vddb  ibias_dut  100meg
Cchip_dut  vddb  ibias_dut  1p
Xbias_dut  ibias_dut  range_high  nc_inbuf_dut  nc_hamp_dut  ib  nc_rbk_dut  vddb  vddd  0  gs_bias

* driver, probe at its output pin
Xdut   elec  guard out ib vdda vssa gs_guard
Vtian_mid  guard out   dc 0 ac 0
Itian_mid  0     guard dc 0 ac 0

* shield
Cshield  guard elec  5p
Cguard   guard vssa  20p

.control
op
let idd_ua = -i(vdda)*1e6
let offset_mv = (v(guard) - v(elec))*1e3
echo guard_idd_ua = $&idd_ua
echo guard_offset_mv = $&offset_mv

* loop gain, two runs
alter @vtian_mid[acmag]=1
ac dec 20 1 10g
let v1_mid = v(guard)
let i1_mid = i(vtian_mid)
alter @vtian_mid[acmag]=0
alter @itian_mid[acmag]=1
ac dec 20 1 10g
let v2_mid = v(guard)
let i2_mid = i(vtian_mid)
wrdata tian_mid.txt ac1.v1_mid ac1.i1_mid v2_mid i2_mid

* step response; every result is cleared first, because a failed meas keeps its last value
tran 0.1n 2u 0 0.5n
let before = 0
let after = 0
let peak = 1e3
meas tran before find v(guard) at=99n
meas tran after  find v(guard) at=2u
meas tran peak   max  v(guard) from=100n to=2u
let overshoot = (peak - after) / (after - before) * 100
echo "overshoot_pct = $&overshoot"
rusage time
.endc

.end
