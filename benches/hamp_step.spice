* hamp_step: step response of the Howland loop with ELEC shorted, every switch state and bias level
* ---------------------------------------------------------------------------------------------------
* hamp_step.spice   Howland loop step response
* ---------------------------------------------------------------------------------------------------
.include benches/howland_case.spice

* operating point as in hamp_ac, straight to gmin stepping
.options rshunt=1e12 noopiter

* supplies
Vdda       vdda          0  {vdd}
Vddd       vddd          0  {vddd}
Vrange_hi  range_full    0  {vddd}
Vrange_lo  range_quarter 0  0
Vref_src   vref_src      0  {vdd/2}

* ===================================================================================================
* cases: ELEC steps up by 10 mV at 100 ns, so VO steps by about 20 mV
* ===================================================================================================
* Gate lines in the order P1 P1B P2 P2B PC1 PC1B PC2 PC2B PD1 PD1B PD2 PD2B.

Xp1_full vdda vddd range_full vref_src elec_p1_full vref_p1_full vo_p1_full vo_p1_full
+ vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda howland_case
Velec_p1_full elec_p1_full vref_p1_full dc 0 pwl(0 0 100n 0 101n 10m)

Xp1_quarter vdda vddd range_quarter vref_src elec_p1_quarter vref_p1_quarter vo_p1_quarter vo_p1_quarter
+ vdda 0 0 vdda vdda 0 0 vdda vdda 0 0 vdda howland_case
Velec_p1_quarter elec_p1_quarter vref_p1_quarter dc 0 pwl(0 0 100n 0 101n 10m)

Xp2_full vdda vddd range_full vref_src elec_p2_full vref_p2_full vo_p2_full vo_p2_full
+ 0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0 howland_case
Velec_p2_full elec_p2_full vref_p2_full dc 0 pwl(0 0 100n 0 101n 10m)

Xp2_quarter vdda vddd range_quarter vref_src elec_p2_quarter vref_p2_quarter vo_p2_quarter vo_p2_quarter
+ 0 vdda vdda 0 0 vdda vdda 0 0 vdda vdda 0 howland_case
Velec_p2_quarter elec_p2_quarter vref_p2_quarter dc 0 pwl(0 0 100n 0 101n 10m)

Xgap_full vdda vddd range_full vref_src elec_gap_full vref_gap_full vo_gap_full vo_gap_full
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda howland_case
Velec_gap_full elec_gap_full vref_gap_full dc 0 pwl(0 0 100n 0 101n 10m)

Xgap_quarter vdda vddd range_quarter vref_src elec_gap_quarter vref_gap_quarter vo_gap_quarter vo_gap_quarter
+ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda howland_case
Velec_gap_quarter elec_gap_quarter vref_gap_quarter dc 0 pwl(0 0 100n 0 101n 10m)

Xpark1_full vdda vddd range_full vref_src elec_park1_full vref_park1_full vo_park1_full vo_park1_full
+ vdda 0 0 vdda vdda 0 0 vdda 0 vdda vdda 0 howland_case
Velec_park1_full elec_park1_full vref_park1_full dc 0 pwl(0 0 100n 0 101n 10m)

Xpark1_quarter vdda vddd range_quarter vref_src elec_park1_quarter vref_park1_quarter vo_park1_quarter vo_park1_quarter
+ vdda 0 0 vdda vdda 0 0 vdda 0 vdda vdda 0 howland_case
Velec_park1_quarter elec_park1_quarter vref_park1_quarter dc 0 pwl(0 0 100n 0 101n 10m)

Xpark2_full vdda vddd range_full vref_src elec_park2_full vref_park2_full vo_park2_full vo_park2_full
+ 0 vdda vdda 0 vdda 0 0 vdda 0 vdda vdda 0 howland_case
Velec_park2_full elec_park2_full vref_park2_full dc 0 pwl(0 0 100n 0 101n 10m)

Xpark2_quarter vdda vddd range_quarter vref_src elec_park2_quarter vref_park2_quarter vo_park2_quarter vo_park2_quarter
+ 0 vdda vdda 0 vdda 0 0 vdda 0 vdda vdda 0 howland_case
Velec_park2_quarter elec_park2_quarter vref_park2_quarter dc 0 pwl(0 0 100n 0 101n 10m)

.control
set cases = ( p1_full p1_quarter p2_full p2_quarter gap_full gap_quarter park1_full park1_quarter park2_full park2_quarter )

* 1e15 H stops the first time step. At 10 H the two paths carry equal and opposite currents after the
* step, because VO - N equals N - VREF, so N keeps its charge.
foreach case $cases
  alter l.x{$case}.ldcref 10
  alter l.x{$case}.ldcvo 10
end
option method=gear
tran 0.1n 600n 0 0.5n

* every result is cleared first, because a failed meas keeps its last value
let overshoot_max = 0
foreach case $cases
  let before = 0
  let after = 0
  let peak = 1e3
  meas tran before find v(vo_{$case}) at=99n
  meas tran after  find v(vo_{$case}) at=600n
  meas tran peak   max  v(vo_{$case}) from=100n to=600n
  let overshoot = (peak - after) / (after - before) * 100
  let overshoot_max = max(overshoot_max, overshoot)
  echo "overshoot_{$case}_pct = $&overshoot"
end
echo "overshoot_pct = $&overshoot_max"
rusage time
.endc
.end
