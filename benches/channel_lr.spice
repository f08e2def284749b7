* channel_lr: low-range enable transients of the whole channel, +-100 mV at 500 Hz
* -----------------------------------------------------------------------------------------------------
* channel_lr.spice   Low-range enable transients of the whole channel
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

* charge integrator on the ammeter, V(q_am) = charge / 0.2 pF
Fq_am    0 q_am vam 1
Cq_am    q_am 0 0.2p

* DAC: VREF+0.1 V, then VREF-0.1 V from 8.06 ms
Edac     dac_src  dac_offset vdda 0 0.5
Vdac     dac_offset 0 pwl(0 0.1 8.06m 0.1 8.06001m -0.1)

* controller commands
* The top plates of A and B hold no charge after the supply ramp, so VO sits at a rail until they have
* switched through both phases. EN therefore rises one full CLK period after power-up. Arms C and D
* start at the CLK rise after the next low half period, 4 ms and 10 ms.
Vsample  sample_cmd 0 pwl(0 0 2.1u 0 2.101u {vddd} 3.1u {vddd} 3.101u 0 8.07m 0 8.07001m {vddd} 8.071m {vddd} 8.07101m 0)
Ven      en_cmd     0 pwl(0 0 2.01m 0 2.01001m {vddd} 8.05m {vddd} 8.05001m 0 8.08m 0 8.08001m {vddd})
Vclk     clk_cmd    0 pulse(0 {vddd} 0 1n 1n 0.999999m 2m)
Vrange   range_cmd  0 0

* reltol 3e-4 stopped in the supply ramp with the 3 pF on VIN, and signoff counts a run whose log holds a
* stop as failed, so the deck runs at 1e-4 (design note 39)
.options method=gear reltol=1e-4 vntol=1e-5
.save v(elec) v(q_am) v(vdda) v(xch.vo) v(xch.hold)
.tran 2u 14m 0 40u uic

.control
run

let near_rail = (v(xch.vo) gt v(vdda) - 0.2) + (v(xch.vo) lt 0.2)

* charge displaced by the second strobe with EN low
meas tran q_strobe_from find v(q_am) at=8.065m
meas tran q_strobe_to   find v(q_am) at=8.079m
let q_strobe = (q_strobe_to - q_strobe_from) * 0.2p
meas tran hold_a find v(xch.hold) at=8.065m
meas tran hold_b find v(xch.hold) at=8.079m
let strobe_ff = q_strobe / (hold_b - hold_a) * 1e15

* parked quad, VO before each EN
meas tran vo_pre_plus  find v(xch.vo) at=2.009m
meas tran vo_pre_minus find v(xch.vo) at=8.079m
meas tran rail_plus  integ near_rail from=2.01m to=8m
meas tran rail_minus integ near_rail from=8.08m to=14m

* first two periods after EN, against the nominal 20 fC packet
meas tran q1_plus_from find v(q_am) at=4m
meas tran q1_plus_to   find v(q_am) at=6m
let q1_plus = (q1_plus_to - q1_plus_from) * 0.2p
meas tran q2_plus_from find v(q_am) at=6m
meas tran q2_plus_to   find v(q_am) at=8m
let q2_plus = (q2_plus_to - q2_plus_from) * 0.2p
meas tran q1_minus_from find v(q_am) at=10m
meas tran q1_minus_to   find v(q_am) at=12m
let q1_minus = (q1_minus_to - q1_minus_from) * 0.2p
meas tran q2_minus_from find v(q_am) at=12m
meas tran q2_minus_to   find v(q_am) at=14m
let q2_minus = (q2_minus_to - q2_minus_from) * 0.2p
let first_err_1p = abs(q1_plus / 20f - 1) * 100
let first_err_2p = abs(q2_plus / 20f - 1) * 100
let first_err_1m = abs(q1_minus / -20f - 1) * 100
let first_err_2m = abs(q2_minus / -20f - 1) * 100
let first_err = max(max(first_err_1p, first_err_2p), max(first_err_1m, first_err_2m))

let rail_plus_us = rail_plus * 1e6
let rail_minus_us = rail_minus * 1e6
let q1_plus_fc = q1_plus * 1e15
let q2_plus_fc = q2_plus * 1e15
let q1_minus_fc = q1_minus * 1e15
let q2_minus_fc = q2_minus * 1e15
echo "strobe_ff = $&strobe_ff"
let vo_pre_min = min(vo_pre_plus, vo_pre_minus)
let vo_pre_max = max(vo_pre_plus, vo_pre_minus)
let rail_us = rail_plus_us + rail_minus_us
echo "vo_pre_min_v = $&vo_pre_min"
echo "vo_pre_max_v = $&vo_pre_max"
echo "rail_us = $&rail_us"
echo "vo_pre_plus_v = $&vo_pre_plus"
echo "vo_pre_minus_v = $&vo_pre_minus"
echo "rail_plus_us = $&rail_plus_us"
echo "rail_minus_us = $&rail_minus_us"
echo "q1_plus_fc = $&q1_plus_fc"
echo "q2_plus_fc = $&q2_plus_fc"
echo "q1_minus_fc = $&q1_minus_fc"
echo "q2_minus_fc = $&q2_minus_fc"
echo "first_err_pct = $&first_err"
rusage time
.endc
.end
