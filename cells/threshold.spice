*-------------------------------------------------------------------------------
* threshold.spice  auto-zeroed threshold detector and output buffer
*-------------------------------------------------------------------------------
* The bias current enters at VCMO and ends on the reference diode, whose gate
* voltage is the common-mode target of the preamplifier. CRST must stay high
* for at least 20 ns so that the offset loop settles at ss_cold.
.subckt threshold VDD VSS INP INN CMP VCMO VCM CRST

*---------------------------------------- reference
xrefa   VCMO   VCMO   VSS    VSS sky130_fd_pr__nfet_01v8 w=4    l=0.45 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ reference unit, W/L 9 for weak inversion
xrefb   VCMO   VCMO   VSS    VSS sky130_fd_pr__nfet_01v8 w=4    l=0.45 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ second unit, 2.5 uA each

*---------------------------------------- detector
xdetn   DET    INN    VSS    VSS sky130_fd_pr__nfet_01v8 w=18   l=0.45 ad=5.22  as=5.22  pd=36.58 ps=36.58 $ 4.5 reference units, 11 uA at balance, so DET slews past its 10 fF of wiring
xdetp   MIRROR INP    VSS    VSS sky130_fd_pr__nfet_01v8 w=18   l=0.45 ad=5.22  as=5.22  pd=36.58 ps=36.58 $ matches xdetn
xmirin  MIRROR MIRROR VDD    VDD sky130_fd_pr__pfet_01v8 w=3    l=0.25 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ scaled with the detector
xmirout DET    MIRROR VDD    VDD sky130_fd_pr__pfet_01v8 w=3    l=0.25 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ matches xmirin

*---------------------------------------- offset correction
* While CRST is high the detector drives HOLD, and the correction pair nulls the
* offset of preamplifier and detector at VC = VR = VCM. The pair has a low gm,
* so switch charge on HOLD moves the threshold little.
xcrstbn CRSTB  CRST   VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum
xcrstbp CRSTB  CRST   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26  $ minimum, 2x for balance
xholdn  HOLD   CRST   DET    VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.44  as=0.44  pd=3.58  ps=3.58  $ mid-rail switch, sized for ss_cold
xholdp  HOLD   CRSTB  DET    VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.44  as=0.44  pd=3.58  ps=3.58  $ matches xholdn
xhold   HOLD   VSS                   sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6                        $ 15 fF, small so HOLD slews fast
xcorp   INP    HOLD   CTAIL  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42  $ long L, low gm
xcorn   INN    VCM    CTAIL  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12  as=0.12  pd=1.42  ps=1.42  $ matches xcorp
xctail  CTAIL  VCMO   VSS    VSS sky130_fd_pr__nfet_01v8 w=4.4  l=0.45 ad=1.28  as=1.28  pd=9.38  ps=9.38 m=4 mult=4  $ 11 uA, about 7 mV of range at VC

*---------------------------------------- output buffer
xinv2n  DETB   DET    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42  $ minimum, keeps DET light
xinv2p  DETB   DET    VDD    VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26  $ minimum, 2x for balance
xinv3n  CMP    DETB   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives the phase latch input
xinv3p  CMP    DETB   VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balance

.ends threshold
