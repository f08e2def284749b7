* ---------------------------------------------------------------------------------------------
* gs_bias.spice   Cascoded PMOS bias bank with range select
* ---------------------------------------------------------------------------------------------
.subckt gs_bias IBIAS RANGE IB_INBUF IB_HAMP IB_GUARD IB_RBK VDDA VDDD VSSA

* reference input
XMN0  IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=8u l=4u ng=2       $ long for low lambda, 1.1 V at 5 uA
XMN1  pcas  IBIAS VSSA VSSA sg13_hv_nmos w=8u l=4u ng=2       $ copy of the input diode

* PMOS reference, stacked diodes
XMP0  pgate pgate VDDA  VDDA sg13_hv_pmos w=8u l=4u ng=4      $ 2 um fingers, shared unit of the bank
XMP1  pcas  pcas  pgate VDDA sg13_hv_pmos w=8u l=1u ng=4      $ wide cascode, low overdrive for compliance

* IB_GUARD
XMP2  guard_s pgate VDDA    VDDA sg13_hv_pmos w=8u l=4u ng=4  $ 5 uA, four units
XMP3  IB_GUARD pcas guard_s VDDA sg13_hv_pmos w=8u l=1u ng=4

* IB_RBK
XMP4  rbk_s pgate VDDA  VDDA sg13_hv_pmos w=8u l=4u ng=4
XMP5  IB_RBK pcas rbk_s VDDA sg13_hv_pmos w=8u l=1u ng=4

* IB_HAMP, one fixed unit and three switched
XMP6  hamp_s  pgate VDDA   VDDA sg13_hv_pmos w=2u l=4u ng=1   $ 1.25 uA unit
XMP7  IB_HAMP pcas  hamp_s VDDA sg13_hv_pmos w=2u l=1u ng=1
XMP8  hamp_t  pgate VDDA   VDDA sg13_hv_pmos w=6u l=4u ng=3   $ three units, 3.75 uA
XMP9  hamp_d  pcas  hamp_t VDDA sg13_hv_pmos w=6u l=1u ng=3
XMP10 IB_HAMP sel_b hamp_d VDDA sg13_hv_pmos w=2u l=0.4u      $ series switch, a few mV drop

* IB_INBUF, one fixed unit and three switched
XMP11 inbuf_s  pgate VDDA    VDDA sg13_hv_pmos w=2u l=4u ng=1
XMP12 IB_INBUF pcas  inbuf_s VDDA sg13_hv_pmos w=2u l=1u ng=1
XMP13 inbuf_t  pgate VDDA    VDDA sg13_hv_pmos w=6u l=4u ng=3
XMP14 inbuf_d  pcas  inbuf_t VDDA sg13_hv_pmos w=6u l=1u ng=3
XMP15 IB_INBUF sel_b inbuf_d VDDA sg13_hv_pmos w=2u l=0.4u

* RANGE level shifter
* The right pull-down takes its source from RANGE with its gate on VDDD, so no inverter on VDDD is needed.
XMN2  range_b  RANGE VSSA  VSSA sg13_hv_nmos w=2u l=0.45u     $ beats the latch PMOS at 1.08 V gate drive
XMN3  range_hv VDDD  RANGE VSSA sg13_hv_nmos w=2u l=0.45u
XMP16 range_b  range_hv VDDA VDDA sg13_hv_pmos w=0.5u l=2u    $ weak latch, ratio 3 at ss 0 C
XMP17 range_hv range_b  VDDA VDDA sg13_hv_pmos w=0.5u l=2u

* switch drive
XMN4  sel_b range_hv VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u    $ static gate, minimum size
XMP18 sel_b range_hv VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u

* wire loads
Cw_pgate    pgate    VSSA 2f
Cw_pcas     pcas     VSSA 2f
Cw_range_b  range_b  VSSA 2f
Cw_range_hv range_hv VSSA 2f
Cw_sel_b    sel_b    VSSA 2f
.ends gs_bias
