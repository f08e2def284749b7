* -----------------------------------------------------------------------------------------------------
* howland_case.spice   Frozen Howland loop of the amplifier benches
* -----------------------------------------------------------------------------------------------------
* Bench resistors are noiseless, so that .noise reads the blocks alone.
.subckt howland_case vdda vddd range vref_src elec vref out vo
+ p1 p1b p2 p2b pc1 pc1b pc2 pc2b pd1 pd1b pd2 pd2b
Rvref  vref_src vref   100 noisy=0
Cvref  vref     0      100p
Rvin   vref_src vin    1k noisy=0
Ichip  vdda     ibias  5u
Rchip  vdda     ibias  100meg noisy=0
Cchip  vdda     ibias  1p
Xbias  ibias range nc_inbuf ib nc_guard nc_rbk vdda vddd 0 gs_bias
Xamp   elec n out ib vdda 0 gs_hamp
Xquad  vin vref n elec vo p1 p1b p2 p2b pc1 pc1b pc2 pc2b pd1 pd1b pd2 pd2b vdda 0 gs_scquad

* bench path for N, 100 GOhm, and the DC aid
Rnref  n        vref   100g noisy=0
Rnvo   n        vo     100g noisy=0
Ldcref n        dcref  1e15
Rdcref dcref    vref   1meg noisy=0
Ldcvo  n        dcvo   1e15
Rdcvo  dcvo     vo     1meg noisy=0

* wires between blocks
Cw_n    n    0 10f
Cw_elec elec 0 10f
Cw_vo   vo   0 10f
.ends howland_case
