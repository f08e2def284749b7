* ---------------------------------------------------------------------------------------------
* gs_rbk.spice   Readback buffer, rail-to-rail, class-AB output
* ---------------------------------------------------------------------------------------------
.subckt gs_rbk INP INN OUT IB VDDA VSSA

* bias reference
XMB0  IB    IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA reference diode, low density for headroom
XMB1  vbp   IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA into the source bias diode
XMB2  vbp   vbp   VDDA  VDDA  sg13_hv_pmos w=10u   l=1u   ng=2    $ 0.5 uA/sq, sets every PMOS source
XMB3  vcp   IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA into the PMOS cascode bias
XMB4  vcp   vcp   VDDA  VDDA  sg13_hv_pmos w=1u    l=3u   ng=1    $ high overdrive, leaves 0.5 V on the sources
XMB5  vcn   vbp   VDDA  VDDA  sg13_hv_pmos w=10u   l=1u   ng=2    $ 5 uA into the NMOS cascode bias
XMB6  vcn   vcn   VSSA  VSSA  sg13_hv_nmos w=1u    l=4u   ng=1    $ high overdrive, leaves 0.37 V on the sinks

* class-AB bias, translinear stacks
XMB7  vfp   IB    VSSA  VSSA  sg13_hv_nmos w=8u    l=2u   ng=2    $ 5 uA through the PMOS stack
XMB8  np1   np1   VDDA  VDDA  sg13_hv_pmos w=10u   l=1u   ng=2    $ replica of XM17, one 5.4th
XMB9  vfp   vfp   np1   VDDA  sg13_hv_pmos w=4u    l=1u   ng=1    $ replica of XM15 at its density
XMB10 vfn   vbp   VDDA  VDDA  sg13_hv_pmos w=10u   l=1u   ng=2    $ 5 uA through the NMOS stack
XMB11 nn1   nn1   VSSA  VSSA  sg13_hv_nmos w=5u    l=1u   ng=1    $ replica of XM18, one 5.4th
XMB12 vfn   vfn   nn1   VSSA  sg13_hv_nmos w=2u    l=1u   ng=1    $ replica of XM16 at its density

* NMOS input pair
XM1   tailn IB    VSSA  VSSA  sg13_hv_nmos w=16u   l=2u   ng=2    $ 10 uA tail
XM2   ftr   INP   tailn VSSA  sg13_hv_nmos w=4u    l=2u   ng=1    $ moderate inversion, gm near the PMOS pair
XM3   ftl   INN   tailn VSSA  sg13_hv_nmos w=4u    l=2u   ng=1    $ matches XM2

* PMOS input pair
XM4   tailp vbp   VDDA  VDDA  sg13_hv_pmos w=20u   l=1u   ng=2    $ 10 uA tail
XM5   fbr   INP   tailp tailp sg13_hv_pmos w=12u   l=2u   ng=2    $ three times XM2 for equal gm, own well
XM6   fbl   INN   tailp tailp sg13_hv_pmos w=12u   l=2u   ng=2    $ matches XM5

* summing folded cascode
XM7   ftl   vbp   VDDA  VDDA  sg13_hv_pmos w=30u   l=1u   ng=2    $ 15 uA, three times the bias diode
XM8   ftr   vbp   VDDA  VDDA  sg13_hv_pmos w=30u   l=1u   ng=2    $ matches XM7
XM9   ltop  vcp   ftl   VDDA  sg13_hv_pmos w=20u   l=2u   ng=2    $ long, keeps the summing error current low
XM10  gp    vcp   ftr   VDDA  sg13_hv_pmos w=20u   l=2u   ng=2    $ matches XM9
XM11  mir   vcn   fbl   VSSA  sg13_hv_nmos w=10u   l=2u   ng=1    $ long, keeps the summing error current low
XM12  gn    vcn   fbr   VSSA  sg13_hv_nmos w=10u   l=2u   ng=1    $ matches XM11
XM13  fbl   mir   VSSA  VSSA  sg13_hv_nmos w=30u   l=2u   ng=2    $ 15 uA at the density of XM18, so mir sits near gn, long for matching
XM14  fbr   mir   VSSA  VSSA  sg13_hv_nmos w=30u   l=2u   ng=2    $ matches XM13

* floating class-AB control
XM19  mir   vfp   ltop  VDDA  sg13_hv_pmos w=4u    l=1u   ng=1    $ replica of XM15, matches the branch voltages
XM20  ltop  vfn   mir   VSSA  sg13_hv_nmos w=2u    l=1u   ng=1    $ replica of XM16
XM15  gn    vfp   gp    VDDA  sg13_hv_pmos w=4u    l=1u   ng=1    $ half the branch current
XM16  gp    vfn   gn    VSSA  sg13_hv_nmos w=2u    l=1u   ng=1    $ half the branch current

* output stage
XM17  OUT   gp    VDDA  VDDA  sg13_hv_pmos w=54u   l=1u   ng=6    $ 27 uA quiescent, 5.4 times XMB8
XM18  OUT   gn    VSSA  VSSA  sg13_hv_nmos w=27u   l=1u   ng=3    $ 27 uA quiescent, 5.4 times XMB11

* Miller compensation
XC1   gp    OUT   cap_cmim w=40.8u l=40.8u                         $ 2.5 pF, GBW near 2.5 MHz with both pairs
XC2   gn    OUT   cap_cmim w=40.8u l=40.8u                         $ matches XC1

* wire loads
Cw_vbp   vbp   VSSA 2f
Cw_vcp   vcp   VSSA 2f
Cw_vcn   vcn   VSSA 2f
Cw_vfp   vfp   VSSA 2f
Cw_vfn   vfn   VSSA 2f
Cw_np1   np1   VSSA 2f
Cw_nn1   nn1   VSSA 2f
Cw_tailn tailn VSSA 2f
Cw_tailp tailp VSSA 2f
Cw_ftl   ftl   VSSA 2f
Cw_ftr   ftr   VSSA 2f
Cw_fbl   fbl   VSSA 2f
Cw_fbr   fbr   VSSA 2f
Cw_mir   mir   VSSA 2f
Cw_ltop  ltop  VSSA 2f
Cw_gp    gp    VSSA 2f
Cw_gn    gn    VSSA 2f
.ends gs_rbk
