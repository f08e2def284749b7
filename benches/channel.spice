* channel: whole channel from the supply ramp, +-0.5 V at 10 MHz
* -----------------------------------------------------------------------------------------------------
* channel.spice   Untrimmed gain of the whole channel from power-up
* -----------------------------------------------------------------------------------------------------
.include benches/electrode.spice
.include cells/gs_channel.spice
.include benches/channel_env.spice

* supplies ramp together over 2 us
Vdda     vdda     0 pwl(0 0 2u {vdd})
Vddd     vddd     0 pwl(0 0 2u {vddd})
Vddd_ctl vddd_ctl 0 pwl(0 0 2u {vddd})
Ece      ce_ref   0 vdda 0 0.5
Vam      elec_dut elec 0

* DAC: VREF+0.5 V, then VREF-0.5 V from 6 us, following VDDA/2
Edac     dac_src  dac_offset vdda 0 0.5
Vdac     dac_offset 0 pwl(0 0.5 6u 0.5 6.001u -0.5)

* controller commands; EN rises after the first strobe
Vsample  sample_cmd 0 pwl(0 0 2.5u 0 2.501u {vddd} 3.5u {vddd} 3.501u 0 6.5u 0 6.501u {vddd} 7.5u {vddd} 7.501u 0)
Ven      en_cmd     0 pwl(0 0 4u 0 4.001u {vddd})
Vclk     clk_cmd    0 pulse(0 {vddd} 0 1n 1n 49n 100n)
Vrange   range_cmd  0 pwl(0 0 2u {vddd})

.options method=gear reltol=1e-4
.save v(elec) v(vref) i(vam)
.tran 1n 10u uic

.control
run
let elec_dev = abs(v(elec) - v(vref))
let i_abs = abs(i(vam))
meas tran ramp_i   max i_abs    from=0.1u to=2.5u
meas tran ramp_v   max elec_dev from=0.1u to=2.5u
meas tran q_plus   integ i(vam) from=5u to=6u
meas tran q_minus  integ i(vam) from=9u to=10u
let i_plus  = q_plus / 1e-6
let i_minus = q_minus / 1e-6
let gain_err = ((i_plus - i_minus) / 2 / (0.5 * 10e6 * 200f) - 1) * 100
let i_plus_ua = i_plus * 1e6
let i_minus_ua = i_minus * 1e6
let ramp_current_ua = ramp_i * 1e6
let ramp_elec_mv = ramp_v * 1e3
echo "i_plus_ua = $&i_plus_ua"
echo "i_minus_ua = $&i_minus_ua"
echo "ramp_current_ua = $&ramp_current_ua"
echo "ramp_elec_mv = $&ramp_elec_mv"
echo "gain_err_pct = $&gain_err"
.endc
.end
