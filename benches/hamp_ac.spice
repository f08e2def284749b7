* hamp_ac: Howland loop gain of gs_hamp from a Tian probe, 12 cases
* ---------------------------------------------------------------------------------------------------
* hamp_ac.spice   Howland amplifier loop gain, Tian probe
* ---------------------------------------------------------------------------------------------------
.include benches/electrode.spice

* Newton fails on the 100 GOhm node N and on the floating top plates of the gap state, and the
* transient fallback leaves N with a wrong charge. A 1 MOhm divider behind 1e15 H fixes the DC point and
* vanishes above 1 mHz, and rshunt gives every floating node a 1 TOhm path.
.options rshunt=1e12

* supplies
Vdda      vdda      0  {vdd}
Vddd       vddd        0  {vddd}
Vrange_hi  range_high  0  {vddd}
Vrange_lo  range_low   0  0
Vref_src  vref_src  0  {vdd/2}

* ===================================================================================================
* p1_full_short
* ===================================================================================================
Rvref_p1_full_short  vref_src  vref_p1_full_short  100
Cvref_p1_full_short  vref_p1_full_short  0  100p
Rvin_p1_full_short  vref_src  vin_p1_full_short  1k
Ichip_p1_full_short  vdda  ibias_p1_full_short  5u
Rchip_p1_full_short  vdda  ibias_p1_full_short  100meg
Cchip_p1_full_short  vdda  ibias_p1_full_short  1p
Xbias_p1_full_short  ibias_p1_full_short  range_high  nc_inbuf_p1_full_short  ib_p1_full_short  nc_guard_p1_full_short  nc_rbk_p1_full_short  vdda  vddd  0  gs_bias
Xamp_p1_full_short  elec_p1_full_short  n_p1_full_short  out_p1_full_short  ib_p1_full_short  vdda  0  gs_hamp
Vtian_p1_full_short  vo_p1_full_short  out_p1_full_short  dc 0 ac 0
Itian_p1_full_short  0  vo_p1_full_short  dc 0 ac 0
Xquad_p1_full_short  vin_p1_full_short  vref_p1_full_short  n_p1_full_short  elec_p1_full_short  vo_p1_full_short  vdda  0  0  vdda  vdda  0  gs_scquad
Rnref_p1_full_short  n_p1_full_short  vref_p1_full_short  100g
Rnvo_p1_full_short  n_p1_full_short  vo_p1_full_short  100g
Ldcref_p1_full_short  n_p1_full_short  dcref_p1_full_short  1e15
Rdcref_p1_full_short  dcref_p1_full_short  vref_p1_full_short  1meg
Ldcvo_p1_full_short  n_p1_full_short  dcvo_p1_full_short  1e15
Rdcvo_p1_full_short  dcvo_p1_full_short  vo_p1_full_short  1meg
Cw_n_p1_full_short  n_p1_full_short  0  10f
Cw_elec_p1_full_short  elec_p1_full_short  0  10f
Cw_vo_p1_full_short  vo_p1_full_short  0  10f
Velec_p1_full_short  elec_p1_full_short  vref_p1_full_short  0

* ===================================================================================================
* p1_full_cell
* ===================================================================================================
Rvref_p1_full_cell  vref_src  vref_p1_full_cell  100
Cvref_p1_full_cell  vref_p1_full_cell  0  100p
Rvin_p1_full_cell  vref_src  vin_p1_full_cell  1k
Ichip_p1_full_cell  vdda  ibias_p1_full_cell  5u
Rchip_p1_full_cell  vdda  ibias_p1_full_cell  100meg
Cchip_p1_full_cell  vdda  ibias_p1_full_cell  1p
Xbias_p1_full_cell  ibias_p1_full_cell  range_high  nc_inbuf_p1_full_cell  ib_p1_full_cell  nc_guard_p1_full_cell  nc_rbk_p1_full_cell  vdda  vddd  0  gs_bias
Xamp_p1_full_cell  elec_p1_full_cell  n_p1_full_cell  out_p1_full_cell  ib_p1_full_cell  vdda  0  gs_hamp
Vtian_p1_full_cell  vo_p1_full_cell  out_p1_full_cell  dc 0 ac 0
Itian_p1_full_cell  0  vo_p1_full_cell  dc 0 ac 0
Xquad_p1_full_cell  vin_p1_full_cell  vref_p1_full_cell  n_p1_full_cell  elec_p1_full_cell  vo_p1_full_cell  vdda  0  0  vdda  vdda  0  gs_scquad
Rnref_p1_full_cell  n_p1_full_cell  vref_p1_full_cell  100g
Rnvo_p1_full_cell  n_p1_full_cell  vo_p1_full_cell  100g
Ldcref_p1_full_cell  n_p1_full_cell  dcref_p1_full_cell  1e15
Rdcref_p1_full_cell  dcref_p1_full_cell  vref_p1_full_cell  1meg
Ldcvo_p1_full_cell  n_p1_full_cell  dcvo_p1_full_cell  1e15
Rdcvo_p1_full_cell  dcvo_p1_full_cell  vo_p1_full_cell  1meg
Cw_n_p1_full_cell  n_p1_full_cell  0  10f
Cw_elec_p1_full_cell  elec_p1_full_cell  0  10f
Cw_vo_p1_full_cell  vo_p1_full_cell  0  10f
Xel_p1_full_cell  elec_p1_full_cell  vref_src  guard_p1_full_cell  0  electrode
Rguard_p1_full_cell  guard_p1_full_cell  vref_src  1k

