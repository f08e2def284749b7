* hamp_ac: Howland loop gain of gs_hamp from a Tian probe, 20 cases
* ---------------------------------------------------------------------------------------------------
* hamp_ac.spice   Howland amplifier loop gain, Tian probe
* ---------------------------------------------------------------------------------------------------
.include benches/electrode.spice
.include benches/howland_case.spice

* Newton fails on the 100 GOhm node N and on the floating top plates of the gap state, and the
* transient fallback leaves N with a wrong charge. A 1 MOhm divider behind 1e15 H fixes the DC point and
* vanishes above 1 mHz, and rshunt gives every floating node a 1 TOhm path. Newton from the initial
* guess never converges here, so noopiter goes straight to gmin stepping, which gives the same point
* (every phase margin equal to 0.01 deg at tt and 0 C) in 18 % less time (design note 36).
.options rshunt=1e12 noopiter


* supplies
Vdda       vdda        0  {vdd}
Vddd       vddd        0  {vddd}
Vrange_hi  range_full  0  {vddd}
Vrange_lo  range_quarter 0  0
Vref_src   vref_src    0  {vdd/2}

* ===================================================================================================
* cases: switch state (P1, P2, gap, EN-low park with A and B in P1 or P2), bias level, load
* ===================================================================================================
* Gate lines in the order P1 P1B P2 P2B PC1 PC1B PC2 PC2B PD1 PD1B PD2 PD2B.

Xp1_full_short vdda vddd range_full vref_src elec_p1_full_short vref_p1_full_short out_p1_full_short vo_p1_full_short
+ vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda howland_case
Vtian_p1_full_short vo_p1_full_short out_p1_full_short dc 0 ac 0
Itian_p1_full_short 0 vo_p1_full_short dc 0 ac 0
Velec_p1_full_short elec_p1_full_short vref_p1_full_short 0

Xp1_full_cell vdda vddd range_full vref_src elec_p1_full_cell vref_p1_full_cell out_p1_full_cell vo_p1_full_cell
+ vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda howland_case
Vtian_p1_full_cell vo_p1_full_cell out_p1_full_cell dc 0 ac 0
Itian_p1_full_cell 0 vo_p1_full_cell dc 0 ac 0
Xel_p1_full_cell elec_p1_full_cell vref_src guard_p1_full_cell 0 electrode
Rguard_p1_full_cell guard_p1_full_cell vref_src 1k

Xp1_quarter_short vdda vddd range_quarter vref_src elec_p1_quarter_short vref_p1_quarter_short out_p1_quarter_short vo_p1_quarter_short
+ vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda howland_case
Vtian_p1_quarter_short vo_p1_quarter_short out_p1_quarter_short dc 0 ac 0
Itian_p1_quarter_short 0 vo_p1_quarter_short dc 0 ac 0
Velec_p1_quarter_short elec_p1_quarter_short vref_p1_quarter_short 0

Xp1_quarter_cell vdda vddd range_quarter vref_src elec_p1_quarter_cell vref_p1_quarter_cell out_p1_quarter_cell vo_p1_quarter_cell
+ vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda howland_case
Vtian_p1_quarter_cell vo_p1_quarter_cell out_p1_quarter_cell dc 0 ac 0
Itian_p1_quarter_cell 0 vo_p1_quarter_cell dc 0 ac 0
Xel_p1_quarter_cell elec_p1_quarter_cell vref_src guard_p1_quarter_cell 0 electrode
Rguard_p1_quarter_cell guard_p1_quarter_cell vref_src 1k

Xp2_full_short vdda vddd range_full vref_src elec_p2_full_short vref_p2_full_short out_p2_full_short vo_p2_full_short
+ 0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0 howland_case
Vtian_p2_full_short vo_p2_full_short out_p2_full_short dc 0 ac 0
Itian_p2_full_short 0 vo_p2_full_short dc 0 ac 0
Velec_p2_full_short elec_p2_full_short vref_p2_full_short 0

Xp2_full_cell vdda vddd range_full vref_src elec_p2_full_cell vref_p2_full_cell out_p2_full_cell vo_p2_full_cell
+ 0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0 howland_case
Vtian_p2_full_cell vo_p2_full_cell out_p2_full_cell dc 0 ac 0
Itian_p2_full_cell 0 vo_p2_full_cell dc 0 ac 0
Xel_p2_full_cell elec_p2_full_cell vref_src guard_p2_full_cell 0 electrode
Rguard_p2_full_cell guard_p2_full_cell vref_src 1k

