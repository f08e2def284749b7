* ---------------------------------------------------------------------------------------------
* gs_ibdist.spice   Bias distribution, one 5 uA input to eight outputs
* ---------------------------------------------------------------------------------------------
.subckt gs_ibdist IBIAS IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDDA VSSA

* reference input, self-biased cascode
* The drop on R0 holds the drain of XMN0 at 0.27 to 0.43 V over the corners and XMN1 copies it, so the
* mirror keeps its ratio whatever voltage the PMOS reference leaves on pcas. The reference runs at half
* the input current to keep the block inside 50 uA with 40 uA out.
XR0   IBIAS nbias VSSA rhigh w=1u l=44u                       $ 60 kOhm, 0.3 V at 5 uA
XMN0  ndrain nbias VSSA   VSSA sg13_hv_nmos w=32u l=16u ng=8  $ 5 uA, 512 um2 for matching
XMN1  nref   nbias VSSA   VSSA sg13_hv_nmos w=16u l=16u ng=4  $ half of XMN0, feeds the 2.5 uA reference
XMN2  nbias  IBIAS ndrain VSSA sg13_hv_nmos w=16u l=2u  ng=4  $ wide cascode, low overdrive
XMN3  pcas   IBIAS nref   VSSA sg13_hv_nmos w=8u  l=2u  ng=2  $ half of XMN2

* PMOS reference, stacked diodes
* Every PMOS cascode sits in its own well, which keeps pcas near 1 V at ss_cold for XMN3.
XMP0  pgate pgate VDDA  VDDA  sg13_hv_pmos w=8u l=8u ng=4     $ 2.5 uA unit, 2 um fingers as in gs_bias
XMP1  pcas  pcas  pgate pgate sg13_hv_pmos w=4u l=1u ng=2     $ cascode unit, low overdrive for compliance

* outputs, two units each
XMP2  s0  pgate VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8    $ 5 uA, two units, 128 um2 for matching
XMP3  IB0 pcas  s0   s0   sg13_hv_pmos w=8u  l=1u ng=4    $ two cascode units, own well as XMP1
XMP4  s1  pgate VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8
XMP5  IB1 pcas  s1   s1   sg13_hv_pmos w=8u  l=1u ng=4
XMP6  s2  pgate VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8
XMP7  IB2 pcas  s2   s2   sg13_hv_pmos w=8u  l=1u ng=4
XMP8  s3  pgate VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8
XMP9  IB3 pcas  s3   s3   sg13_hv_pmos w=8u  l=1u ng=4
XMP10 s4  pgate VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8
XMP11 IB4 pcas  s4   s4   sg13_hv_pmos w=8u  l=1u ng=4
XMP12 s5  pgate VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8
XMP13 IB5 pcas  s5   s5   sg13_hv_pmos w=8u  l=1u ng=4
XMP14 s6  pgate VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8
XMP15 IB6 pcas  s6   s6   sg13_hv_pmos w=8u  l=1u ng=4
XMP16 s7  pgate VDDA VDDA sg13_hv_pmos w=16u l=8u ng=8
XMP17 IB7 pcas  s7   s7   sg13_hv_pmos w=8u  l=1u ng=4

* wire loads
Cw_pgate pgate VSSA 10f
Cw_pcas  pcas  VSSA 10f
.ends gs_ibdist