* ===================================================================================================
* p1_quarter_short
* ===================================================================================================
Rvref_p1_quarter_short  vref_src  vref_p1_quarter_short  100
Cvref_p1_quarter_short  vref_p1_quarter_short  0  100p
Rvin_p1_quarter_short  vref_src  vin_p1_quarter_short  1k
Ichip_p1_quarter_short  vdda  ibias_p1_quarter_short  5u
Rchip_p1_quarter_short  vdda  ibias_p1_quarter_short  100meg
Cchip_p1_quarter_short  vdda  ibias_p1_quarter_short  1p
Xbias_p1_quarter_short  ibias_p1_quarter_short  range_low  nc_inbuf_p1_quarter_short  ib_p1_quarter_short  nc_guard_p1_quarter_short  nc_rbk_p1_quarter_short  vdda  vddd  0  gs_bias
Xamp_p1_quarter_short  elec_p1_quarter_short  n_p1_quarter_short  out_p1_quarter_short  ib_p1_quarter_short  vdda  0  gs_hamp
Vtian_p1_quarter_short  vo_p1_quarter_short  out_p1_quarter_short  dc 0 ac 0
Itian_p1_quarter_short  0  vo_p1_quarter_short  dc 0 ac 0
Xquad_p1_quarter_short  vin_p1_quarter_short  vref_p1_quarter_short  n_p1_quarter_short  elec_p1_quarter_short  vo_p1_quarter_short  vdda  0  0  vdda  vdda  0  gs_scquad
Rnref_p1_quarter_short  n_p1_quarter_short  vref_p1_quarter_short  100g
Rnvo_p1_quarter_short  n_p1_quarter_short  vo_p1_quarter_short  100g
Ldcref_p1_quarter_short  n_p1_quarter_short  dcref_p1_quarter_short  1e15
Rdcref_p1_quarter_short  dcref_p1_quarter_short  vref_p1_quarter_short  1meg
Ldcvo_p1_quarter_short  n_p1_quarter_short  dcvo_p1_quarter_short  1e15
Rdcvo_p1_quarter_short  dcvo_p1_quarter_short  vo_p1_quarter_short  1meg
Cw_n_p1_quarter_short  n_p1_quarter_short  0  10f
Cw_elec_p1_quarter_short  elec_p1_quarter_short  0  10f
Cw_vo_p1_quarter_short  vo_p1_quarter_short  0  10f
Velec_p1_quarter_short  elec_p1_quarter_short  vref_p1_quarter_short  0

* ===================================================================================================
* p1_quarter_cell
* ===================================================================================================
Rvref_p1_quarter_cell  vref_src  vref_p1_quarter_cell  100
Cvref_p1_quarter_cell  vref_p1_quarter_cell  0  100p
Rvin_p1_quarter_cell  vref_src  vin_p1_quarter_cell  1k
Ichip_p1_quarter_cell  vdda  ibias_p1_quarter_cell  5u
Rchip_p1_quarter_cell  vdda  ibias_p1_quarter_cell  100meg
Cchip_p1_quarter_cell  vdda  ibias_p1_quarter_cell  1p
Xbias_p1_quarter_cell  ibias_p1_quarter_cell  range_low  nc_inbuf_p1_quarter_cell  ib_p1_quarter_cell  nc_guard_p1_quarter_cell  nc_rbk_p1_quarter_cell  vdda  vddd  0  gs_bias
Xamp_p1_quarter_cell  elec_p1_quarter_cell  n_p1_quarter_cell  out_p1_quarter_cell  ib_p1_quarter_cell  vdda  0  gs_hamp
Vtian_p1_quarter_cell  vo_p1_quarter_cell  out_p1_quarter_cell  dc 0 ac 0
Itian_p1_quarter_cell  0  vo_p1_quarter_cell  dc 0 ac 0
Xquad_p1_quarter_cell  vin_p1_quarter_cell  vref_p1_quarter_cell  n_p1_quarter_cell  elec_p1_quarter_cell  vo_p1_quarter_cell  vdda  0  0  vdda  vdda  0  gs_scquad
Rnref_p1_quarter_cell  n_p1_quarter_cell  vref_p1_quarter_cell  100g
Rnvo_p1_quarter_cell  n_p1_quarter_cell  vo_p1_quarter_cell  100g
Ldcref_p1_quarter_cell  n_p1_quarter_cell  dcref_p1_quarter_cell  1e15
Rdcref_p1_quarter_cell  dcref_p1_quarter_cell  vref_p1_quarter_cell  1meg
Ldcvo_p1_quarter_cell  n_p1_quarter_cell  dcvo_p1_quarter_cell  1e15
Rdcvo_p1_quarter_cell  dcvo_p1_quarter_cell  vo_p1_quarter_cell  1meg
Cw_n_p1_quarter_cell  n_p1_quarter_cell  0  10f
Cw_elec_p1_quarter_cell  elec_p1_quarter_cell  0  10f
Cw_vo_p1_quarter_cell  vo_p1_quarter_cell  0  10f
Xel_p1_quarter_cell  elec_p1_quarter_cell  vref_src  guard_p1_quarter_cell  0  electrode
Rguard_p1_quarter_cell  guard_p1_quarter_cell  vref_src  1k

