*-------------------------------------------------------------------------------
* preamp.spice  band-limiting preamplifier with common-mode feedback
*-------------------------------------------------------------------------------
.subckt preamp VDD VSS INP INN OUTP OUTN VCMO IBPRE

*---------------------------------------- bias
xbias   IBPRE  IBPRE  VSS    VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 5 uA reference, same bin as the tail
xtaila  TAIL   IBPRE  VSS    VSS sky130_fd_pr__nfet_01v8 w=24  l=0.5  ad=6.96  as=6.96  pd=48.58 ps=48.58 m=4 mult=4 $ 12x, 60 uA, short for a light tail node
xtailb  TAIL   IBPRE  VSS    VSS sky130_fd_pr__nfet_01v8 w=24  l=0.5  ad=6.96  as=6.96  pd=48.58 ps=48.58 m=4 mult=4 $ 12x, 60 uA
xpref   PBIAS  IBPRE  VSS    VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 1x, 5 uA into the load reference
xpdiode PBIAS  PBIAS  VDD    VDD sky130_fd_pr__pfet_01v8 w=8   l=6    ad=2.32  as=2.32  pd=16.58 ps=16.58 $ load reference, same L as the loads

*---------------------------------------- input pair
* Four units a side for gm, each its own instance so that mismatch averages
* over them as it does in the common-centroid layout. Short L keeps VC light.
xinp1   OUTN   INP    TAIL   VSS sky130_fd_pr__nfet_01v8 w=32  l=0.18 ad=4.64  as=6.96  pd=17.6  ps=25.6
xinp2   OUTN   INP    TAIL   VSS sky130_fd_pr__nfet_01v8 w=32  l=0.18 ad=4.64  as=6.96  pd=17.6  ps=25.6
xinp3   OUTN   INP    TAIL   VSS sky130_fd_pr__nfet_01v8 w=32  l=0.18 ad=4.64  as=6.96  pd=17.6  ps=25.6
xinp4   OUTN   INP    TAIL   VSS sky130_fd_pr__nfet_01v8 w=32  l=0.18 ad=4.64  as=6.96  pd=17.6  ps=25.6
xinn1   OUTP   INN    TAIL   VSS sky130_fd_pr__nfet_01v8 w=32  l=0.18 ad=4.64  as=6.96  pd=17.6  ps=25.6
xinn2   OUTP   INN    TAIL   VSS sky130_fd_pr__nfet_01v8 w=32  l=0.18 ad=4.64  as=6.96  pd=17.6  ps=25.6
xinn3   OUTP   INN    TAIL   VSS sky130_fd_pr__nfet_01v8 w=32  l=0.18 ad=4.64  as=6.96  pd=17.6  ps=25.6
xinn4   OUTP   INN    TAIL   VSS sky130_fd_pr__nfet_01v8 w=32  l=0.18 ad=4.64  as=6.96  pd=17.6  ps=25.6

*---------------------------------------- loads
xloadp  OUTP   PBIAS  VDD    VDD sky130_fd_pr__pfet_01v8 w=30  l=6    ad=8.7   as=8.7   pd=60.58 ps=60.58 m=4 mult=4 $ 15x, 75 uA, long L for low gm and noise
xloadn  OUTN   PBIAS  VDD    VDD sky130_fd_pr__pfet_01v8 w=30  l=6    ad=8.7   as=8.7   pd=60.58 ps=60.58 m=4 mult=4 $ matches xloadp

*---------------------------------------- common-mode sense
xsensep OUTP   VCMS   VSS        sky130_fd_pr__res_high_po w=1.40 l=19                         $ 5 kOhm sets gain near 8 and a 1.2 ns pole
xsensen OUTN   VCMS   VSS        sky130_fd_pr__res_high_po w=1.40 l=19                         $ matches xsensep

*---------------------------------------- common-mode feedback
* The sensed level steers part of the tail, so the feedback devices add no
* differential error. VCMO sets an equal current into both loads, which puts
* the equilibrium where VCMS equals VCMO.
xcmfba  TAIL   VCMS   VSS    VSS sky130_fd_pr__nfet_01v8 w=4   l=0.45 ad=1.16  as=1.16  pd=8.58  ps=8.58 m=4 mult=4  $ four reference units a side, 40 uA of range for
xcmfbb  TAIL   VCMS   VSS    VSS sky130_fd_pr__nfet_01v8 w=4   l=0.45 ad=1.16  as=1.16  pd=8.58  ps=8.58 m=4 mult=4  $ the tail charge on the coarse ramp
xcmfbc  TAIL   VCMS   VSS    VSS sky130_fd_pr__nfet_01v8 w=4   l=0.45 ad=1.16  as=1.16  pd=8.58  ps=8.58 m=4 mult=4  $ reference unit
xcmfbd  TAIL   VCMS   VSS    VSS sky130_fd_pr__nfet_01v8 w=4   l=0.45 ad=1.16  as=1.16  pd=8.58  ps=8.58 m=4 mult=4  $ reference unit
xrefa   PCM    VCMO   VSS    VSS sky130_fd_pr__nfet_01v8 w=4   l=0.45 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ reference unit, 2.5 uA
xrefb   PCM    VCMO   VSS    VSS sky130_fd_pr__nfet_01v8 w=4   l=0.45 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ reference unit, 2.5 uA
xpcma   PCM    PCM    VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit of the source mirror
xpcmb   PCM    PCM    VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit of the source mirror
xsrcp   OUTP   PCM    VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=4 mult=4  $ four units, 10 uA, long L for low gm
xsrcn   OUTN   PCM    VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58 m=4 mult=4  $ matches xsrcp

*---------------------------------------- output clamp
xclampp OUTP   OUTP   OUTN   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=4 mult=4  $ short L for the lowest clamp voltage
xclampn OUTN   OUTN   OUTP   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=4 mult=4  $ matches xclampp

.ends preamp
