bias start-up from a 1 us and a 100 us supply ramp
*-------------------------------------------------------------------------------
* startup.sp  bias start-up with its real loads
*-------------------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/revramp_core.spice

.param tramp=1u

*---------------------------------------- supply ramp from 0 V
vdd       vdd   0     pwl(0 0 {tramp} {vdd})

*---------------------------------------- references from the bench
vcm       vcm   0     0.9
vant      vant  0     0.85

*---------------------------------------- bias loaded by the core, held in its reset state
xbias     vdd   0     pre   thr   finm  crs   bias
vmfin     finm  fin   0
xcore     vdd   0     vcm   vo    vcm   vant  vdd   vdd   vdd   0     0     0     0     vdd
+         pre   thr   crs   fin   s     stb   q1    q2    revramp_core
cvo       vo    0     1.5p

* Gear integration, because the trapezoidal rule rang by 10% in the measured
* bias current at ss_cold long after it had settled.
.option method=gear

.control
* 1 us ramp
tran 20n 41u
let ifin = i(vmfin)
meas tran final_1us avg ifin from=36u to=41u
* last time the IBFIN current is 2% away from its final value
let err = abs(ifin/final_1us - 1)
meas tran last_1us when err=0.02 cross=last
let settle_1us_us = (last_1us - 1u)*1e6
if settle_1us_us < 0
  let settle_1us_us = 0
end
* A bias that never starts reads as the whole run.
if final_1us < 1u
  let settle_1us_us = 40
end
print settle_1us_us

* 100 us ramp
alterparam tramp=100u
reset
tran 50n 140u
let ifin = i(vmfin)
meas tran final_100us avg ifin from=135u to=140u
let err = abs(ifin/final_100us - 1)
meas tran last_100us when err=0.02 cross=last
let settle_100us_us = (last_100us - 100u)*1e6
if settle_100us_us < 0
  let settle_100us_us = 0
end
if final_100us < 1u
  let settle_100us_us = 40
end
print settle_100us_us

* worse of the two
let settle_us = tran1.settle_1us_us
if settle_100us_us > settle_us
  let settle_us = settle_100us_us
end
print settle_us
.endc
.end
