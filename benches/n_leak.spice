* n_leak: leakage onto N with EN low and CLK stopped low
* -----------------------------------------------------------------------------------------------------
* n_leak.spice   Leakage onto the Howland node N, parked quad
* -----------------------------------------------------------------------------------------------------
* With CLK stopped low, A and B rest in P2, C on VIN and D on VO, so N is held by capacitors alone and
* its leakage moves VO at I/200 fF. Vn stands in for that charge and measures the current.

Vdda  vdda  0 {vdd}
Vref  vref  0 {vdd/2}
Vn    n     0 {vdd/2}
Vin   vin   0 {vdd/2 + 0.5}
Velec elec  0 {vdd/2}
Vvo   vo    0 {vdd/2}
Ib    vdda  ib 5u

* gate lines P1 P1B P2 P2B PC1 PC1B PC2 PC2B PD1 PD1B PD2 PD2B
Xquad vin vref n elec vo 0 vdda vdda 0 vdda 0 0 vdda 0 vdda vdda 0 vdda 0 gs_scquad
Xamp  elec n out ib vdda 0 gs_hamp
Cout  out 0 1p

.op
.control
run
* charge that leaks onto N before the first periods after EN carry it to ELEC
let leak_n = i(vn)
let idle = 260f / abs(leak_n)
let leak_n_fa = leak_n * 1e15
echo "leak_n_fa = $&leak_n_fa"
echo "idle_s = $&idle"
.endc
.end