* ===================================================================================================
* p2_full_short
* ===================================================================================================
Rvref_p2_full_short  vref_src  vref_p2_full_short  100
Cvref_p2_full_short  vref_p2_full_short  0  100p
Rvin_p2_full_short  vref_src  vin_p2_full_short  1k
Ichip_p2_full_short  vdda  ibias_p2_full_short  5u
Rchip_p2_full_short  vdda  ibias_p2_full_short  100meg
Cchip_p2_full_short  vdda  ibias_p2_full_short  1p
Xbias_p2_full_short  ibias_p2_full_short  range_high  nc_inbuf_p2_full_short  ib_p2_full_short  nc_guard_p2_full_short  nc_rbk_p2_full_short  vdda  vddd  0  gs_bias
Xamp_p2_full_short  elec_p2_full_short  n_p2_full_short  out_p2_full_short  ib_p2_full_short  vdda  0  gs_hamp
Vtian_p2_full_short  vo_p2_full_short  out_p2_full_short  dc 0 ac 0
Itian_p2_full_short  0  vo_p2_full_short  dc 0 ac 0
Xquad_p2_full_short  vin_p2_full_short  vref_p2_full_short  n_p2_full_short  elec_p2_full_short  vo_p2_full_short  0  vdda  vdda  0  vdda  0  gs_scquad
Rnref_p2_full_short  n_p2_full_short  vref_p2_full_short  100g
Rnvo_p2_full_short  n_p2_full_short  vo_p2_full_short  100g
Ldcref_p2_full_short  n_p2_full_short  dcref_p2_full_short  1e15
Rdcref_p2_full_short  dcref_p2_full_short  vref_p2_full_short  1meg
Ldcvo_p2_full_short  n_p2_full_short  dcvo_p2_full_short  1e15
Rdcvo_p2_full_short  dcvo_p2_full_short  vo_p2_full_short  1meg
Cw_n_p2_full_short  n_p2_full_short  0  10f
Cw_elec_p2_full_short  elec_p2_full_short  0  10f
Cw_vo_p2_full_short  vo_p2_full_short  0  10f
Velec_p2_full_short  elec_p2_full_short  vref_p2_full_short  0

* ===================================================================================================
* p2_full_cell
* ===================================================================================================
Rvref_p2_full_cell  vref_src  vref_p2_full_cell  100
Cvref_p2_full_cell  vref_p2_full_cell  0  100p
Rvin_p2_full_cell  vref_src  vin_p2_full_cell  1k
Ichip_p2_full_cell  vdda  ibias_p2_full_cell  5u
Rchip_p2_full_cell  vdda  ibias_p2_full_cell  100meg
Cchip_p2_full_cell  vdda  ibias_p2_full_cell  1p
Xbias_p2_full_cell  ibias_p2_full_cell  range_high  nc_inbuf_p2_full_cell  ib_p2_full_cell  nc_guard_p2_full_cell  nc_rbk_p2_full_cell  vdda  vddd  0  gs_bias
Xamp_p2_full_cell  elec_p2_full_cell  n_p2_full_cell  out_p2_full_cell  ib_p2_full_cell  vdda  0  gs_hamp
Vtian_p2_full_cell  vo_p2_full_cell  out_p2_full_cell  dc 0 ac 0
Itian_p2_full_cell  0  vo_p2_full_cell  dc 0 ac 0
Xquad_p2_full_cell  vin_p2_full_cell  vref_p2_full_cell  n_p2_full_cell  elec_p2_full_cell  vo_p2_full_cell  0  vdda  vdda  0  vdda  0  gs_scquad
Rnref_p2_full_cell  n_p2_full_cell  vref_p2_full_cell  100g
Rnvo_p2_full_cell  n_p2_full_cell  vo_p2_full_cell  100g
Ldcref_p2_full_cell  n_p2_full_cell  dcref_p2_full_cell  1e15
Rdcref_p2_full_cell  dcref_p2_full_cell  vref_p2_full_cell  1meg
Ldcvo_p2_full_cell  n_p2_full_cell  dcvo_p2_full_cell  1e15
Rdcvo_p2_full_cell  dcvo_p2_full_cell  vo_p2_full_cell  1meg
Cw_n_p2_full_cell  n_p2_full_cell  0  10f
Cw_elec_p2_full_cell  elec_p2_full_cell  0  10f
Cw_vo_p2_full_cell  vo_p2_full_cell  0  10f
Xel_p2_full_cell  elec_p2_full_cell  vref_src  guard_p2_full_cell  0  electrode
Rguard_p2_full_cell  guard_p2_full_cell  vref_src  1k

