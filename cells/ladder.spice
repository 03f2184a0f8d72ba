*-------------------------------------------------------------------------------
* ladder.spice  threshold ladder and reference decoupling
*-------------------------------------------------------------------------------
.subckt ladder VSS VREFP VCM VREFN VTHH VTHL VANT

*---------------------------------------- upper half, 31 kOhm units
* The ladder current flows through the reference pins' source impedance and
* shortens the DAC span, so the ladder is kept at 250 kOhm (4 uA, 0.04% of the
* span behind 50 Ohm).
xr_top1   VREFP     top1      VSS sky130_fd_pr__res_high_po w=1.41 l=129.6  $ 125 mV at 4 uA
xr_top2   top1      top2      VSS sky130_fd_pr__res_high_po w=1.41 l=129.6
xr_top3   top2      VTHH      VSS sky130_fd_pr__res_high_po w=1.41 l=129.6
xr_top4   VTHH      VCM       VSS sky130_fd_pr__res_high_po w=1.41 l=129.6

*---------------------------------------- fine taps below VCM, 3.1 kOhm units
* Each unit drops 12.5 mV. The taps are named by their distance below VCM.
xr_fine1  VCM       tap_12m5  VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine2  tap_12m5  tap_25m   VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine3  tap_25m   tap_37m5  VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine4  tap_37m5  tap_50m   VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine5  tap_50m   tap_62m5  VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine6  tap_62m5  tap_75m   VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine7  tap_75m   tap_87m5  VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine8  tap_87m5  tap_100m  VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine9  tap_100m  tap_112m5 VSS sky130_fd_pr__res_high_po w=1.41 l=7.53
xr_fine10 tap_112m5 VTHL      VSS sky130_fd_pr__res_high_po w=1.41 l=7.53

*---------------------------------------- lower half
xr_bot1   VTHL      bot1      VSS sky130_fd_pr__res_high_po w=1.41 l=129.6
xr_bot2   bot1      bot2      VSS sky130_fd_pr__res_high_po w=1.41 l=129.6
xr_bot3   bot2      VREFN     VSS sky130_fd_pr__res_high_po w=1.41 l=129.6

*---------------------------------------- anticipation tap
* VANT carries no DC current, so this strap sets delta alone. Move its first
* node to another fine tap to change delta in 12.5 mV steps.
xr_ant    tap_87m5  VANT      VSS sky130_fd_pr__res_high_po w=1.41 l=7.53  $ delta = 87.5 mV, for the drawn core's coarse delay

*---------------------------------------- decoupling
xc_thh  VTHH  VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF against latch kickback
xc_thl  VTHL  VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc_ant  VANT  VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF against reference switching
xc_refp VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6  $ 4 pF, DAC charge behind 50 Ohm
xc_cm   VCM   VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xc_refn VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

.ends ladder
