hold droop and pedestal of gs_hold with the input buffer as bootstrap
* -----------------------------------------------------------------------------------------------------
* hold.spice   Hold droop, pedestal and settling of gs_hold
* -----------------------------------------------------------------------------------------------------
.options method=gear reltol=1e-5

* supplies and levels
.param vhi={vdd/2+0.5}
.param vlo={vdd/2-0.5}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* DAC line, 1 kOhm with 5 pF
Vdac dac_src 0 pwl(0 {vhi} 2u {vhi} 2.001u {vlo} 260u {vlo} 260.001u {vhi})
Rdac dac_src dac 1k
Cdac dac 0 5p

* logic inputs
* Two strobes of 1 us, each followed by 256 us of hold while DAC moves to the other extreme. SAMPLE is
* high at the operating point, because a floating HOLD makes it fail and the fallback leaves a false leak.
Vsmp smp_in 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 258u 0 258.001u {vddd} 259u {vddd} 259.001u 0)
Vrng rng_in 0 {vddd}
Xbs sample smp_in vddd 0 sg13g2_buf_4
Xbr range  rng_in vddd 0 sg13g2_buf_4

* bias from the chip reference
Iref 0 ibias 5u
Rref ibias 0 100Meg
Cref ibias 0 1p
Xbias ibias range ib_inbuf ib_hamp ib_guard ib_rbk vdda vddd 0 gs_bias
XLh ib_hamp  ib_hamp  0 0 sg13_hv_nmos w=2u l=1u
XLg ib_guard ib_guard 0 0 sg13_hv_nmos w=2u l=1u
XLr ib_rbk   ib_rbk   0 0 sg13_hv_nmos w=2u l=1u

* device under test, buffer drives BOOT
Xdut  dac hold sample boot vdda vddd 0 gs_hold
Xbuf  hold boot boot ib_inbuf vdda 0 gs_inbuf
Cw_hold hold 0 10f
Cw_boot boot 0 10f

* settling at the end of each strobe
.meas tran set1 find v(hold) at=0.99u
.meas tran set2 find v(hold) at=258.99u
.meas tran settle_mv param='1e3*max(abs(set1-vhi),abs(set2-vlo))'
.meas tran tset when v(hold)='vlo+1e-4' fall=1 td=258u
.meas tran settle_ns param='1e9*(tset-258u)'

* pedestal, 100 ns after SAMPLE falls
.meas tran h1 find v(hold) at=1.1u
.meas tran h2 find v(hold) at=259.1u
.meas tran ped1_mv param='1e3*(h1-vhi)'
.meas tran ped2_mv param='1e3*(h2-vlo)'
.meas tran pedestal_mv param='max(abs(ped1_mv),abs(ped2_mv))'

* droop over 256 us of each hold
.meas tran max1 max v(hold) from=1.1u to=257.1u
.meas tran min1 min v(hold) from=1.1u to=257.1u
.meas tran max2 max v(hold) from=259.1u to=515.1u
.meas tran min2 min v(hold) from=259.1u to=515.1u
.meas tran end1 find v(hold) at=257.1u
.meas tran end2 find v(hold) at=515.1u
.meas tran drift1_mv param='1e3*(end1-h1)'
.meas tran drift2_mv param='1e3*(end2-h2)'
.meas tran droop_mv param='1e3*max(max(max1-h1,h1-min1),max(max2-h2,h2-min2))'

.save v(hold)
.tran 10n 515.2u 0 100n
.end