Xp2_quarter_short vdda vddd range_quarter vref_src elec_p2_quarter_short vref_p2_quarter_short out_p2_quarter_short vo_p2_quarter_short
+ 0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0 howland_case
Vtian_p2_quarter_short vo_p2_quarter_short out_p2_quarter_short dc 0 ac 0
Itian_p2_quarter_short 0 vo_p2_quarter_short dc 0 ac 0
Velec_p2_quarter_short elec_p2_quarter_short vref_p2_quarter_short 0

Xp2_quarter_cell vdda vddd range_quarter vref_src elec_p2_quarter_cell vref_p2_quarter_cell out_p2_quarter_cell vo_p2_quarter_cell
+ 0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0 howland_case
Vtian_p2_quarter_cell vo_p2_quarter_cell out_p2_quarter_cell dc 0 ac 0
Itian_p2_quarter_cell 0 vo_p2_quarter_cell dc 0 ac 0
Xel_p2_quarter_cell elec_p2_quarter_cell vref_src guard_p2_quarter_cell 0 electrode
Rguard_p2_quarter_cell guard_p2_quarter_cell vref_src 1k

Xgap_full_short vdda vddd range_full vref_src elec_gap_full_short vref_gap_full_short out_gap_full_short vo_gap_full_short
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda howland_case
Vtian_gap_full_short vo_gap_full_short out_gap_full_short dc 0 ac 0
Itian_gap_full_short 0 vo_gap_full_short dc 0 ac 0
Velec_gap_full_short elec_gap_full_short vref_gap_full_short 0

Xgap_full_cell vdda vddd range_full vref_src elec_gap_full_cell vref_gap_full_cell out_gap_full_cell vo_gap_full_cell
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda howland_case
Vtian_gap_full_cell vo_gap_full_cell out_gap_full_cell dc 0 ac 0
Itian_gap_full_cell 0 vo_gap_full_cell dc 0 ac 0
Xel_gap_full_cell elec_gap_full_cell vref_src guard_gap_full_cell 0 electrode
Rguard_gap_full_cell guard_gap_full_cell vref_src 1k

Xgap_quarter_short vdda vddd range_quarter vref_src elec_gap_quarter_short vref_gap_quarter_short out_gap_quarter_short vo_gap_quarter_short
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda howland_case
Vtian_gap_quarter_short vo_gap_quarter_short out_gap_quarter_short dc 0 ac 0
Itian_gap_quarter_short 0 vo_gap_quarter_short dc 0 ac 0
Velec_gap_quarter_short elec_gap_quarter_short vref_gap_quarter_short 0

Xgap_quarter_cell vdda vddd range_quarter vref_src elec_gap_quarter_cell vref_gap_quarter_cell out_gap_quarter_cell vo_gap_quarter_cell
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda howland_case
Vtian_gap_quarter_cell vo_gap_quarter_cell out_gap_quarter_cell dc 0 ac 0
Itian_gap_quarter_cell 0 vo_gap_quarter_cell dc 0 ac 0
Xel_gap_quarter_cell elec_gap_quarter_cell vref_src guard_gap_quarter_cell 0 electrode
Rguard_gap_quarter_cell guard_gap_quarter_cell vref_src 1k

Xpark1_full_short vdda vddd range_full vref_src elec_park1_full_short vref_park1_full_short out_park1_full_short vo_park1_full_short
+ vdda 0 0 vdda vdda 0 0 vdda 0 vdda vdda 0 howland_case
Vtian_park1_full_short vo_park1_full_short out_park1_full_short dc 0 ac 0
Itian_park1_full_short 0 vo_park1_full_short dc 0 ac 0
Velec_park1_full_short elec_park1_full_short vref_park1_full_short 0

Xpark1_full_cell vdda vddd range_full vref_src elec_park1_full_cell vref_park1_full_cell out_park1_full_cell vo_park1_full_cell
+ vdda 0 0 vdda vdda 0 0 vdda 0 vdda vdda 0 howland_case
Vtian_park1_full_cell vo_park1_full_cell out_park1_full_cell dc 0 ac 0
Itian_park1_full_cell 0 vo_park1_full_cell dc 0 ac 0
Xel_park1_full_cell elec_park1_full_cell vref_src guard_park1_full_cell 0 electrode
Rguard_park1_full_cell guard_park1_full_cell vref_src 1k

Xpark1_quarter_short vdda vddd range_quarter vref_src elec_park1_quarter_short vref_park1_quarter_short out_park1_quarter_short vo_park1_quarter_short
+ vdda 0 0 vdda vdda 0 0 vdda 0 vdda vdda 0 howland_case
Vtian_park1_quarter_short vo_park1_quarter_short out_park1_quarter_short dc 0 ac 0
Itian_park1_quarter_short 0 vo_park1_quarter_short dc 0 ac 0
Velec_park1_quarter_short elec_park1_quarter_short vref_park1_quarter_short 0

