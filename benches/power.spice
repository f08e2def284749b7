* power: channel power at 10 MHz and full-scale current
* -----------------------------------------------------------------------------------------------------
* power.spice   Supply power of the channel, high range
* -----------------------------------------------------------------------------------------------------
.include benches/electrode.spice
.include cells/gs_channel.spice
.include benches/channel_env.spice

* supplies ramp from zero (uic), because with EN low the quad's top plates have no DC path
Vdda     vdda     0 pwl(0 0 2u {vdd})
Vddd     vddd     0 pwl(0 0 2u {vddd})
Vddd_ctl vddd_ctl 0 pwl(0 0 2u {vddd})
Ece      ce_ref   0 vdda 0 0.5
Vam      elec_dut elec 0
Edac     dac_src  dac_offset vdda 0 0.5
Vdac     dac_offset 0 0.5

* one strobe, then the clock two periods ahead of EN
Vsample  sample_cmd 0 pwl(0 0 2.5u 0 2.501u {vddd} 3.5u {vddd} 3.501u 0)
Ven      en_cmd     0 pwl(0 0 4u 0 4.001u {vddd})
Vclk     clk_cmd    0 pulse(0 {vddd} 3.8u 1n 1n 49n 100n)
Vrange   range_cmd  0 pwl(0 0 2u {vddd})

.ic v(xel.dl)=0.2
.options method=gear reltol=3e-4 trtol=14 klu
.save v(vdda) v(vddd) i(vdda) i(vddd) i(vam)
.tran 1n 6u uic

.control
run
let supply_w = -(v(vdda) * i(vdda) + v(vddd) * i(vddd))
meas tran power avg supply_w from=5u to=6u
meas tran idda avg i(vdda) from=5u to=6u
meas tran q_out integ i(vam) from=5u to=6u
let power_mw = power * 1e3
let current_ua = q_out / 1e-6 * 1e6
let vdda_ua = -idda * 1e6
echo "power_mw = $&power_mw"
echo "vdda_ua = $&vdda_ua"
echo "current_ua = $&current_ua"
.endc
.end
