*-------------------------------------------------------------------------------
* cap_set.spice  capacitor set with DAC and summing-node switches
*-------------------------------------------------------------------------------
.subckt cap_set VDD VSS VO VC VCM VREFP VREFN SUM XCON TOV DP DZ DN OS

*---------------------------------------- control complements
xinv_sum_n    sum_bar    SUM        VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_sum_p    sum_bar    SUM        VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_sumd_n   sum_buf    sum_bar    VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_sumd_p   sum_buf    sum_bar    VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_xcon_n   xcon_bar   XCON       VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_xcon_p   xcon_bar   XCON       VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_xconb_n  xcon_buf   xcon_bar   VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_xconb_p  xcon_buf   xcon_bar   VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_tov_n    tov_bar    TOV        VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_tov_p    tov_bar    TOV        VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_dp_n     dp_bar     DP         VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_dp_p     dp_bar     DP         VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_dz_n     dz_bar     DZ         VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_dz_p     dz_bar     DZ         VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_os_n     os_bar     OS         VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_os_p     os_bar     OS         VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

*---------------------------------------- late complements for the bottom plates
* Every bootstrap keeps its bottom plate on VSS for three gate delays after
* the switch starts to close, so the gate charge is drawn while the plate is
* still held. Released at once, the plate swung below VSS and the hold devices
* saw up to 2.47 V at ff_hot. The summing and comparator switches connect the
* plate to VREFN one delay later again, through a device of their own, because
* a plate held on VSS while the boosted gate opens the usual follower would
* draw charge from VREFN and move the residue. The late stages of the summing,
* comparator, DZ and TOV switches fall through a long pull-down into a gate
* load, so the plate is held until the boosted gate has charged: released three
* plain delays after closing, the summing plate followed the top plate down to
* 0.12 V below VSS at ff_hot while the gate still drew charge.
xinv_suml_n   sum_late   sum_buf    VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
xc_sum_late   VSS        sum_late   VSS       VSS       sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ holds the plate until the gate has charged
xinv_suml_p   sum_late   sum_buf    VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_sumlb_n  sum_lbuf   sum_late   VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_sumlb_p  sum_lbuf   sum_late   VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_sumdlb_n sumd_lbuf  sum_lbuf   VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_sumdlb_p sumd_lbuf  sum_lbuf   VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_xconl_n  xcon_late  xcon_buf   VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
xc_xcon_late  VSS        xcon_late  VSS       VSS       sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ holds the plate until the gate has charged
xinv_xconl_p  xcon_late  xcon_buf   VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_xconlb_n xcon_lbuf  xcon_late  VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_xconlb_p xcon_lbuf  xcon_late  VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_tovb_n   tov_buf    tov_bar    VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_tovb_p   tov_buf    tov_bar    VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_tovl_n   tov_late   tov_buf    VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_tovl_p   tov_late   tov_buf    VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xc_tov_late   VSS        tov_late   VSS       VSS       sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ slows the release, takes the kick from the plate
xinv_dzb_n    dz_buf     dz_bar     VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xinv_dzb_p    dz_buf     dz_bar     VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xinv_dzl_n    dz_late    dz_buf     VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58
xc_dz_late    VSS        dz_late    VSS       VSS       sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58   $ holds the plate until the gate has charged
xinv_dzl_p    dz_late    dz_buf     VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

*---------------------------------------- capacitors
xc1           x         b1        sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62  $ 500 fF with perimeter
xc2           x         VO        sky130_fd_pr__cap_mim_m3_1 w=15.62 l=15.62  $ matches C1
xc_os         x         bos       sky130_fd_pr__cap_mim_m3_1 w=4.56  l=4.56   $ 45 fF, matched to the drawn core's fine overshoot

cwire_x  x  VSS 8f   $ wire estimate, summing node and top plates
cwire_b1 b1 VSS 12f  $ wire estimate, bottom plate strap and M3 to substrate

*---------------------------------------- summing-node switch
* X is at VCM whenever SUM opens, so the injected charge is a fixed offset. A
* half-size dummy on the opposite phase takes it back from X.
xm_sum        x          sum_gate   VCM       VSS       sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 0.73 ns with 1.1 pF at ss_cold
xm_sum_dummy  x          sumd_gate  x         VSS       sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ half the main switch

* A transmission gate has no overdrive near VCM at ss_cold, so the gate is
* bootstrapped. The capacitor charges to VDD while the switch is open and is
* stacked on VREFN while it is closed. VREFN rather than VCM keeps the oxide
* near VDD when X sits at 0.2 V, and the cascode does the same for the pull-down.
xc_sum_boot   sum_top   sum_bot   sky130_fd_pr__cap_mim_m3_1 w=7     l=7      $ 100 fF, ten times the gate node
xm_sum_bd     sum_bot    sum_late   VSS       VSS       sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xm_sum_bf     sum_bot    sum_lbuf   VREFN     VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_sum_tc     sum_top    sum_gate   VDD       sum_top   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_sum_tg     sum_gate   sum_hold   sum_top   sum_top   sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm_sum_hu     sum_hold   SUM        VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_sum_hd     sum_hold   SUM        sum_bot   VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_sum_gc     sum_gate   VDD        sum_mid   VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_sum_gd     sum_mid    sum_bar    VSS       VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

