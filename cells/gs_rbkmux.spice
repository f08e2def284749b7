* ---------------------------------------------------------------------------------------------
* gs_rbkmux.spice   Readback multiplexer, eight gates onto one line
* ---------------------------------------------------------------------------------------------
.subckt gs_rbkmux RBK0 RBK1 RBK2 RBK3 RBK4 RBK5 RBK6 RBK7 RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RBK VDDA VDDD VSSA

* channel 0
* The second pull-down takes its source from RSEL with its gate on VDDD, so no inverter on VDDD is needed.
XMS0A  sel_b0  RSEL0   VSSA    VSSA  sg13_hv_nmos  w=2u    l=0.45u  $ beats the latch PMOS at 1.08 V gate drive
XMS0B  sel0    VDDD    RSEL0   VSSA  sg13_hv_nmos  w=2u    l=0.45u  $ matches XMS0A
XMS0C  sel_b0  sel0    VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u     $ weak latch, flips within a few ns at ss 0 C
XMS0D  sel0    sel_b0  VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u     $ matches XMS0C
XMG0N  RBK0    sel0    RBK     VSSA  sg13_hv_nmos  w=1u    l=0.45u  $ Ron below 20 kOhm, 0.2 us into 10 pF
XMG0P  RBK0    sel_b0  RBK     VDDA  sg13_hv_pmos  w=0.5u  l=0.4u   $ narrow, its GIDL is the line's leakage

* channel 1
XMS1A  sel_b1  RSEL1   VSSA    VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS1B  sel1    VDDD    RSEL1   VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS1C  sel_b1  sel1    VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMS1D  sel1    sel_b1  VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMG1N  RBK1    sel1    RBK     VSSA  sg13_hv_nmos  w=1u    l=0.45u
XMG1P  RBK1    sel_b1  RBK     VDDA  sg13_hv_pmos  w=0.5u  l=0.4u

* channel 2
XMS2A  sel_b2  RSEL2   VSSA    VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS2B  sel2    VDDD    RSEL2   VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS2C  sel_b2  sel2    VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMS2D  sel2    sel_b2  VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMG2N  RBK2    sel2    RBK     VSSA  sg13_hv_nmos  w=1u    l=0.45u
XMG2P  RBK2    sel_b2  RBK     VDDA  sg13_hv_pmos  w=0.5u  l=0.4u

* channel 3
XMS3A  sel_b3  RSEL3   VSSA    VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS3B  sel3    VDDD    RSEL3   VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS3C  sel_b3  sel3    VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMS3D  sel3    sel_b3  VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMG3N  RBK3    sel3    RBK     VSSA  sg13_hv_nmos  w=1u    l=0.45u
XMG3P  RBK3    sel_b3  RBK     VDDA  sg13_hv_pmos  w=0.5u  l=0.4u

* channel 4
XMS4A  sel_b4  RSEL4   VSSA    VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS4B  sel4    VDDD    RSEL4   VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS4C  sel_b4  sel4    VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMS4D  sel4    sel_b4  VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMG4N  RBK4    sel4    RBK     VSSA  sg13_hv_nmos  w=1u    l=0.45u
XMG4P  RBK4    sel_b4  RBK     VDDA  sg13_hv_pmos  w=0.5u  l=0.4u

* channel 5
XMS5A  sel_b5  RSEL5   VSSA    VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS5B  sel5    VDDD    RSEL5   VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS5C  sel_b5  sel5    VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMS5D  sel5    sel_b5  VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMG5N  RBK5    sel5    RBK     VSSA  sg13_hv_nmos  w=1u    l=0.45u
XMG5P  RBK5    sel_b5  RBK     VDDA  sg13_hv_pmos  w=0.5u  l=0.4u

* channel 6
XMS6A  sel_b6  RSEL6   VSSA    VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS6B  sel6    VDDD    RSEL6   VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS6C  sel_b6  sel6    VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMS6D  sel6    sel_b6  VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMG6N  RBK6    sel6    RBK     VSSA  sg13_hv_nmos  w=1u    l=0.45u
XMG6P  RBK6    sel_b6  RBK     VDDA  sg13_hv_pmos  w=0.5u  l=0.4u

* channel 7
XMS7A  sel_b7  RSEL7   VSSA    VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS7B  sel7    VDDD    RSEL7   VSSA  sg13_hv_nmos  w=2u    l=0.45u
XMS7C  sel_b7  sel7    VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMS7D  sel7    sel_b7  VDDA    VDDA  sg13_hv_pmos  w=0.5u  l=2u
XMG7N  RBK7    sel7    RBK     VSSA  sg13_hv_nmos  w=1u    l=0.45u
XMG7P  RBK7    sel_b7  RBK     VDDA  sg13_hv_pmos  w=0.5u  l=0.4u

* wire loads
Cw_sel0   sel0   VSSA 2f
Cw_sel_b0 sel_b0 VSSA 2f
Cw_sel1   sel1   VSSA 2f
Cw_sel_b1 sel_b1 VSSA 2f
Cw_sel2   sel2   VSSA 2f
Cw_sel_b2 sel_b2 VSSA 2f
Cw_sel3   sel3   VSSA 2f
Cw_sel_b3 sel_b3 VSSA 2f
Cw_sel4   sel4   VSSA 2f
Cw_sel_b4 sel_b4 VSSA 2f
Cw_sel5   sel5   VSSA 2f
Cw_sel_b5 sel_b5 VSSA 2f
Cw_sel6   sel6   VSSA 2f
Cw_sel_b6 sel_b6 VSSA 2f
Cw_sel7   sel7   VSSA 2f
Cw_sel_b7 sel_b7 VSSA 2f
Cw_rbk    RBK     VSSA 20f
.ends gs_rbkmux
