* tgate_ron: on resistance of the quad's transmission gate over the signal range
* -----------------------------------------------------------------------------------------------------
* tgate_ron.spice   Quad switch on resistance
* -----------------------------------------------------------------------------------------------------
* The gate of gs_scquad's arms, closed by gs_nol's full-swing lines, carries 1 uA from VREF - 0.5 V to
* VREF + 0.5 V, the range of VIN. The budget is Ron * 200 fF of 2.5 ns, 12.5 kOhm.

Vdda  vdda  0  {vdd}
Vsig  sig   0  {vdd/2}
Itest node  sig 1u

XN    node  vdda  sig  0     sg13_hv_nmos w=0.6u l=0.45u
XP    node  0     sig  vdda  sg13_hv_pmos w=1.2u l=0.4u

.dc Vsig {vdd/2 - 0.5} {vdd/2 + 0.51} 0.05
.control
run
let ron = (v(sig) - v(node)) / 1u
let ron_kohm = vecmax(ron) / 1e3
echo "ron_kohm = $&ron_kohm"
.endc
.end