* ===================================================================================================
* p2_quarter_short
* ===================================================================================================
Rvref_p2_quarter_short  vref_src  vref_p2_quarter_short  100
Cvref_p2_quarter_short  vref_p2_quarter_short  0  100p
Rvin_p2_quarter_short  vref_src  vin_p2_quarter_short  1k
Ichip_p2_quarter_short  vdda  ibias_p2_quarter_short  5u
Rchip_p2_quarter_short  vdda  ibias_p2_quarter_short  100meg
Cchip_p2_quarter_short  vdda  ibias_p2_quarter_short  1p
Xbias_p2_quarter_short  ibias_p2_quarter_short  range_low  nc_inbuf_p2_quarter_short  ib_p2_quarter_short  nc_guard_p2_quarter_short  nc_rbk_p2_quarter_short  vdda  vddd  0  gs_bias
Xamp_p2_quarter_short  elec_p2_quarter_short  n_p2_quarter_short  out_p2_quarter_short  ib_p2_quarter_short  vdda  0  gs_hamp
Vtian_p2_quarter_short  vo_p2_quarter_short  out_p2_quarter_short  dc 0 ac 0
Itian_p2_quarter_short  0  vo_p2_quarter_short  dc 0 ac 0
Xquad_p2_quarter_short  vin_p2_quarter_short  vref_p2_quarter_short  n_p2_quarter_short  elec_p2_quarter_short  vo_p2_quarter_short  0  vdda  vdda  0  vdda  0  gs_scquad
Rnref_p2_quarter_short  n_p2_quarter_short  vref_p2_quarter_short  100g
Rnvo_p2_quarter_short  n_p2_quarter_short  vo_p2_quarter_short  100g
Ldcref_p2_quarter_short  n_p2_quarter_short  dcref_p2_quarter_short  1e15
Rdcref_p2_quarter_short  dcref_p2_quarter_short  vref_p2_quarter_short  1meg
Ldcvo_p2_quarter_short  n_p2_quarter_short  dcvo_p2_quarter_short  1e15
Rdcvo_p2_quarter_short  dcvo_p2_quarter_short  vo_p2_quarter_short  1meg
Cw_n_p2_quarter_short  n_p2_quarter_short  0  10f
Cw_elec_p2_quarter_short  elec_p2_quarter_short  0  10f
Cw_vo_p2_quarter_short  vo_p2_quarter_short  0  10f
Velec_p2_quarter_short  elec_p2_quarter_short  vref_p2_quarter_short  0

* ===================================================================================================
* p2_quarter_cell
* ===================================================================================================
Rvref_p2_quarter_cell  vref_src  vref_p2_quarter_cell  100
Cvref_p2_quarter_cell  vref_p2_quarter_cell  0  100p
Rvin_p2_quarter_cell  vref_src  vin_p2_quarter_cell  1k
Ichip_p2_quarter_cell  vdda  ibias_p2_quarter_cell  5u
Rchip_p2_quarter_cell  vdda  ibias_p2_quarter_cell  100meg
Cchip_p2_quarter_cell  vdda  ibias_p2_quarter_cell  1p
Xbias_p2_quarter_cell  ibias_p2_quarter_cell  range_low  nc_inbuf_p2_quarter_cell  ib_p2_quarter_cell  nc_guard_p2_quarter_cell  nc_rbk_p2_quarter_cell  vdda  vddd  0  gs_bias
Xamp_p2_quarter_cell  elec_p2_quarter_cell  n_p2_quarter_cell  out_p2_quarter_cell  ib_p2_quarter_cell  vdda  0  gs_hamp
Vtian_p2_quarter_cell  vo_p2_quarter_cell  out_p2_quarter_cell  dc 0 ac 0
Itian_p2_quarter_cell  0  vo_p2_quarter_cell  dc 0 ac 0
Xquad_p2_quarter_cell  vin_p2_quarter_cell  vref_p2_quarter_cell  n_p2_quarter_cell  elec_p2_quarter_cell  vo_p2_quarter_cell  0  vdda  vdda  0  vdda  0  gs_scquad
Rnref_p2_quarter_cell  n_p2_quarter_cell  vref_p2_quarter_cell  100g
Rnvo_p2_quarter_cell  n_p2_quarter_cell  vo_p2_quarter_cell  100g
Ldcref_p2_quarter_cell  n_p2_quarter_cell  dcref_p2_quarter_cell  1e15
Rdcref_p2_quarter_cell  dcref_p2_quarter_cell  vref_p2_quarter_cell  1meg
Ldcvo_p2_quarter_cell  n_p2_quarter_cell  dcvo_p2_quarter_cell  1e15
Rdcvo_p2_quarter_cell  dcvo_p2_quarter_cell  vo_p2_quarter_cell  1meg
Cw_n_p2_quarter_cell  n_p2_quarter_cell  0  10f
Cw_elec_p2_quarter_cell  elec_p2_quarter_cell  0  10f
Cw_vo_p2_quarter_cell  vo_p2_quarter_cell  0  10f
Xel_p2_quarter_cell  elec_p2_quarter_cell  vref_src  guard_p2_quarter_cell  0  electrode
Rguard_p2_quarter_cell  guard_p2_quarter_cell  vref_src  1k

