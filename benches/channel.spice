* channel: whole channel from the supply ramp under gs_ctrl, +-0.5 V at 10 MHz, each sign entered with EN low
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

* charge integrator on the ammeter, V(q_am) = charge / 1 pF
Fq_am    0 q_am vam 1
Cq_am    q_am 0 1p

* DAC: VREF+0.5 V, then VREF-0.5 V from 6.3 us while EN is low, following VDDA/2
Edac     dac_src  dac_offset vdda 0 0.5
Vdac     dac_offset 0 pwl(0 0.5 6.3u 0.5 6.301u -0.5)

* controller inputs: 20 MHz master clock, reset, division request
* Reset is released at 2.41 us, so slot 0 starts at 2.55 us, CLK at 2.6 us, and the first strobe of
* channel 0 runs from 2.7 to 3.45 us, the second, one 160-cycle frame later, from 10.7 to 11.45 us.
* The request asks for N = 2 at 6.01 us and for N = 1 again after the change has landed at 6.1 us, so
* EN falls at 6.05 us and rises only after the second strobe.
Vmaster  master   0 pulse(0 1 0 1n 1n 24n 50n)
Vrst_n   rst_n    0 pwl(0 0 2.41u 0 2.411u 1)
Vrequest request  0 pwl(0 0 6.01u 0 6.011u 1 6.11u 1 6.111u 0)

* gs_ctrl in Icarus, its outputs on the command nodes of channel_env.spice
Actl_in  [master rst_n request] [d_master d_rst_n d_request] ctl_in
.model ctl_in adc_bridge(in_low=0.5 in_high=0.5)
Actl     [d_master d_rst_n d_request] [d_clk d_range d_sample d_en] ctl
.model ctl d_cosim(simulation="ivlng" sim_args=["ctrl_channel"])
Actl_out [d_clk d_range d_sample d_en] [clk_cmd range_cmd sample_cmd en_cmd] ctl_out
.model ctl_out dac_bridge(out_low=0 out_high={vddd} out_undef=0)

* reltol 6e-4 reads every figure within 0.002 % or 1 mV of 3e-4 at all three corners in 11 % less time;
* 1e-3 stops with a time step too small at VREF (design note 36)
.options method=gear reltol=6e-4 klu
.save v(elec) v(vref) i(vam) v(q_am) v(vdda) v(xch.vo) v(xch.hold) v(sample) v(en) v(clk) v(xch.pd1)
.tran 1n 14u uic

.control
* d_cosim loads the simulation only when the analysis starts, so it is built here, in the run folder.
* A missing or broken build makes ngspice wait for Icarus until the run times out.
shell iverilog -g2012 -o ctrl_channel $ROOT/benches/ctrl_channel.sv $ROOT/rtl/gs_ctrl.sv
* ngspice drops trtol to 1 for XSPICE devices; 7 is the step control of the other channel benches
set xtrtol=7
run
let elec_dev = abs(v(elec) - v(vref))
let i_abs = abs(i(vam))
let near_rail = (v(xch.vo) gt v(vdda) - 0.2) + (v(xch.vo) lt 0.2)

* controller events
meas tran strobe_start_plus  when v(sample)=0.6 rise=1
meas tran strobe_end_plus    when v(sample)=0.6 fall=1
meas tran strobe_start_minus when v(sample)=0.6 rise=2
meas tran strobe_end_minus   when v(sample)=0.6 fall=2
meas tran en_rise_plus  when v(en)=0.6 rise=1
meas tran en_fall       when v(en)=0.6 fall=1
meas tran en_rise_minus when v(en)=0.6 rise=2

* EN rises over the run and before the first strobe
let en_high = v(en) gt 0.6
let last = length(en_high) - 1
let before_last = last - 1
let en_up = en_high[1,$&last] gt en_high[0,$&before_last]
let en_up_time = time[1,$&last]
let en_rises = mean(en_up) * length(en_up)
let en_before_strobe = mean(en_up * (en_up_time lt strobe_start_plus)) * length(en_up)

* first phase of arms C and D after each EN, and the CLK rise that starts it
* gs_nol starts C and D at the first CLK rise after a low half period with EN high, so the windows
* start at the CLK rise just ahead of the first PD1.
meas tran cd_start_plus  when v(xch.pd1)=1.5 rise=1 td=$&en_rise_plus
meas tran cd_start_minus when v(xch.pd1)=1.5 rise=1 td=$&en_rise_minus
let look_plus  = cd_start_plus - 45n
let look_minus = cd_start_minus - 45n
meas tran clk1_plus   when v(clk)=0.6 rise=1  td=$&look_plus
meas tran clk2_plus   when v(clk)=0.6 rise=2  td=$&look_plus
meas tran clk3_plus   when v(clk)=0.6 rise=3  td=$&look_plus
meas tran clk10_plus  when v(clk)=0.6 rise=10 td=$&look_plus
meas tran clk20_plus  when v(clk)=0.6 rise=20 td=$&look_plus
meas tran clk1_minus  when v(clk)=0.6 rise=1  td=$&look_minus
meas tran clk2_minus  when v(clk)=0.6 rise=2  td=$&look_minus
meas tran clk3_minus  when v(clk)=0.6 rise=3  td=$&look_minus
meas tran clk10_minus when v(clk)=0.6 rise=10 td=$&look_minus
meas tran clk20_minus when v(clk)=0.6 rise=20 td=$&look_minus

