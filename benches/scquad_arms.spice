Switched capacitance of each arm of gs_scquad
* -----------------------------------------------------------------------------------------------------
* scquad_arms.spice   Switched capacitance of each quad arm
* -----------------------------------------------------------------------------------------------------
.options reltol=1e-4 abstol=1e-14 klu

* Arms A and B switch on P1 and P2, arms C and D on their own lines, in separate runs. An arm's charge
* per period is read at a node that no other switching arm touches (A at VREF, B at VO, C at VIN, D at
* VO), with both signs of the step so that charge injection drops out. The charge per volt counts the
* top plate's wiring to every net. An AC reading at the arm's first node would lose twice the wiring
* to that node, which differs between arms.
.param step = 0.2
.param sign = 1
.param run_ab = 1
.param run_cd = 0
.param high = {vdd}

* supplies
Vdda  vdda  0  {vdd}
Vssa  vssa  0  0

* arm nodes, the step falls from the first node of each arm to its second
Vvref  vref  0  {vdd/2 + sign*step}
Vvin   vin   0  {vdd/2 + sign*step}
Vn     n     0  {vdd/2}
Velec  elec  0  {vdd/2}
Vvo    vo    0  {vdd/2 - sign*step}

* gate lines, period 100 ns. An arm that does not run keeps its first switch closed, so no top plate
* floats at the operating point.
Vp1    p1    0  pulse({high} {high - run_ab*high} 44n 1n 1n 54n 100n)
Vp1b   p1b   0  pulse(0 {run_ab*high} 44n 1n 1n 54n 100n)
Vp2    p2    0  pulse(0 {run_ab*high} 50n 1n 1n 44n 100n)
Vp2b   p2b   0  pulse({high} {high - run_ab*high} 50n 1n 1n 44n 100n)
Vpc1   pc1   0  pulse({high} {high - run_cd*high} 44n 1n 1n 54n 100n)
Vpc1b  pc1b  0  pulse(0 {run_cd*high} 44n 1n 1n 54n 100n)
Vpc2   pc2   0  pulse(0 {run_cd*high} 50n 1n 1n 44n 100n)
Vpc2b  pc2b  0  pulse({high} {high - run_cd*high} 50n 1n 1n 44n 100n)
Vpd1   pd1   0  pulse({high} {high - run_cd*high} 44n 1n 1n 54n 100n)
Vpd1b  pd1b  0  pulse(0 {run_cd*high} 44n 1n 1n 54n 100n)
Vpd2   pd2   0  pulse(0 {run_cd*high} 50n 1n 1n 44n 100n)
Vpd2b  pd2b  0  pulse({high} {high - run_cd*high} 50n 1n 1n 44n 100n)

* charge integrators on the sources that take the arms' charge, V(q_*) = charge / 0.1 pF
* An integrator node has no DC path of its own, so .ic holds it at zero for the operating point.
Fq_vref  0 q_vref vvref 1
Cq_vref  q_vref 0 0.1p
Fq_vin   0 q_vin  vvin  1
Cq_vin   q_vin  0 0.1p
Fq_vo    0 q_vo   vvo   1
Cq_vo    q_vo   0 0.1p
.ic v(q_vref)=0 v(q_vin)=0 v(q_vo)=0

* device under test
Xdut  vin vref n elec vo p1 p1b p2 p2b pc1 pc1b pc2 pc2b pd1 pd1b pd2 pd2b vdda vssa gs_scquad

.control
* charge drawn from a source over the third period, both switches open at its ends
tran 0.05n 350n 0 0.5n
meas tran qa_up_from find v(q_vref) at=247.5n
meas tran qa_up_to find v(q_vref) at=347.5n
let qa_up = (qa_up_to - qa_up_from) * 0.1p
meas tran qb_up_from find v(q_vo) at=247.5n
meas tran qb_up_to find v(q_vo) at=347.5n
let qb_up = (qb_up_to - qb_up_from) * 0.1p
set qa_up = "$&qa_up"
set qb_up = "$&qb_up"
alterparam sign = -1
reset
tran 0.05n 350n 0 0.5n
meas tran qa_down_from find v(q_vref) at=247.5n
meas tran qa_down_to find v(q_vref) at=347.5n
let qa_down = (qa_down_to - qa_down_from) * 0.1p
meas tran qb_down_from find v(q_vo) at=247.5n
meas tran qb_down_to find v(q_vo) at=347.5n
let qb_down = (qb_down_to - qb_down_from) * 0.1p
set qa_down = "$&qa_down"
set qb_down = "$&qb_down"

alterparam run_ab = 0
alterparam run_cd = 1
reset
tran 0.05n 350n 0 0.5n
meas tran qc_down_from find v(q_vin) at=247.5n
meas tran qc_down_to find v(q_vin) at=347.5n
let qc_down = (qc_down_to - qc_down_from) * 0.1p
meas tran qd_down_from find v(q_vo) at=247.5n
meas tran qd_down_to find v(q_vo) at=347.5n
let qd_down = (qd_down_to - qd_down_from) * 0.1p
set qc_down = "$&qc_down"
set qd_down = "$&qd_down"
alterparam sign = 1
reset
tran 0.05n 350n 0 0.5n
meas tran qc_up_from find v(q_vin) at=247.5n
meas tran qc_up_to find v(q_vin) at=347.5n
let qc_up = (qc_up_to - qc_up_from) * 0.1p
meas tran qd_up_from find v(q_vo) at=247.5n
meas tran qd_up_to find v(q_vo) at=347.5n
let qd_up = (qd_up_to - qd_up_from) * 0.1p
set qc_up = "$&qc_up"
set qd_up = "$&qd_up"

* ngspice counts a source's current positive into its positive terminal, so with the step up the first
* node's source, which delivers the charge, reads negative and VO, which takes it in, reads positive.
let c_arm_a_ff = 1e15*($qa_down - $qa_up)/(2*0.2)
let c_arm_b_ff = 1e15*($qb_up - $qb_down)/(2*0.2)
let c_arm_c_ff = 1e15*($qc_down - $qc_up)/(2*0.2)
let c_arm_d_ff = 1e15*($qd_up - $qd_down)/(2*0.2)
let mean_ff = (c_arm_a_ff + c_arm_b_ff + c_arm_c_ff + c_arm_d_ff)/4
let epsilon_pct = 100*abs(c_arm_a_ff + c_arm_d_ff - c_arm_b_ff - c_arm_c_ff)/mean_ff
echo c_arm_a_ff = $&c_arm_a_ff
echo c_arm_b_ff = $&c_arm_b_ff
echo c_arm_c_ff = $&c_arm_c_ff
echo c_arm_d_ff = $&c_arm_d_ff
echo epsilon_pct = $&epsilon_pct
rusage time
.endc

.end
