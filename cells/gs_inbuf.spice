* ---------------------------------------------------------------------------------------------
* gs_inbuf.spice   Input buffer, complementary folded cascode
* ---------------------------------------------------------------------------------------------
.subckt gs_inbuf INP INN OUT IB VDDA VSSA

* bias reference
XMB0  IB    IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA reference diode, low density for headroom
XMB1  vbp   IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA into the source bias diode
XMB2  vbp   vbp   VDDA  VDDA  sg13_hv_pmos w=10u   l=1u   ng=2    $ 0.5 uA/sq, sets every PMOS source
XMB3  vcp   IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA into the PMOS cascode bias
XMB4  vcp   vcp   VDDA  VDDA  sg13_hv_pmos w=1.5u  l=1.5u ng=1    $ high overdrive, leaves 0.33 V on the sources
XMB5  vcn   vbp   VDDA  VDDA  sg13_hv_pmos w=10u   l=1u   ng=2    $ 5 uA into the NMOS cascode bias
XMB6  vcn   vcn   VSSA  VSSA  sg13_hv_nmos w=1u    l=2u   ng=1    $ high overdrive, leaves 0.25 V on the sinks

* NMOS input pair
XM1   tailn IB    VSSA  VSSA  sg13_hv_nmos w=32u   l=2u   ng=4    $ 20 uA tail, low Vdsat for the 1.0 V input floor
XM2   ftl   INP   tailn VSSA  sg13_hv_nmos w=40u   l=0.6u ng=8    $ weak inversion, gm 200 uS at 10 uA
XM3   ftr   INN   tailn VSSA  sg13_hv_nmos w=40u   l=0.6u ng=8    $ matches XM2

* PMOS input pair
XM4   tailp vbp   VDDA  VDDA  sg13_hv_pmos w=40u   l=1u   ng=4    $ 20 uA tail, low Vdsat for the 2.0 V input ceiling
XM5   fbl   INP   tailp tailp sg13_hv_pmos w=80u   l=0.6u ng=8    $ weak inversion, gm 200 uS at 10 uA, own well
XM6   fbr   INN   tailp tailp sg13_hv_pmos w=80u   l=0.6u ng=8    $ matches XM5

* top sources and cascodes
XM7   ftl   vbp   VDDA  VDDA  sg13_hv_pmos w=90u   l=1u   ng=6    $ 45 uA, nine times the bias diode
XM8   ftr   vbp   VDDA  VDDA  sg13_hv_pmos w=90u   l=1u   ng=6    $ matches XM7
XM9   mir   vcp   ftl   VDDA  sg13_hv_pmos w=40u   l=0.5u ng=4    $ 35 uA, gm 450 uS keeps the fold pole high
XM10  OUT   vcp   ftr   VDDA  sg13_hv_pmos w=40u   l=0.5u ng=4    $ matches XM9

* bottom mirror, wide swing
XM11  mir   vcn   fbl   VSSA  sg13_hv_nmos w=20u   l=0.5u ng=4    $ 35 uA, gm 450 uS keeps the fold pole high
XM12  OUT   vcn   fbr   VSSA  sg13_hv_nmos w=20u   l=0.5u ng=4    $ matches XM11
XM13  fbl   mir   VSSA  VSSA  sg13_hv_nmos w=20u   l=1u   ng=4    $ 45 uA sink, Vdsat below 0.2 V
XM14  fbr   mir   VSSA  VSSA  sg13_hv_nmos w=20u   l=1u   ng=4    $ matches XM13

* wire loads
Cw_vbp   vbp   VSSA 2f
Cw_vcp   vcp   VSSA 2f
Cw_vcn   vcn   VSSA 2f
Cw_tailn tailn VSSA 2f
Cw_tailp tailp VSSA 2f
Cw_ftl   ftl   VSSA 2f
Cw_ftr   ftr   VSSA 2f
Cw_fbl   fbl   VSSA 2f
Cw_fbr   fbr   VSSA 2f
Cw_mir   mir   VSSA 2f
.ends gs_inbuf
