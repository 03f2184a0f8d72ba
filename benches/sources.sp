ramp sources, DC sweep of the I1 and I2 outputs
*-------------------------------------------------------------------------------
* sources.sp  DC sweep of the coarse and fine ramp sources
*-------------------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/coarse_source.spice
.include ../cells/fine_source.spice

*---------------------------------------- supply and bias
vdd       vdd   0     {vdd}
xbias     vdd   0     pre   thr   fin   crs   bias
* stand-ins for the comparator inputs
xpre      pre   pre   0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthr      thr   thr   0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---------------------------------------- sources under test, enabled
* The trim pins copy VDD with a gain of 0 or 1, so alter can set a code at any corner.
ven       en    0     {vdd}
venb      enb   0     0
et0       t0    0     vdd   0     0
et1       t1    0     vdd   0     0
et2       t2    0     vdd   0     0
et3       t3    0     vdd   0     1
xcoarse   vdd   0     outc  en    enb   crs   coarse_source
xfine     vdd   0     outf  en    enb   fin   t0    t1    t2    t3    fine_source

*---------------------------------------- common output sweep
vout      out   0     0.7
vmc       out   outc  0
vmf       outf  out   0

.control
* code 8, swept to the supply
op
let supply = v(vdd)
dc vout 0.36 $&supply 0.02
let i1 = -i(vmc)*1e6
let i2 = -i(vmf)*1e6
meas dc i1_ua find i1 at=0.7
let err = abs(i1/i1_ua - 1)
let err_above = err * (v(out) gt 0.69)
* At a high supply and low temperature I1 can stay within 2% all the way up,
* and then the headroom found is the end of the sweep, not a failed measure.
if vecmax(err_above) > 0.02
  meas dc coarse_headroom_v when err=0.02 rise=1 from=0.7
else
  let coarse_headroom_v = v(out)[length(v(out)) - 1]
  print coarse_headroom_v
end
meas dc i2_code8_ua find i2 at=0.7
meas dc i2_at_038 find i2 at=0.38
meas dc i2_at_042 find i2 at=0.42
meas dc i2_at_138 find i2 at=1.38
meas dc i2_at_142 find i2 at=1.42
let i1_over_i2 = i1_ua/i2_code8_ua
let rout_low = 0.04/(i2_at_042 - i2_at_038)
let rout_high = 0.04/(i2_at_142 - i2_at_138)
let i2_rout_mohm = rout_low
if rout_high < rout_low
  let i2_rout_mohm = rout_high
end
print i1_over_i2 i2_rout_mohm

* codes 0 and 15 on the same bias
alter et3 gain=0
dc vout 0.68 0.72 0.02
let i2 = -i(vmf)*1e6
meas dc i2_code0_ua find i2 at=0.7
* codes 12 and 15: output resistance over the swing, as at code 8; each
* figure is printed before the next sweep opens a new plot
alter et2 gain=1
alter et3 gain=1
dc vout 0.36 1.44 0.02
let i2 = -i(vmf)*1e6
meas dc i2_12_038 find i2 at=0.38
meas dc i2_12_042 find i2 at=0.42
meas dc i2_12_138 find i2 at=1.38
meas dc i2_12_142 find i2 at=1.42
let i2_rout_code12_mohm = 0.04/(i2_12_042 - i2_12_038)
if 0.04/(i2_12_142 - i2_12_138) < i2_rout_code12_mohm
  let i2_rout_code12_mohm = 0.04/(i2_12_142 - i2_12_138)
end
print i2_rout_code12_mohm
alter et0 gain=1
alter et1 gain=1
dc vout 0.36 1.44 0.02
let i2 = -i(vmf)*1e6
meas dc i2_code15_ua find i2 at=0.7
meas dc i2_15_038 find i2 at=0.38
meas dc i2_15_042 find i2 at=0.42
meas dc i2_15_138 find i2 at=1.38
meas dc i2_15_142 find i2 at=1.42
let i2_rout_code15_mohm = 0.04/(i2_15_042 - i2_15_038)
if 0.04/(i2_15_142 - i2_15_138) < i2_rout_code15_mohm
  let i2_rout_code15_mohm = 0.04/(i2_15_142 - i2_15_138)
end
print i2_rout_code15_mohm
.endc
.end
