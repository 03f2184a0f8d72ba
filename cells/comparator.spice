*-------------------------------------------------------------------------------
* comparator.spice  threshold comparator with input reset and reference select
*-------------------------------------------------------------------------------
.include preamp.spice
.include threshold.spice

.subckt comparator VDD VSS VC VCM VANT ANT CRST IBPRE IBTHR CMP

*---------------------------------------- preamplifier and detector
xpre    VDD VSS VC VR OUTP OUTN IBTHR IBPRE preamp
xthr    VDD VSS OUTP OUTN CMP IBTHR VCM CRST threshold

*---------------------------------------- input reset
xcrstbn CRSTB  CRST   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives the reset switch gate
xcrstbp CRSTB  CRST   VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balance
xrstn   VC     CRST   VCM    VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ mid-rail, 4 ns at ss_cold
xrstp   VC     CRSTB  VCM    VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ matches xrstn

*---------------------------------------- break-before-make select
xantbn  ANTB   ANT    VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives both NOR gates
xantbp  ANTB   ANT    VDD    VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 2x for balance

* SELA = NOR(ANTB, SELC), SELC = NOR(ANT, SELA)
xna1    SELA   ANTB   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives the VANT switch
xna2    SELA   SELC   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives the VANT switch
xpa1    NORA   ANTB   VDD    VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4x, two in series
xpa2    SELA   SELC   NORA   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4x, two in series
xnc1    SELC   ANT    VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives the VCM switch
xnc2    SELC   SELA   VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drives the VCM switch
xpc1    NORC   ANT    VDD    VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4x, two in series
xpc2    SELC   SELA   NORC   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 4x, two in series

xselabn SELAB  SELA   VSS    VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 25 fF of PMOS gate
xselabp SELAB  SELA   VDD    VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 2x for balance
xselcbn SELCB  SELC   VSS    VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 50 fF of PMOS gate
xselcbp SELCB  SELC   VDD    VDD sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ 2x for balance

*---------------------------------------- reference switches
* The pair kicks VR through its gate capacitance while VC ramps, and these
* switches are mid-rail, so they are wide enough to hold VR at ss_cold.
xanta   VR     SELA   VANT   VSS sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ settles VR on the coarse ramp
xantp   VR     SELAB  VANT   VDD sky130_fd_pr__pfet_01v8 w=20   l=0.15 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ matches xanta
xcmn    VR     SELC   VCM    VSS sky130_fd_pr__nfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58 $ 4 kOhm at ss_cold, VR settles before the fine crossing
xcmp    VR     SELCB  VCM    VDD sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6  as=11.6  pd=80.58 ps=80.58 $ matches xcmn
.ends comparator