* power-up and CLK start with EN low
meas tran ramp_i   max i_abs    from=0.1u to=$&strobe_start_plus
meas tran ramp_v   max elec_dev from=0.1u to=$&strobe_start_plus

* charge displaced by each strobe with EN low
* gs_ctrl starts CLK 100 ns before the first strobe, so the charge that arms A and B draw from ELEC when
* they start falls in the power-up window, and each strobe window holds the HOLD step alone.
let strobe_from_plus  = strobe_start_plus - 50n
let strobe_to_plus    = en_rise_plus - 50n
let strobe_from_minus = strobe_start_minus - 50n
let strobe_to_minus   = en_rise_minus - 50n
meas tran q_strobe_plus_from find v(q_am) at=$&strobe_from_plus
meas tran q_strobe_plus_to   find v(q_am) at=$&strobe_to_plus
let q_strobe_plus = (q_strobe_plus_to - q_strobe_plus_from) * 1p
meas tran q_strobe_minus_from find v(q_am) at=$&strobe_from_minus
meas tran q_strobe_minus_to   find v(q_am) at=$&strobe_to_minus
let q_strobe_minus = (q_strobe_minus_to - q_strobe_minus_from) * 1p
meas tran hold_a find v(xch.hold) at=$&strobe_from_plus
meas tran hold_b find v(xch.hold) at=$&strobe_to_plus
meas tran hold_c find v(xch.hold) at=$&strobe_from_minus
meas tran hold_d find v(xch.hold) at=$&strobe_to_minus
let strobe_plus_ff  = q_strobe_plus / (hold_b - hold_a) * 1e15
let strobe_minus_ff = q_strobe_minus / (hold_d - hold_c) * 1e15

* parked quad, VO before each EN
let rail_to_plus  = en_rise_plus + 2u
let rail_to_minus = en_rise_minus + 2u
meas tran vo_pre_plus  find v(xch.vo) at=$&strobe_to_plus
meas tran vo_pre_minus find v(xch.vo) at=$&strobe_to_minus
meas tran rail_plus  integ near_rail from=$&en_rise_plus to=$&rail_to_plus
meas tran rail_minus integ near_rail from=$&en_rise_minus to=$&rail_to_minus

* first periods after EN, against the settled periods
meas tran q1_plus_from find v(q_am) at=$&clk1_plus
meas tran q1_plus_to   find v(q_am) at=$&clk2_plus
let q1_plus = (q1_plus_to - q1_plus_from) * 1p
meas tran q2_plus_from find v(q_am) at=$&clk2_plus
meas tran q2_plus_to   find v(q_am) at=$&clk3_plus
let q2_plus = (q2_plus_to - q2_plus_from) * 1p
meas tran q1_minus_from find v(q_am) at=$&clk1_minus
meas tran q1_minus_to   find v(q_am) at=$&clk2_minus
let q1_minus = (q1_minus_to - q1_minus_from) * 1p
meas tran q2_minus_from find v(q_am) at=$&clk2_minus
meas tran q2_minus_to   find v(q_am) at=$&clk3_minus
let q2_minus = (q2_minus_to - q2_minus_from) * 1p
meas tran q_plus_from find v(q_am) at=$&clk10_plus
meas tran q_plus_to   find v(q_am) at=$&clk20_plus
let q_plus = (q_plus_to - q_plus_from) * 1p
meas tran q_minus_from find v(q_am) at=$&clk10_minus
meas tran q_minus_to   find v(q_am) at=$&clk20_minus
let q_minus = (q_minus_to - q_minus_from) * 1p
let q_ss_plus  = q_plus / 10
let q_ss_minus = q_minus / 10
let first_err_1p = abs(q1_plus / q_ss_plus - 1) * 100
let first_err_2p = abs(q2_plus / q_ss_plus - 1) * 100
let first_err_1m = abs(q1_minus / q_ss_minus - 1) * 100
let first_err_2m = abs(q2_minus / q_ss_minus - 1) * 100
let first_err = max(max(first_err_1p, first_err_2p), max(first_err_1m, first_err_2m))

* untrimmed gain
let i_plus  = q_plus / (clk20_plus - clk10_plus)
let i_minus = q_minus / (clk20_minus - clk10_minus)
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

* controller timing seen by the channel
let strobe_end_plus_us  = strobe_end_plus * 1e6
let strobe_end_minus_us = strobe_end_minus * 1e6
let en_rise_plus_us     = en_rise_plus * 1e6
let en_fall_us          = en_fall * 1e6
let en_rise_minus_us    = en_rise_minus * 1e6
let cd_lag_plus_ns      = (cd_start_plus - clk1_plus) * 1e9
let cd_lag_minus_ns     = (cd_start_minus - clk1_minus) * 1e9
let clk_period_ns       = (clk20_plus - clk10_plus) / 10 * 1e9
echo "strobe_end_plus_us = $&strobe_end_plus_us"
echo "en_rise_plus_us = $&en_rise_plus_us"
echo "en_fall_us = $&en_fall_us"
echo "strobe_end_minus_us = $&strobe_end_minus_us"
echo "en_rise_minus_us = $&en_rise_minus_us"
echo "cd_lag_plus_ns = $&cd_lag_plus_ns"
echo "cd_lag_minus_ns = $&cd_lag_minus_ns"
echo "clk_period_ns = $&clk_period_ns"
echo "en_rises = $&en_rises"
echo "en_before_strobe = $&en_before_strobe"
rusage time
.endc
.end