xc_sumd_boot  sumd_top  sumd_bot  sky130_fd_pr__cap_mim_m3_1 w=6     l=6
xm_sumd_bd    sumd_bot   sum_lbuf   VSS       VSS       sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xm_sumd_bf    sumd_bot   sumd_lbuf  VREFN     VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_sumd_tc    sumd_top   sumd_gate  VDD       sumd_top  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_sumd_tg    sumd_gate  sumd_hold  sumd_top  sumd_top  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_sumd_hu    sumd_hold  sum_bar    VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_sumd_hd    sumd_hold  sum_bar    sumd_bot  VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_sumd_gc    sumd_gate  VDD        sumd_mid  VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_sumd_gd    sumd_mid   sum_buf    VSS       VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

*---------------------------------------- comparator switch
* The channel is drawn from X and VC after the sample is taken, so an equal
* dummy on the opposite phase returns it.
xm_xcon       x          xcon_gate  VC        VSS       sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ 1.2 kOhm at VCM and ss_cold
xm_xcon_dummy x          xconb_gate x         VSS       sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ equal to the main switch

xc_xcon_boot  xcon_top  xcon_bot  sky130_fd_pr__cap_mim_m3_1 w=7     l=7
xm_xcon_bd    xcon_bot   xcon_late  VSS       VSS       sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xm_xcon_bf    xcon_bot   xcon_lbuf  VREFN     VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_xcon_tc    xcon_top   xcon_gate  VDD       xcon_top  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_xcon_tg    xcon_gate  xcon_hold  xcon_top  xcon_top  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm_xcon_hu    xcon_hold  XCON       VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_xcon_hd    xcon_hold  XCON       xcon_bot  VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_xcon_gc    xcon_gate  VDD        xcon_mid  VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_xcon_gd    xcon_mid   xcon_bar   VSS       VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

xc_xconb_boot xconb_top xconb_bot sky130_fd_pr__cap_mim_m3_1 w=7     l=7
xm_xconb_bd   xconb_bot  xcon_buf   VSS       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_xconb_bi   VREFN      xconb_gate xconb_bot VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_xconb_tc   xconb_top  xconb_gate VDD       xconb_top sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_xconb_tg   xconb_gate xconb_hold xconb_top xconb_top sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm_xconb_hu   xconb_hold xcon_bar   VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_xconb_hd   xconb_hold xcon_bar   xconb_bot VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_xconb_gc   xconb_gate VDD        xconb_mid VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_xconb_gd   xconb_mid  xcon_buf   VSS       VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

*---------------------------------------- C1 to VO
* This gate is stacked on VO itself. The switch resistance sets how far C1
* lags the fine ramp when the sample is taken, so it is kept low and flat.
* There is no parallel PMOS, because its channel would add about 10 fF to VO
* as VO crosses its threshold.
xm_tov        b1         tov_gate   VO        VSS       sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 65 to 90 Ohm over 0 to 1.6 V

* The gate sits near VO + 1.6 V, up to 3.6 V when VO reaches the supply, which
* a pull-down cascode from VDD cannot hold within the 1.95 V rating. The gate
* is therefore discharged into the bottom plate, which never stands more than
* the capacitor's charge below it, and the bottom plate goes to VSS.
xc_tov_boot   tov_top   tov_bot   sky130_fd_pr__cap_mim_m3_1 w=9     l=9
xm_tov_bd     tov_bot    tov_late   VSS       VSS       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm_tov_bi     VO         tov_gate   tov_bot   VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_tov_tc     tov_top    tov_gate   VDD       tov_top   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_tov_tg     tov_gate   tov_hold   tov_top   tov_top   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_tov_hu     tov_hold   TOV        VDD       VDD       sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_tov_hd     tov_hold   TOV        tov_bot   VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_tov_go     tov_gate   tov_hold   tov_bot   VSS       sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58  ps=3.58

*---------------------------------------- C1 to the references
* The fine ramp draws about 2 uA through C1 and its DAC switch when the sample
* is taken, so each switch's drop shifts its segment of the residue. The three
* are wide enough to keep each drop below 1 mV and their differences a fraction
* of an LSB.
xm_dp         b1         dp_bar     VREFP     VDD       sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ about 0.4 kOhm at tt
xm_dn         b1         DN         VREFN     VSS       sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ about 0.3 kOhm at tt
xm_dz         b1         dz_gate    VCM       VSS       sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ bootstrapped, about 0.3 kOhm at tt

* b1 settles on VCM through this switch, so its gate is stacked on VCM. Its
* gate is discharged into the bottom plate, as the TOV gate is.
xc_dz_boot    dz_top    dz_bot    sky130_fd_pr__cap_mim_m3_1 w=5     l=5
xm_dz_bd      dz_bot     dz_late    VSS       VSS       sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm_dz_bi      VCM        dz_gate    dz_bot    VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_dz_tc      dz_top     dz_gate    VDD       dz_top    sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_dz_tg      dz_gate    dz_hold    dz_top    dz_top    sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm_dz_hu      dz_hold    DZ         VDD       VDD       sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_dz_hd      dz_hold    DZ         dz_bot    VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_dz_go      dz_gate    dz_hold    dz_bot    VSS       sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

*---------------------------------------- overshoot-correction step
* The VCM side uses a PMOS in a well tied to VCM. The plate never rises above
* VCM, and without body effect the PMOS still conducts at ss_cold.
xm_os_n       bos        OS         VREFN     VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_os_zn      bos        os_bar     VCM       VSS       sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm_os_zp      bos        OS         VCM       VCM       sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends cap_set