* ===================================================================================================
* gap_full_short
* ===================================================================================================
Rvref_gap_full_short  vref_src  vref_gap_full_short  100
Cvref_gap_full_short  vref_gap_full_short  0  100p
Rvin_gap_full_short  vref_src  vin_gap_full_short  1k
Ichip_gap_full_short  vdda  ibias_gap_full_short  5u
Rchip_gap_full_short  vdda  ibias_gap_full_short  100meg
Cchip_gap_full_short  vdda  ibias_gap_full_short  1p
Xbias_gap_full_short  ibias_gap_full_short  range_high  nc_inbuf_gap_full_short  ib_gap_full_short  nc_guard_gap_full_short  nc_rbk_gap_full_short  vdda  vddd  0  gs_bias
Xamp_gap_full_short  elec_gap_full_short  n_gap_full_short  out_gap_full_short  ib_gap_full_short  vdda  0  gs_hamp
Vtian_gap_full_short  vo_gap_full_short  out_gap_full_short  dc 0 ac 0
Itian_gap_full_short  0  vo_gap_full_short  dc 0 ac 0
Xquad_gap_full_short  vin_gap_full_short  vref_gap_full_short  n_gap_full_short  elec_gap_full_short  vo_gap_full_short  0  vdda  0  vdda  vdda  0  gs_scquad
Rnref_gap_full_short  n_gap_full_short  vref_gap_full_short  100g
Rnvo_gap_full_short  n_gap_full_short  vo_gap_full_short  100g
Ldcref_gap_full_short  n_gap_full_short  dcref_gap_full_short  1e15
Rdcref_gap_full_short  dcref_gap_full_short  vref_gap_full_short  1meg
Ldcvo_gap_full_short  n_gap_full_short  dcvo_gap_full_short  1e15
Rdcvo_gap_full_short  dcvo_gap_full_short  vo_gap_full_short  1meg
Cw_n_gap_full_short  n_gap_full_short  0  10f
Cw_elec_gap_full_short  elec_gap_full_short  0  10f
Cw_vo_gap_full_short  vo_gap_full_short  0  10f
Velec_gap_full_short  elec_gap_full_short  vref_gap_full_short  0

* ===================================================================================================
* gap_full_cell
* ===================================================================================================
Rvref_gap_full_cell  vref_src  vref_gap_full_cell  100
Cvref_gap_full_cell  vref_gap_full_cell  0  100p
Rvin_gap_full_cell  vref_src  vin_gap_full_cell  1k
Ichip_gap_full_cell  vdda  ibias_gap_full_cell  5u
Rchip_gap_full_cell  vdda  ibias_gap_full_cell  100meg
Cchip_gap_full_cell  vdda  ibias_gap_full_cell  1p
Xbias_gap_full_cell  ibias_gap_full_cell  range_high  nc_inbuf_gap_full_cell  ib_gap_full_cell  nc_guard_gap_full_cell  nc_rbk_gap_full_cell  vdda  vddd  0  gs_bias
Xamp_gap_full_cell  elec_gap_full_cell  n_gap_full_cell  out_gap_full_cell  ib_gap_full_cell  vdda  0  gs_hamp
Vtian_gap_full_cell  vo_gap_full_cell  out_gap_full_cell  dc 0 ac 0
Itian_gap_full_cell  0  vo_gap_full_cell  dc 0 ac 0
Xquad_gap_full_cell  vin_gap_full_cell  vref_gap_full_cell  n_gap_full_cell  elec_gap_full_cell  vo_gap_full_cell  0  vdda  0  vdda  vdda  0  gs_scquad
Rnref_gap_full_cell  n_gap_full_cell  vref_gap_full_cell  100g
Rnvo_gap_full_cell  n_gap_full_cell  vo_gap_full_cell  100g
Ldcref_gap_full_cell  n_gap_full_cell  dcref_gap_full_cell  1e15
Rdcref_gap_full_cell  dcref_gap_full_cell  vref_gap_full_cell  1meg
Ldcvo_gap_full_cell  n_gap_full_cell  dcvo_gap_full_cell  1e15
Rdcvo_gap_full_cell  dcvo_gap_full_cell  vo_gap_full_cell  1meg
Cw_n_gap_full_cell  n_gap_full_cell  0  10f
Cw_elec_gap_full_cell  elec_gap_full_cell  0  10f
Cw_vo_gap_full_cell  vo_gap_full_cell  0  10f
Xel_gap_full_cell  elec_gap_full_cell  vref_src  guard_gap_full_cell  0  electrode
Rguard_gap_full_cell  guard_gap_full_cell  vref_src  1k

