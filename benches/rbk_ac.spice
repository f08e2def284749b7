Readback buffer loop gain at unity gain
* ---------------------------------------------------------------------------------------------
* rbk_ac.spice   Readback buffer loop gain, Tian probe
* ---------------------------------------------------------------------------------------------

* supplies
Vdda  vdda  0    {vdd}
Vddd       vddd        0  {vddd}
Vrange_hi  range_high  0  {vddd}
Vrange_lo  range_low   0  0
Vssa  vssa  0    0
Vddb  vddb  0    {vdd}

* case mid
Vin_mid    src_mid  0        {vdd/2}
Rin_mid    src_mid  inp_mid  1k
Ichip_mid  vddb  ibias_mid  5u
Rchip_mid  vddb  ibias_mid  100meg
Cchip_mid  vddb  ibias_mid  1p
Xbias_mid  ibias_mid  range_high  nc_inbuf_mid  nc_hamp_mid  nc_guard_mid  ib_mid  vddb  vddd  0  gs_bias
Xdut_mid   inp_mid  rbk_mid  out_mid  ib_mid vdda vssa gs_rbk
Vtian_mid  rbk_mid  out_mid  dc 0 ac 0
Itian_mid  0        rbk_mid  dc 0 ac 0
Cload_mid  rbk_mid  vssa     10p

* case low
Vin_low    src_low  0        {vdd/2-1}
Rin_low    src_low  inp_low  1k
Ichip_low  vddb  ibias_low  5u
Rchip_low  vddb  ibias_low  100meg
Cchip_low  vddb  ibias_low  1p
Xbias_low  ibias_low  range_high  nc_inbuf_low  nc_hamp_low  nc_guard_low  ib_low  vddb  vddd  0  gs_bias
Xdut_low   inp_low  rbk_low  out_low  ib_low vdda vssa gs_rbk
Vtian_low  rbk_low  out_low  dc 0 ac 0
Itian_low  0        rbk_low  dc 0 ac 0
Cload_low  rbk_low  vssa     10p

* case high
Vin_high    src_high  0        {vdd/2+1}
Rin_high    src_high  inp_high  1k
Ichip_high  vddb  ibias_high  5u
Rchip_high  vddb  ibias_high  100meg
Cchip_high  vddb  ibias_high  1p
Xbias_high  ibias_high  range_high  nc_inbuf_high  nc_hamp_high  nc_guard_high  ib_high  vddb  vddd  0  gs_bias
Xdut_high   inp_high  rbk_high  out_high  ib_high vdda vssa gs_rbk
Vtian_high  rbk_high  out_high  dc 0 ac 0
Itian_high  0        rbk_high  dc 0 ac 0
Cload_high  rbk_high  vssa     10p

.control
op
let idd_ua = -i(vdda)*1e6/3
echo rbk_idd_ua = $&idd_ua

* loop gain, two runs
alter @vtian_mid[acmag]=1
alter @vtian_low[acmag]=1
alter @vtian_high[acmag]=1
ac dec 20 1 10g
let v1_mid = v(rbk_mid)
let i1_mid = i(vtian_mid)
let v1_low = v(rbk_low)
let i1_low = i(vtian_low)
let v1_high = v(rbk_high)
let i1_high = i(vtian_high)
alter @vtian_mid[acmag]=0
alter @itian_mid[acmag]=1
alter @vtian_low[acmag]=0
alter @itian_low[acmag]=1
alter @vtian_high[acmag]=0
alter @itian_high[acmag]=1
ac dec 20 1 10g
let v2_mid = v(rbk_mid)
let i2_mid = i(vtian_mid)
wrdata tian_mid.txt ac1.v1_mid ac1.i1_mid v2_mid i2_mid
let v2_low = v(rbk_low)
let i2_low = i(vtian_low)
wrdata tian_low.txt ac1.v1_low ac1.i1_low v2_low i2_low
let v2_high = v(rbk_high)
let i2_high = i(vtian_high)
wrdata tian_high.txt ac1.v1_high ac1.i1_high v2_high i2_high
.endc

.end
