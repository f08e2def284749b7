* ---------------------------------------------------------------------------------------------
* gs_guard.spice   Guard driver, NMOS-input folded cascode
* ---------------------------------------------------------------------------------------------
.subckt gs_guard INP INN OUT IB VDDA VSSA

* bias reference
XMB0  IB    IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA reference diode, low density for headroom
XMB1  vbp   IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA into the source bias diode
XMB2  vbp   vbp   VDDA  VDDA  sg13_hv_pmos w=10u   l=1u   ng=2    $ 0.5 uA/sq, sets both PMOS sources
XMB3  vcp   IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA into the PMOS cascode bias
XMB4  vcp   vcp   VDDA  VDDA  sg13_hv_pmos w=1.5u  l=1.5u ng=1    $ high overdrive, leaves 0.27 V on the sources
XMB5  vcn   vbp   VDDA  VDDA  sg13_hv_pmos w=10u   l=1u   ng=2    $ 5 uA into the NMOS cascode bias
XMB6  vcn   vcn   VSSA  VSSA  sg13_hv_nmos w=1u    l=2u   ng=1    $ high overdrive, leaves 0.22 V on the sinks

* input pair
XM1   tail  IB    VSSA  VSSA  sg13_hv_nmos w=48u   l=2u   ng=6    $ 30 uA tail, six times the reference
XM2   ftl   INP   tail  VSSA  sg13_hv_nmos w=40u   l=1u   ng=4    $ long and wide for a low offset
XM3   ftr   INN   tail  VSSA  sg13_hv_nmos w=40u   l=1u   ng=4    $ matches XM2

* top sources and cascodes
XM4   ftl   vbp   VDDA  VDDA  sg13_hv_pmos w=58u   l=1u   ng=2    $ 29 uA, below the 80 uA budget at 3.6 V
XM5   ftr   vbp   VDDA  VDDA  sg13_hv_pmos w=58u   l=1u   ng=2    $ matches XM4
XM6   mir   vcp   ftl   VDDA  sg13_hv_pmos w=20u   l=1u   ng=2    $ 14 uA, long for output resistance
XM7   OUT   vcp   ftr   VDDA  sg13_hv_pmos w=20u   l=1u   ng=2    $ matches XM6

* bottom mirror, wide swing
XM8   mir   vcn   fbl   VSSA  sg13_hv_nmos w=10u   l=1u   ng=2    $ 14 uA, long for output resistance
XM9   OUT   vcn   fbr   VSSA  sg13_hv_nmos w=10u   l=1u   ng=2    $ matches XM8
XM10  fbl   mir   VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 14 uA sink, long for matching
XM11  fbr   mir   VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ matches XM10

* wire loads
Cw_vbp  vbp  VSSA 2f
Cw_vcp  vcp  VSSA 2f
Cw_vcn  vcn  VSSA 2f
Cw_tail tail VSSA 2f
Cw_ftl  ftl  VSSA 2f
Cw_ftr  ftr  VSSA 2f
Cw_fbl  fbl  VSSA 2f
Cw_fbr  fbr  VSSA 2f
Cw_mir  mir  VSSA 2f
.ends gs_guard
