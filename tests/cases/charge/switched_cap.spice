* switched capacitor: 1 pF charged to 1 V and emptied in every 1 us period
* -----------------------------------------------------------------------------------------------------
* switched_cap.spice   Known charge per period for the charge integrator
* -----------------------------------------------------------------------------------------------------
* Each period the capacitor takes exactly 1 pC from V1 through the ammeter, since Ron*C is 1 ns against
* 400 ns phases and Roff leaks under 1e-18 C a period.
V1    supply 0 1
Vam   supply top 0
S1    top    x  phase1 0 switch
S2    x      0  phase2 0 switch
Cx    x      0  1p
Vp1   phase1 0  pulse(0 1 50n 2n 2n 396n 1u)
Vp2   phase2 0  pulse(0 1 550n 2n 2n 396n 1u)
.model switch sw vt=0.5 vh=0.1 ron=1k roff=1e12