Xpark1_quarter_cell vdda vddd range_quarter vref_src elec_park1_quarter_cell vref_park1_quarter_cell out_park1_quarter_cell vo_park1_quarter_cell
+ vdda 0 0 vdda vdda 0 0 vdda 0 vdda vdda 0 howland_case
Vtian_park1_quarter_cell vo_park1_quarter_cell out_park1_quarter_cell dc 0 ac 0
Itian_park1_quarter_cell 0 vo_park1_quarter_cell dc 0 ac 0
Xel_park1_quarter_cell elec_park1_quarter_cell vref_src guard_park1_quarter_cell 0 electrode
Rguard_park1_quarter_cell guard_park1_quarter_cell vref_src 1k

Xpark2_full_short vdda vddd range_full vref_src elec_park2_full_short vref_park2_full_short out_park2_full_short vo_park2_full_short
+ 0 vdda vdda 0 vdda 0 0 vdda 0 vdda vdda 0 howland_case
Vtian_park2_full_short vo_park2_full_short out_park2_full_short dc 0 ac 0
Itian_park2_full_short 0 vo_park2_full_short dc 0 ac 0
Velec_park2_full_short elec_park2_full_short vref_park2_full_short 0

Xpark2_full_cell vdda vddd range_full vref_src elec_park2_full_cell vref_park2_full_cell out_park2_full_cell vo_park2_full_cell
+ 0 vdda vdda 0 vdda 0 0 vdda 0 vdda vdda 0 howland_case
Vtian_park2_full_cell vo_park2_full_cell out_park2_full_cell dc 0 ac 0
Itian_park2_full_cell 0 vo_park2_full_cell dc 0 ac 0
Xel_park2_full_cell elec_park2_full_cell vref_src guard_park2_full_cell 0 electrode
Rguard_park2_full_cell guard_park2_full_cell vref_src 1k

Xpark2_quarter_short vdda vddd range_quarter vref_src elec_park2_quarter_short vref_park2_quarter_short out_park2_quarter_short vo_park2_quarter_short
+ 0 vdda vdda 0 vdda 0 0 vdda 0 vdda vdda 0 howland_case
Vtian_park2_quarter_short vo_park2_quarter_short out_park2_quarter_short dc 0 ac 0
Itian_park2_quarter_short 0 vo_park2_quarter_short dc 0 ac 0
Velec_park2_quarter_short elec_park2_quarter_short vref_park2_quarter_short 0

Xpark2_quarter_cell vdda vddd range_quarter vref_src elec_park2_quarter_cell vref_park2_quarter_cell out_park2_quarter_cell vo_park2_quarter_cell
+ 0 vdda vdda 0 vdda 0 0 vdda 0 vdda vdda 0 howland_case
Vtian_park2_quarter_cell vo_park2_quarter_cell out_park2_quarter_cell dc 0 ac 0
Itian_park2_quarter_cell 0 vo_park2_quarter_cell dc 0 ac 0
Xel_park2_quarter_cell elec_park2_quarter_cell vref_src guard_park2_quarter_cell 0 electrode
Rguard_park2_quarter_cell guard_park2_quarter_cell vref_src 1k

.control
set cases = ( p1_full_short p1_full_cell p1_quarter_short p1_quarter_cell p2_full_short p2_full_cell p2_quarter_short p2_quarter_cell gap_full_short gap_full_cell gap_quarter_short gap_quarter_cell park1_full_short park1_full_cell park1_quarter_short park1_quarter_cell park2_full_short park2_full_cell park2_quarter_short park2_quarter_cell )

* run 1, voltage injection
foreach case $cases
  alter @vtian_{$case}[acmag] = 1
end
ac dec 10 1 10g
foreach case $cases
  let v1_{$case} = v(vo_{$case})
  let i1_{$case} = i(vtian_{$case})
end

* run 2, current injection
foreach case $cases
  alter @vtian_{$case}[acmag] = 0
  alter @itian_{$case}[acmag] = 1
end
ac dec 10 1 10g
foreach case $cases
  let v2_{$case} = v(vo_{$case})
  let i2_{$case} = i(vtian_{$case})
  wrdata tian_{$case}.txt ac1.v1_{$case} ac1.i1_{$case} v2_{$case} i2_{$case}
end

rusage time
.endc
.end
