* channel: whole channel from the supply ramp, +-0.5 V at 10 MHz, each sign entered with EN low
* -----------------------------------------------------------------------------------------------------
* channel.spice   Untrimmed gain and enable transients of the whole channel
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

* DAC: VREF+0.5 V, then VREF-0.5 V from 6.3 us, following VDDA/2
Edac     dac_src  dac_offset vdda 0 0.5
Vdac     dac_offset 0 pwl(0 0.5 6.3u 0.5 6.301u -0.5)

* controller commands
* EN rises after each strobe and falls before the second, so both signs start from the parked quad. The
* phases of arms C and D start at the CLK rise after the next low half period, 4.1 us and 8.1 us.
Vsample  sample_cmd 0 pwl(0 0 2.5u 0 2.501u {vddd} 3.5u {vddd} 3.501u 0 6.5u 0 6.501u {vddd} 7.5u {vddd} 7.501u 0)
Ven      en_cmd     0 pwl(0 0 4u 0 4.001u {vddd} 6.2u {vddd} 6.201u 0 8u 0 8.001u {vddd})
Vclk     clk_cmd    0 pulse(0 {vddd} 0 1n 1n 49n 100n)
Vrange   range_cmd  0 pwl(0 0 2u {vddd})

.options method=gear reltol=1e-4
.save v(elec) v(vref) i(vam) v(vdda) v(xch.vo) v(xch.hold)
.tran 1n 10u uic

.control
run
let elec_dev = abs(v(elec) - v(vref))
let i_abs = abs(i(vam))
let near_rail = (v(xch.vo) gt v(vdda) - 0.2) + (v(xch.vo) lt 0.2)

* power-up with EN low
meas tran ramp_i   max i_abs    from=0.1u to=2.5u
meas tran ramp_v   max elec_dev from=0.1u to=2.5u

* charge displaced by each strobe with EN low
meas tran q_strobe_plus  integ i(vam) from=2.45u to=3.95u
meas tran q_strobe_minus integ i(vam) from=6.45u to=7.95u
meas tran hold_a find v(xch.hold) at=2.45u
meas tran hold_b find v(xch.hold) at=3.95u
meas tran hold_c find v(xch.hold) at=6.45u
meas tran hold_d find v(xch.hold) at=7.95u
let strobe_plus_ff  = q_strobe_plus / (hold_b - hold_a) * 1e15
let strobe_minus_ff = q_strobe_minus / (hold_d - hold_c) * 1e15

* parked quad, VO before each EN
meas tran vo_pre_plus  find v(xch.vo) at=3.95u
meas tran vo_pre_minus find v(xch.vo) at=7.95u
meas tran rail_plus  integ near_rail from=4u to=6u
meas tran rail_minus integ near_rail from=8u to=10u

* first periods after EN, against the settled periods
meas tran q1_plus  integ i(vam) from=4.1u to=4.2u
meas tran q2_plus  integ i(vam) from=4.2u to=4.3u
meas tran q1_minus integ i(vam) from=8.1u to=8.2u
meas tran q2_minus integ i(vam) from=8.2u to=8.3u
meas tran q_plus   integ i(vam) from=5u to=6u
meas tran q_minus  integ i(vam) from=9u to=10u
let q_ss_plus  = q_plus / 10
let q_ss_minus = q_minus / 10
let first_err_1p = abs(q1_plus / q_ss_plus - 1) * 100
let first_err_2p = abs(q2_plus / q_ss_plus - 1) * 100
let first_err_1m = abs(q1_minus / q_ss_minus - 1) * 100
let first_err_2m = abs(q2_minus / q_ss_minus - 1) * 100
let first_err = max(max(first_err_1p, first_err_2p), max(first_err_1m, first_err_2m))

* untrimmed gain
let i_plus  = q_plus / 1e-6
let i_minus = q_minus / 1e-6
let gain_err = ((i_plus - i_minus) / 2 / (0.5 * 10e6 * 200f) - 1) * 100

let i_plus_ua = i_plus * 1e6
let i_minus_ua = i_minus * 1e6
let ramp_current_ua = ramp_i * 1e6
let ramp_elec_mv = ramp_v * 1e3
let rail_plus_ns = rail_plus * 1e9
let rail_minus_ns = rail_minus * 1e9
let q1_plus_fc = q1_plus * 1e15
let q2_plus_fc = q2_plus * 1e15
let q1_minus_fc = q1_minus * 1e15
let q2_minus_fc = q2_minus * 1e15
let q_ss_plus_fc = q_ss_plus * 1e15
let q_ss_minus_fc = q_ss_minus * 1e15
echo "i_plus_ua = $&i_plus_ua"
echo "i_minus_ua = $&i_minus_ua"
echo "ramp_current_ua = $&ramp_current_ua"
echo "ramp_elec_mv = $&ramp_elec_mv"
echo "strobe_plus_ff = $&strobe_plus_ff"
echo "strobe_minus_ff = $&strobe_minus_ff"
let vo_pre_min = min(vo_pre_plus, vo_pre_minus)
let vo_pre_max = max(vo_pre_plus, vo_pre_minus)
let rail_ns = rail_plus_ns + rail_minus_ns
echo "vo_pre_min_v = $&vo_pre_min"
echo "vo_pre_max_v = $&vo_pre_max"
echo "rail_ns = $&rail_ns"
echo "vo_pre_plus_v = $&vo_pre_plus"
echo "vo_pre_minus_v = $&vo_pre_minus"
echo "rail_plus_ns = $&rail_plus_ns"
echo "rail_minus_ns = $&rail_minus_ns"
echo "q1_plus_fc = $&q1_plus_fc"
echo "q2_plus_fc = $&q2_plus_fc"
echo "q_ss_plus_fc = $&q_ss_plus_fc"
echo "q1_minus_fc = $&q1_minus_fc"
echo "q2_minus_fc = $&q2_minus_fc"
echo "q_ss_minus_fc = $&q_ss_minus_fc"
echo "first_err_pct = $&first_err"
echo "gain_err_pct = $&gain_err"
.endc
.end
