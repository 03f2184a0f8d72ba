revramp power at 500 kS/s with the sequencer on transistors
*-------------------------------------------------------------------------------
* power.sp  one conversion, sequencer as sky130_fd_sc_hd transistors
*-------------------------------------------------------------------------------
.include ../build/logic/revramp_logic.spice
.include ../cells/revramp.spice
.include ../cells/revramp_core.spice
.include ../cells/cap_set.spice
.include ../cells/subadc.spice
.include ../cells/ladder.spice
.include ../cells/bias.spice
.include ../cells/switches.spice
.include ../cells/driver.spice

*---------------------------------------- supply and references
vdd    vdd_src   0 {vdd}
rdd    vdd_src   vdd 1
vrefp  vrefp_src 0 1.4
rrefp  vrefp_src vrefp 50
vcm    vcm_src   0 0.9
rcm    vcm_src   vcm 50
vrefn  vrefn_src 0 0.4
rrefn  vrefn_src vrefn 50

*---------------------------------------- input, clock, reset, trim
vin    vin_src   0 0.7
rin    vin_src   vin 100
vclk   clk_src   0 pulse(0 {vdd} 20n 0.2n 0.2n 83.1333n 166.6667n)
rclk   clk_src   clk 50
vrst   rst_src   0 pwl(0 {vdd} 2n {vdd} 2.2n 0 12n 0 12.2n {vdd})
rrst   rst_src   rst_n 1k
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}

*---------------------------------------- macro and output loads
xadc vdd 0 vin vrefp vcm vrefn clk rst_n trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid revramp
cl0 code0 0 20f
cl1 code1 0 20f
cl2 code2 0 20f
cl3 code3 0 20f
cl4 code4 0 20f
cl5 code5 0 20f
cl6 code6 0 20f
cl7 code7 0 20f
cl8 code8 0 20f
cl9 code9 0 20f
clv valid 0 20f

* KLU: the same solution as the default sparse solver, factored faster
.option klu
.save v(valid) v(vdd) i(vdd) i(vrefp) i(vcm) i(vrefn)
.tran 0.5n 1870n

* Power is averaged from the first clock edge to VALID, eleven periods of a
* conversion; the idle current is read before the clock starts.
.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran valid_at when v(valid)=$&half rise=1
meas tran idd avg i(vdd) from=20n to=$&valid_at
meas tran irefp avg i(vrefp) from=20n to=$&valid_at
meas tran icm avg i(vcm) from=20n to=$&valid_at
meas tran irefn avg i(vrefn) from=20n to=$&valid_at
meas tran idle avg i(vdd) from=8n to=18n
let vdd_mw = -idd * supply * 1e3
let ref_mw = -(irefp * 1.4 + icm * 0.9 + irefn * 0.4) * 1e3
let total_mw = vdd_mw + ref_mw
let idle_ua = -idle * 1e6
print vdd_mw ref_mw total_mw idle_ua
.endc
.end
