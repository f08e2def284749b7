* n_leak: leakage onto N with EN low and CLK stopped, over the electrode's compliance
* -----------------------------------------------------------------------------------------------------
* n_leak.spice   Leakage onto the Howland node N, parked quad
* -----------------------------------------------------------------------------------------------------
* With CLK stopped, A and B rest in the phase of CLK's level, C on VIN and D on VO, so N is held by
* capacitors alone and its leakage moves VO at I/200 fF. The sources on N stand in for that charge and
* measure the current, with N at ELEC and VO at 2 ELEC - VREF as the loop holds them.

Vdda   vdda  0 {vdd}
Vref   vref  0 {vdd/2}
Vin    vin   0 {vdd/2 + 0.5}
Vswing swing 0 0
Eelec  elec  0 vol = 'v(vref) + v(swing)'
Evo    vo    0 vol = 'v(vref) + 2 * v(swing)'
Enlow  nlow_src  0 elec 0 1
Enhigh nhigh_src 0 elec 0 1
Vnlow  nlow_src  nlow  0
Vnhigh nhigh_src nhigh 0

* gate lines P1 P1B P2 P2B PC1 PC1B PC2 PC2B PD1 PD1B PD2 PD2B, CLK stopped low and high
Xlow   vin vref nlow  elec vo 0 vdda vdda 0 vdda 0 0 vdda 0 vdda vdda 0 vdda 0 gs_scquad
Xhigh  vin vref nhigh elec vo vdda 0 0 vdda vdda 0 0 vdda 0 vdda vdda 0 vdda 0 gs_scquad
Ilow   vdda iblow 5u
Ihigh  vdda ibhigh 5u
Xamplo elec nlow  outlow  iblow  vdda 0 gs_hamp
Xamphi elec nhigh outhigh ibhigh vdda 0 gs_hamp
Coutlo outlow  0 1p
Couthi outhigh 0 1p

.dc Vswing -0.3 0.31 0.3
.control
run

* charge that leaks onto N before the first periods after EN carry it to ELEC
let worst = max(vecmax(abs(i(vnlow))), vecmax(abs(i(vnhigh))))
let idle = 260f / worst
let leak_n_fa = worst * 1e15
echo "leak_n_fa = $&leak_n_fa"
echo "idle_s = $&idle"
rusage time
.endc
.end