* ===================================================================================================
* gap_quarter_short
* ===================================================================================================
Rvref_gap_quarter_short  vref_src  vref_gap_quarter_short  100
Cvref_gap_quarter_short  vref_gap_quarter_short  0  100p
Rvin_gap_quarter_short  vref_src  vin_gap_quarter_short  1k
Ichip_gap_quarter_short  vdda  ibias_gap_quarter_short  5u
Rchip_gap_quarter_short  vdda  ibias_gap_quarter_short  100meg
Cchip_gap_quarter_short  vdda  ibias_gap_quarter_short  1p
Xbias_gap_quarter_short  ibias_gap_quarter_short  range_low  nc_inbuf_gap_quarter_short  ib_gap_quarter_short  nc_guard_gap_quarter_short  nc_rbk_gap_quarter_short  vdda  vddd  0  gs_bias
Xamp_gap_quarter_short  elec_gap_quarter_short  n_gap_quarter_short  out_gap_quarter_short  ib_gap_quarter_short  vdda  0  gs_hamp
Vtian_gap_quarter_short  vo_gap_quarter_short  out_gap_quarter_short  dc 0 ac 0
Itian_gap_quarter_short  0  vo_gap_quarter_short  dc 0 ac 0
Xquad_gap_quarter_short  vin_gap_quarter_short  vref_gap_quarter_short  n_gap_quarter_short  elec_gap_quarter_short  vo_gap_quarter_short  0  vdda  0  vdda  vdda  0  gs_scquad
Rnref_gap_quarter_short  n_gap_quarter_short  vref_gap_quarter_short  100g
Rnvo_gap_quarter_short  n_gap_quarter_short  vo_gap_quarter_short  100g
Ldcref_gap_quarter_short  n_gap_quarter_short  dcref_gap_quarter_short  1e15
Rdcref_gap_quarter_short  dcref_gap_quarter_short  vref_gap_quarter_short  1meg
Ldcvo_gap_quarter_short  n_gap_quarter_short  dcvo_gap_quarter_short  1e15
Rdcvo_gap_quarter_short  dcvo_gap_quarter_short  vo_gap_quarter_short  1meg
Cw_n_gap_quarter_short  n_gap_quarter_short  0  10f
Cw_elec_gap_quarter_short  elec_gap_quarter_short  0  10f
Cw_vo_gap_quarter_short  vo_gap_quarter_short  0  10f
Velec_gap_quarter_short  elec_gap_quarter_short  vref_gap_quarter_short  0

* ===================================================================================================
* gap_quarter_cell
* ===================================================================================================
Rvref_gap_quarter_cell  vref_src  vref_gap_quarter_cell  100
Cvref_gap_quarter_cell  vref_gap_quarter_cell  0  100p
Rvin_gap_quarter_cell  vref_src  vin_gap_quarter_cell  1k
Ichip_gap_quarter_cell  vdda  ibias_gap_quarter_cell  5u
Rchip_gap_quarter_cell  vdda  ibias_gap_quarter_cell  100meg
Cchip_gap_quarter_cell  vdda  ibias_gap_quarter_cell  1p
Xbias_gap_quarter_cell  ibias_gap_quarter_cell  range_low  nc_inbuf_gap_quarter_cell  ib_gap_quarter_cell  nc_guard_gap_quarter_cell  nc_rbk_gap_quarter_cell  vdda  vddd  0  gs_bias
Xamp_gap_quarter_cell  elec_gap_quarter_cell  n_gap_quarter_cell  out_gap_quarter_cell  ib_gap_quarter_cell  vdda  0  gs_hamp
Vtian_gap_quarter_cell  vo_gap_quarter_cell  out_gap_quarter_cell  dc 0 ac 0
Itian_gap_quarter_cell  0  vo_gap_quarter_cell  dc 0 ac 0
Xquad_gap_quarter_cell  vin_gap_quarter_cell  vref_gap_quarter_cell  n_gap_quarter_cell  elec_gap_quarter_cell  vo_gap_quarter_cell  0  vdda  0  vdda  vdda  0  gs_scquad
Rnref_gap_quarter_cell  n_gap_quarter_cell  vref_gap_quarter_cell  100g
Rnvo_gap_quarter_cell  n_gap_quarter_cell  vo_gap_quarter_cell  100g
Ldcref_gap_quarter_cell  n_gap_quarter_cell  dcref_gap_quarter_cell  1e15
Rdcref_gap_quarter_cell  dcref_gap_quarter_cell  vref_gap_quarter_cell  1meg
Ldcvo_gap_quarter_cell  n_gap_quarter_cell  dcvo_gap_quarter_cell  1e15
Rdcvo_gap_quarter_cell  dcvo_gap_quarter_cell  vo_gap_quarter_cell  1meg
Cw_n_gap_quarter_cell  n_gap_quarter_cell  0  10f
Cw_elec_gap_quarter_cell  elec_gap_quarter_cell  0  10f
Cw_vo_gap_quarter_cell  vo_gap_quarter_cell  0  10f
Xel_gap_quarter_cell  elec_gap_quarter_cell  vref_src  guard_gap_quarter_cell  0  electrode
Rguard_gap_quarter_cell  guard_gap_quarter_cell  vref_src  1k

