comparator decision time of the drawn core
*-------------------------------------------------------------------------------
* core_decision.sp  comparator decision time at the coarse and fine crossings
*-------------------------------------------------------------------------------
* VC moves as the summing node does in one low half: it leaves the reset level,
* rises through VANT and falls through VCM at 10 mV/ns. The phase latch sets
* Q1 and Q2 at the two decisions, so only ports are probed.
.include ../cells/revramp_core.spice

*---------------------------------------- supplies and bias stand-ins
vdd     vdd    0      {vdd}
vcm     vcm    0      0.9
vant    vant   0      0.85
vvo     vo     0      0.9
ibpre   vdd    ibpre  5u
ibthr   vdd    ibthr  5u
ibfin   vdd    ibfin  5u
ibcrs   ibcrs  0      5u

*---------------------------------------- controls through driver resistance, trim code 8
vrun    run_d  0      {vdd}
vcrst   crst_d 0      pwl(0 {vdd} 40n {vdd} 40.2n 0)
vpr     pr_d   0      pwl(0 {vdd} 50n {vdd} 50.2n 0)
vclkp   clkp_d 0      pwl(0 {vdd} 60n {vdd} 60.2n 0)
vt3     t3_d   0      {vdd}
rrun    run_d  run    1k
rcrst   crst_d crst   1k
rpr     pr_d   pr     1k
rclkp   clkp_d clkp   1k
rt3     t3_d   t3     1k

*---------------------------------------- summing node stand-in
vvc     vc_d   0      pwl(0 0.9 40n 0.9 50n 0.8 62n 0.8 72n 0.95 80n 0.95 100n 0.75)
rvc     vc_d   vc     1k
cvc     vc     0      0.5p

*---------------------------------------- core and the logic inputs it drives
xdut    vdd 0 vc vo vcm vant crst clkp pr run 0 0 0 t3 ibpre ibthr ibcrs ibfin s stb q1 q2 revramp_core
cs      s      0      5f
cstb    stb    0      5f
cq1     q1     0      5f
cq2     q2     0      5f

.control
tran 0.02n 110n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran coarse_crossing when v(vc)=0.85 rise=1 td=62n
meas tran coarse_set when v(q1)=$&half rise=1 td=60n
meas tran fine_crossing when v(vc)=0.9 fall=1 td=80n
meas tran fine_set when v(q2)=$&half rise=1 td=80n
let coarse_decision_ns = (coarse_set - coarse_crossing) * 1e9
let fine_decision_ns = (fine_set - fine_crossing) * 1e9
print coarse_decision_ns fine_decision_ns
.endc
.end
