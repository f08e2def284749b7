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

* charge integrators, V(q_am) = charge / 1 pF and V(q_dda), V(q_ddd) = supply charge / 1 nF
Fq_am    0 q_am  vam  1
Cq_am    q_am  0 1p
Fq_dda   0 q_dda vdda 1
Cq_dda   q_dda 0 1n
Fq_ddd   0 q_ddd vddd 1
Cq_ddd   q_ddd 0 1n
Edac     dac_src  dac_offset vdda 0 0.5
Vdac     dac_offset 0 0.5

* one strobe, then the clock two periods ahead of EN
Vsample  sample_cmd 0 pwl(0 0 2.5u 0 2.501u {vddd} 3.5u {vddd} 3.501u 0)
Ven      en_cmd     0 pwl(0 0 4u 0 4.001u {vddd})
Vclk     clk_cmd    0 pulse(0 {vddd} 3.8u 1n 1n 49n 100n)
Vrange   range_cmd  0 pwl(0 0 2u {vddd})

.ic v(xel.dl)=0.2
* A 2 ns step cap reads the power as 1 ns does (2.6577 against 2.6579 mW) in 16 % less time (design
* note 36).
.options method=gear reltol=1e-3 vntol=1e-5 klu
.save v(vdda) v(vddd) v(q_am) v(q_dda) v(q_ddd)
.tran 1n 6u 0 2n uic

.control
run
* supplies are flat over the window, so power is each supply's charge times its voltage
meas tran q_dda_from find v(q_dda) at=5u
meas tran q_dda_to   find v(q_dda) at=6u
meas tran q_ddd_from find v(q_ddd) at=5u
meas tran q_ddd_to   find v(q_ddd) at=6u
meas tran q_out_from find v(q_am) at=5u
meas tran q_out_to   find v(q_am) at=6u
meas tran vdda_level avg v(vdda) from=5u to=6u
meas tran vddd_level avg v(vddd) from=5u to=6u
let q_dda = (q_dda_to - q_dda_from) * 1n
let q_ddd = (q_ddd_to - q_ddd_from) * 1n
let q_out = (q_out_to - q_out_from) * 1p
let power_mw = -(vdda_level * q_dda + vddd_level * q_ddd) / 1e-6 * 1e3
let current_ua = q_out / 1e-6 * 1e6
let vdda_ua = -q_dda / 1e-6 * 1e6
echo "power_mw = $&power_mw"
echo "vdda_ua = $&vdda_ua"
echo "current_ua = $&current_ua"
rusage time
.endc
.end