.control
save v(vo_p1_full_short) vtian_p1_full_short#branch v(vo_p1_full_cell) vtian_p1_full_cell#branch v(vo_p1_quarter_short) vtian_p1_quarter_short#branch v(vo_p1_quarter_cell) vtian_p1_quarter_cell#branch v(vo_p2_full_short) vtian_p2_full_short#branch v(vo_p2_full_cell) vtian_p2_full_cell#branch v(vo_p2_quarter_short) vtian_p2_quarter_short#branch v(vo_p2_quarter_cell) vtian_p2_quarter_cell#branch v(vo_gap_full_short) vtian_gap_full_short#branch v(vo_gap_full_cell) vtian_gap_full_cell#branch v(vo_gap_quarter_short) vtian_gap_quarter_short#branch v(vo_gap_quarter_cell) vtian_gap_quarter_cell#branch

* run 1, voltage injection
alter @vtian_p1_full_short[acmag] = 1
alter @vtian_p1_full_cell[acmag] = 1
alter @vtian_p1_quarter_short[acmag] = 1
alter @vtian_p1_quarter_cell[acmag] = 1
alter @vtian_p2_full_short[acmag] = 1
alter @vtian_p2_full_cell[acmag] = 1
alter @vtian_p2_quarter_short[acmag] = 1
alter @vtian_p2_quarter_cell[acmag] = 1
alter @vtian_gap_full_short[acmag] = 1
alter @vtian_gap_full_cell[acmag] = 1
alter @vtian_gap_quarter_short[acmag] = 1
alter @vtian_gap_quarter_cell[acmag] = 1
ac dec 20 1 10g
let v1_p1_full_short = v(vo_p1_full_short)
let i1_p1_full_short = i(vtian_p1_full_short)
let v1_p1_full_cell = v(vo_p1_full_cell)
let i1_p1_full_cell = i(vtian_p1_full_cell)
let v1_p1_quarter_short = v(vo_p1_quarter_short)
let i1_p1_quarter_short = i(vtian_p1_quarter_short)
let v1_p1_quarter_cell = v(vo_p1_quarter_cell)
let i1_p1_quarter_cell = i(vtian_p1_quarter_cell)
let v1_p2_full_short = v(vo_p2_full_short)
let i1_p2_full_short = i(vtian_p2_full_short)
let v1_p2_full_cell = v(vo_p2_full_cell)
let i1_p2_full_cell = i(vtian_p2_full_cell)
let v1_p2_quarter_short = v(vo_p2_quarter_short)
let i1_p2_quarter_short = i(vtian_p2_quarter_short)
let v1_p2_quarter_cell = v(vo_p2_quarter_cell)
let i1_p2_quarter_cell = i(vtian_p2_quarter_cell)
let v1_gap_full_short = v(vo_gap_full_short)
let i1_gap_full_short = i(vtian_gap_full_short)
let v1_gap_full_cell = v(vo_gap_full_cell)
let i1_gap_full_cell = i(vtian_gap_full_cell)
let v1_gap_quarter_short = v(vo_gap_quarter_short)
let i1_gap_quarter_short = i(vtian_gap_quarter_short)
let v1_gap_quarter_cell = v(vo_gap_quarter_cell)
let i1_gap_quarter_cell = i(vtian_gap_quarter_cell)

