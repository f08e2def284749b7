* ---------------------------------------------------------------------------------------------
* gs_hold.spice   DAC sample-and-hold with bootstrapped T-switch
* ---------------------------------------------------------------------------------------------
.subckt gs_hold DAC HOLD SAMPLE BOOT VDDA VDDD VSSA

* hold capacitor
XC1   HOLD VSSA cap_cmim w=28.2u l=28.2u                      $ 1.2 pF, 1 mV droop is 4.7 pA over 256 us

* SAMPLE level shifter
* The right pull-down takes its source from SAMPLE with its gate on VDDD, so no inverter on VDDD is needed.
XMN1  smp_lb   SAMPLE VSSA   VSSA sg13_hv_nmos w=2u l=0.45u   $ beats the latch PMOS at 1.08 V gate drive
XMN2  smp_lt   VDDD   SAMPLE VSSA sg13_hv_nmos w=2u l=0.45u
XMP1  smp_lb   smp_lt VDDA   VDDA sg13_hv_pmos w=0.5u l=2u    $ weak latch, ratio 3 at ss 0 C
XMP2  smp_lt   smp_lb VDDA   VDDA sg13_hv_pmos w=0.5u l=2u

* switch drive
* The inner gate opens first on the falling edge, so the outer switch's charge never reaches HOLD.
XMN3  s1       smp_lb VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u $ minimum, light loads
XMP3  s1       smp_lb VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN4  s1b      s1     VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u
XMP4  s1b      s1     VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN5  s2       s1b    VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u $ delays the outer switch
XMP5  s2       s1b    VDDA   VDDA sg13_hv_pmos w=1u l=0.4u
XMN6  s2b      s2     VSSA   VSSA sg13_hv_nmos w=0.5u l=0.45u
XMP6  s2b      s2     VDDA   VDDA sg13_hv_pmos w=1u l=0.4u

* outer switch, DAC to mid
XMN7  DAC      s2     mid    VSSA sg13_hv_nmos w=1u l=0.45u   $ 0.1 mV settling in 0.5 us at ss
XMP7  DAC      s2b    mid    VDDA sg13_hv_pmos w=2u l=0.4u

* inner switch, mid to HOLD
XMN8  mid      s1     HOLD   VSSA sg13_hv_nmos w=0.5u l=0.45u $ minimum, sets pedestal and leakage
XMP8  mid      s1b    HOLD   VDDA sg13_hv_pmos w=0.5u l=0.4u  $ equal width cancels the gate overlap

* mid tie to BOOT while holding
XMN9  mid      s2b    BOOT   VSSA sg13_hv_nmos w=0.5u l=0.45u $ carries only leakage
XMP9  mid      s2     BOOT   VDDA sg13_hv_pmos w=0.5u l=0.4u

* wire loads
Cw_smp_lb smp_lb VSSA 2f
Cw_smp_lt smp_lt VSSA 2f
Cw_s1     s1     VSSA 2f
Cw_s1b    s1b    VSSA 2f
Cw_s2     s2     VSSA 2f
Cw_s2b    s2b    VSSA 2f
Cw_mid    mid    VSSA 2f
.ends gs_hold
