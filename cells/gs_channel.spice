* -----------------------------------------------------------------------------------------------------
* gs_channel.spice   Galvanostatic stimulation channel, top level
* -----------------------------------------------------------------------------------------------------
.subckt gs_channel VDDA VSSA VDDD IBIAS VREF DAC SAMPLE EN CLK RANGE ELEC GUARD RBK

* bias and clock
Xbias  IBIAS RANGE ib_inbuf ib_hamp ib_guard ib_rbk VDDA VDDD VSSA gs_bias
Xnol   CLK EN p1 p1b p2 p2b pc1 pc1b pc2 pc2b pd1 pd1b pd2 pd2b VDDA VDDD VSSA gs_nol

* input path
Xhold  DAC hold SAMPLE vin VDDA VDDD VSSA gs_hold
Xinbuf hold vin vin ib_inbuf VDDA VSSA gs_inbuf

* Howland pump
Xquad  vin VREF n ELEC vo p1 p1b p2 p2b pc1 pc1b pc2 pc2b pd1 pd1b pd2 pd2b VDDA VSSA gs_scquad
Xhamp  ELEC n vo ib_hamp VDDA VSSA gs_hamp

* electrode side
Xguard ELEC GUARD GUARD ib_guard VDDA VSSA gs_guard
Xrbk   ELEC RBK RBK ib_rbk VDDA VSSA gs_rbk

* input buffer load
* The arms sample VIN in every phase, so the buffer's wideband noise folds into the band, and HOLD carries
* the bounce of VSSA at the clock edges. 3 pF from VIN to VREF narrows the buffer's noise band and holds
* VIN to VREF above it. A load to VSSA would pass the bounce on to VIN (design notes 37 and 38).
XCvin  vin VREF cap_cmim w=44.7u l=44.7u                    $ 3 pF, about seven times arm C with its bridge

* wire loads between blocks
Cw_hold     hold     VSSA 10f
Cw_vin      vin      VSSA 10f
Cw_n        n        VSSA 10f
Cw_vo       vo       VSSA 10f
Cw_elec     ELEC     VSSA 10f
Cw_p1       p1       VSSA 10f
Cw_p1b      p1b      VSSA 10f
Cw_p2       p2       VSSA 10f
Cw_p2b      p2b      VSSA 10f
Cw_pc1      pc1      VSSA 10f
Cw_pc1b     pc1b     VSSA 10f
Cw_pc2      pc2      VSSA 10f
Cw_pc2b     pc2b     VSSA 10f
Cw_pd1      pd1      VSSA 10f
Cw_pd1b     pd1b     VSSA 10f
Cw_pd2      pd2      VSSA 10f
Cw_pd2b     pd2b     VSSA 10f
Cw_ib_inbuf ib_inbuf VSSA 10f
Cw_ib_hamp  ib_hamp  VSSA 10f
Cw_ib_guard ib_guard VSSA 10f
Cw_ib_rbk   ib_rbk   VSSA 10f
.ends gs_channel