* run 2, current injection
alter @vtian_p1_full_short[acmag] = 0
alter @itian_p1_full_short[acmag] = 1
alter @vtian_p1_full_cell[acmag] = 0
alter @itian_p1_full_cell[acmag] = 1
alter @vtian_p1_quarter_short[acmag] = 0
alter @itian_p1_quarter_short[acmag] = 1
alter @vtian_p1_quarter_cell[acmag] = 0
alter @itian_p1_quarter_cell[acmag] = 1
alter @vtian_p2_full_short[acmag] = 0
alter @itian_p2_full_short[acmag] = 1
alter @vtian_p2_full_cell[acmag] = 0
alter @itian_p2_full_cell[acmag] = 1
alter @vtian_p2_quarter_short[acmag] = 0
alter @itian_p2_quarter_short[acmag] = 1
alter @vtian_p2_quarter_cell[acmag] = 0
alter @itian_p2_quarter_cell[acmag] = 1
alter @vtian_gap_full_short[acmag] = 0
alter @itian_gap_full_short[acmag] = 1
alter @vtian_gap_full_cell[acmag] = 0
alter @itian_gap_full_cell[acmag] = 1
alter @vtian_gap_quarter_short[acmag] = 0
alter @itian_gap_quarter_short[acmag] = 1
alter @vtian_gap_quarter_cell[acmag] = 0
alter @itian_gap_quarter_cell[acmag] = 1
ac dec 20 1 10g
let v2_p1_full_short = v(vo_p1_full_short)
let i2_p1_full_short = i(vtian_p1_full_short)
wrdata tian_p1_full_short.txt ac1.v1_p1_full_short ac1.i1_p1_full_short v2_p1_full_short i2_p1_full_short
let v2_p1_full_cell = v(vo_p1_full_cell)
let i2_p1_full_cell = i(vtian_p1_full_cell)
wrdata tian_p1_full_cell.txt ac1.v1_p1_full_cell ac1.i1_p1_full_cell v2_p1_full_cell i2_p1_full_cell
let v2_p1_quarter_short = v(vo_p1_quarter_short)
let i2_p1_quarter_short = i(vtian_p1_quarter_short)
wrdata tian_p1_quarter_short.txt ac1.v1_p1_quarter_short ac1.i1_p1_quarter_short v2_p1_quarter_short i2_p1_quarter_short
let v2_p1_quarter_cell = v(vo_p1_quarter_cell)
let i2_p1_quarter_cell = i(vtian_p1_quarter_cell)
wrdata tian_p1_quarter_cell.txt ac1.v1_p1_quarter_cell ac1.i1_p1_quarter_cell v2_p1_quarter_cell i2_p1_quarter_cell
let v2_p2_full_short = v(vo_p2_full_short)
let i2_p2_full_short = i(vtian_p2_full_short)
wrdata tian_p2_full_short.txt ac1.v1_p2_full_short ac1.i1_p2_full_short v2_p2_full_short i2_p2_full_short
let v2_p2_full_cell = v(vo_p2_full_cell)
let i2_p2_full_cell = i(vtian_p2_full_cell)
wrdata tian_p2_full_cell.txt ac1.v1_p2_full_cell ac1.i1_p2_full_cell v2_p2_full_cell i2_p2_full_cell
let v2_p2_quarter_short = v(vo_p2_quarter_short)
let i2_p2_quarter_short = i(vtian_p2_quarter_short)
wrdata tian_p2_quarter_short.txt ac1.v1_p2_quarter_short ac1.i1_p2_quarter_short v2_p2_quarter_short i2_p2_quarter_short
let v2_p2_quarter_cell = v(vo_p2_quarter_cell)
let i2_p2_quarter_cell = i(vtian_p2_quarter_cell)
wrdata tian_p2_quarter_cell.txt ac1.v1_p2_quarter_cell ac1.i1_p2_quarter_cell v2_p2_quarter_cell i2_p2_quarter_cell
let v2_gap_full_short = v(vo_gap_full_short)
let i2_gap_full_short = i(vtian_gap_full_short)
wrdata tian_gap_full_short.txt ac1.v1_gap_full_short ac1.i1_gap_full_short v2_gap_full_short i2_gap_full_short
let v2_gap_full_cell = v(vo_gap_full_cell)
let i2_gap_full_cell = i(vtian_gap_full_cell)
wrdata tian_gap_full_cell.txt ac1.v1_gap_full_cell ac1.i1_gap_full_cell v2_gap_full_cell i2_gap_full_cell
let v2_gap_quarter_short = v(vo_gap_quarter_short)
let i2_gap_quarter_short = i(vtian_gap_quarter_short)
wrdata tian_gap_quarter_short.txt ac1.v1_gap_quarter_short ac1.i1_gap_quarter_short v2_gap_quarter_short i2_gap_quarter_short
let v2_gap_quarter_cell = v(vo_gap_quarter_cell)
let i2_gap_quarter_cell = i(vtian_gap_quarter_cell)
wrdata tian_gap_quarter_cell.txt ac1.v1_gap_quarter_cell ac1.i1_gap_quarter_cell v2_gap_quarter_cell i2_gap_quarter_cell
.endc
.end
