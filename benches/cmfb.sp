cmfb loop gain of the preamplifier
*-------------------------------------------------------------------------------
* cmfb.sp  common-mode loop gain of the preamplifier at the crossing
*-------------------------------------------------------------------------------
* The loop has no series wire to cut inside the cell, so it is opened at the
* feedback transconductance instead (return ratio). A test current drawn from
* the tail node stands in for the four common-mode devices, and with X equal to
* v(VCMS) over that current and gm their summed transconductance,
* T = -gm X / (1 + gm X). CRST is held high so the operating point is the
* auto-zeroed state that the fine crossing starts from.
.include ../cells/preamp.spice
.include ../cells/threshold.spice

*---------------------------------------- supplies and bias stand-ins
vdd     vdd    0      {vdd}
vcm     vcm    0      0.9
vcrst   crst   0      {vdd}
ibpre   vdd    ibpre  5u
ibthr   vdd    vcmo   5u

*---------------------------------------- device under test at the crossing
xdut    vdd 0 vcm vcm outp outn vcmo ibpre preamp
xthr    vdd 0 outp outn cmp vcmo vcm crst threshold
itest   xdut.tail 0 dc 0 ac 1

.control
op
let gm_cm = @m.xdut.xcmfba.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcmfbb.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcmfbc.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcmfbd.msky130_fd_pr__nfet_01v8[gm]
set gm_value = $&gm_cm
ac dec 50 1e3 1e10
let gx = $gm_value * v(xdut.vcms)
let loop = -gx / (1 + gx)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + ph_unity
let unity_gain_mhz = f_unity / 1e6
let dc_gain_db = loop_db[0]
print phase_margin_deg unity_gain_mhz dc_gain_db
.endc
.end
