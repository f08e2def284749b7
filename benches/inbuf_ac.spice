Input buffer loop gain at unity gain
* ---------------------------------------------------------------------------------------------
* inbuf_ac.spice   Input buffer loop gain, Tian probe
* ---------------------------------------------------------------------------------------------

* supplies and reference
Vdda  vdda  0    {vdd}
Vddd       vddd        0  {vddd}
Vrange_hi  range_high  0  {vddd}
Vrange_lo  range_low   0  0
Vssa  vssa  0    0
Vref  vref  0    {vdd/2}
Vddb  vddb  0    {vdd}

* case mid
Vin_mid   src_mid  0   {vdd/2}
Rin_mid   src_mid  inp_mid  1k
Ichip_mid  vddb  ibias_mid  5u
Rchip_mid  vddb  ibias_mid  100meg
Cchip_mid  vddb  ibias_mid  1p
Xbias_mid  ibias_mid  range_high  ib_mid  nc_hamp_mid  nc_guard_mid  nc_rbk_mid  vddb  vddd  0  gs_bias
Xdut_mid  inp_mid vin_mid out_mid ib_mid vdda vssa gs_inbuf
Vtian_mid vin_mid out_mid dc 0 ac 0
Itian_mid 0 vin_mid dc 0 ac 0
Xbridge_mid vin_mid vref cap_cmim w=11.55u l=11.55u
XTn_mid   vin_mid vdda top_mid vssa sg13_hv_nmos w=0.6u l=0.45u
XTp_mid   vin_mid vssa top_mid vdda sg13_hv_pmos w=1.2u l=0.4u
Xsc_mid   top_mid vssa cap_cmim w=11.55u l=11.55u
Cwire_mid vin_mid vssa 10f

* case low
Vin_low   src_low  0   {vdd/2-0.5}
Rin_low   src_low  inp_low  1k
Ichip_low  vddb  ibias_low  5u
Rchip_low  vddb  ibias_low  100meg
Cchip_low  vddb  ibias_low  1p
Xbias_low  ibias_low  range_high  ib_low  nc_hamp_low  nc_guard_low  nc_rbk_low  vddb  vddd  0  gs_bias
Xdut_low  inp_low vin_low out_low ib_low vdda vssa gs_inbuf
Vtian_low vin_low out_low dc 0 ac 0
Itian_low 0 vin_low dc 0 ac 0
Xbridge_low vin_low vref cap_cmim w=11.55u l=11.55u
XTn_low   vin_low vdda top_low vssa sg13_hv_nmos w=0.6u l=0.45u
XTp_low   vin_low vssa top_low vdda sg13_hv_pmos w=1.2u l=0.4u
Xsc_low   top_low vssa cap_cmim w=11.55u l=11.55u
Cwire_low vin_low vssa 10f

* case high
Vin_high   src_high  0   {vdd/2+0.5}
Rin_high   src_high  inp_high  1k
Ichip_high  vddb  ibias_high  5u
Rchip_high  vddb  ibias_high  100meg
Cchip_high  vddb  ibias_high  1p
Xbias_high  ibias_high  range_high  ib_high  nc_hamp_high  nc_guard_high  nc_rbk_high  vddb  vddd  0  gs_bias
Xdut_high  inp_high vin_high out_high ib_high vdda vssa gs_inbuf
Vtian_high vin_high out_high dc 0 ac 0
Itian_high 0 vin_high dc 0 ac 0
Xbridge_high vin_high vref cap_cmim w=11.55u l=11.55u
XTn_high   vin_high vdda top_high vssa sg13_hv_nmos w=0.6u l=0.45u
XTp_high   vin_high vssa top_high vdda sg13_hv_pmos w=1.2u l=0.4u
Xsc_high   top_high vssa cap_cmim w=11.55u l=11.55u
Cwire_high vin_high vssa 10f

.control
op
let idd_ua = -i(vdda)*1e6/3
echo inbuf_idd_ua = $&idd_ua

* loop gain, two runs
alter @vtian_mid[acmag]=1
alter @vtian_low[acmag]=1
alter @vtian_high[acmag]=1
ac dec 20 1 10g
let v1_mid = v(vin_mid)
let i1_mid = i(vtian_mid)
let v1_low = v(vin_low)
let i1_low = i(vtian_low)
let v1_high = v(vin_high)
let i1_high = i(vtian_high)
alter @vtian_mid[acmag]=0
alter @vtian_low[acmag]=0
alter @vtian_high[acmag]=0
alter @itian_mid[acmag]=1
alter @itian_low[acmag]=1
alter @itian_high[acmag]=1
ac dec 20 1 10g
let v2_mid = v(vin_mid)
let i2_mid = i(vtian_mid)
wrdata tian_mid.txt ac1.v1_mid ac1.i1_mid v2_mid i2_mid
let v2_low = v(vin_low)
let i2_low = i(vtian_low)
wrdata tian_low.txt ac1.v1_low ac1.i1_low v2_low i2_low
let v2_high = v(vin_high)
let i2_high = i(vtian_high)
wrdata tian_high.txt ac1.v1_high ac1.i1_high v2_high i2_high
.endc

.end
