*-------------------------------------------------------------------------------
* switches.spice  input and preset switches on the stage output
*-------------------------------------------------------------------------------
.subckt switches VDD VSS VIN VO INSW PRESET

*---------------------------------------- control complements
xinv_insw_n insw_bar INSW     VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinv_insw_p insw_bar INSW     VDD    VDD    sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_inb_n  in_buf   insw_bar VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xinv_inb_p  in_buf   insw_bar VDD    VDD    sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_inl_n  in_late  in_buf   VSS    VSS    sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58
xinv_inl_p  in_late  in_buf   VDD    VDD    sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_in_late  VSS      in_late  VSS    VSS    sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ slows the plate release both ways

*---------------------------------------- input switch
* A transmission gate has no overdrive near 0.9 V at ss_cold, so the switch is
* an NMOS whose gate is bootstrapped on VIN. Long channels keep the off leakage
* at ff_hot below 1 nA. The gate reaches VIN + 1.5 V, so it is discharged
* into the bottom plate rather than through a cascode from VDD, and the plate
* is released three gate delays late so that it cannot swing below VSS. The
* capacitor charges only while INSW is low, so the driver opens INSW early in
* every clock high half.
xm_in       VO       in_gate  VIN    VSS    sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1 kOhm
xc_in_boot in_top in_bot sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5  $ 115 fF, ten times the gate node
xm_in_bd    in_bot   in_late  VSS    VSS    sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm_in_bi    VIN      in_gate  in_bot VSS    sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_in_tc    in_top   in_gate  VDD    in_top sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_in_tg    in_gate  in_hold  in_top in_top sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_hu    in_hold  INSW     VDD    VDD    sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_hd    in_hold  INSW     in_bot VSS    sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_in_go    in_gate  in_hold  in_bot VSS    sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

*---------------------------------------- preset switch
xm_preset   VO       PRESET   VSS    VSS    sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.6 V to 10 mV in 60 ns at ss_cold

.ends switches
