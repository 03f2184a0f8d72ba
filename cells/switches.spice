*-------------------------------------------------------------------------------
* switches.spice  input and preset switches on the stage output
*-------------------------------------------------------------------------------
.subckt switches VDD VSS VIN VO INSW PRESET

*---------------------------------------- control complement
xinv_insw_n insw_bar INSW     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinv_insw_p insw_bar INSW     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------- input switch
* A transmission gate has no overdrive near 0.9 V at ss_cold, so the switch is
* an NMOS whose gate is bootstrapped on VIN. Long channels keep the off leakage
* at ff_hot below 1 nA. The capacitor charges only while INSW is low, so the
* driver opens INSW early in every clock high half.
xm_in       VO       in_gate  VIN    VSS    sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1 kOhm
xc_in_boot in_top in_bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF, ten times the gate node
xm_in_bd    in_bot   insw_bar VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_in_bi    VIN      in_gate  in_bot VSS    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_in_tc    in_top   in_gate  VDD    in_top sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_in_tg    in_gate  in_hold  in_top in_top sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_hu    in_hold  INSW     VDD    VDD    sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_in_hd    in_hold  INSW     in_bot VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_in_gc    in_gate  VDD      in_mid VSS    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps the pull-down inside VDD
xm_in_gd    in_mid   insw_bar VSS    VSS    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------- preset switch
xm_preset   VO       PRESET   VSS    VSS    sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.6 V to 10 mV in 60 ns at ss_cold

.ends switches
