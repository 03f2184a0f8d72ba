*-------------------------------------------------------------------------------
* bias.spice  weak-inversion beta multiplier with start-up
*-------------------------------------------------------------------------------
.subckt bias VDD VSS IBPRE IBTHR IBFIN IBCRS

*---------------------------------------- core, 2 uA a branch
* Every NMOS is a self-cascode pair (long bottom, wide top) to raise its output
* resistance in weak inversion, where a single device of this kit has little.
xm1_bottom     mid1        gate_n      VSS        VSS  sky130_fd_pr__nfet_01v8 w=10    l=2     ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2   $ 1 uA units, weak inversion
xm1_top        gate_n      gate_n      mid1       VSS  sky130_fd_pr__nfet_01v8 w=80    l=0.5   ad=23.2 as=23.2 pd=160.6 ps=160.6 m=2 mult=2   $ 32x the W/L of the bottom
xm2_bottom     mid2        gate_n      degen      VSS  sky130_fd_pr__nfet_01v8 w=10    l=2     ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16   $ K = 8
xm2_top        gate_p      gate_n      mid2       VSS  sky130_fd_pr__nfet_01v8 w=80    l=0.5   ad=23.2 as=23.2 pd=160.6 ps=160.6 m=16 mult=16
xr_degen       degen       VSS         VSS  sky130_fd_pr__res_high_po w=1 l=109 $ 36 kOhm sets 2 uA, I = n kT/q ln K / R
xm3           gate_n      gate_p      VDD        VDD  sky130_fd_pr__pfet_01v8 w=5     l=2     ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2   $ 1 uA units
xm4           gate_p      gate_p      VDD        VDD  sky130_fd_pr__pfet_01v8 w=5     l=2     ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
cwire_gate_n   gate_n      VSS         15f $ wire estimate
cwire_gate_p   gate_p      VSS         10f $ wire estimate

*---------------------------------------- outputs, 5 uA each
xpre           IBPRE       gate_p      VDD        VDD  sky130_fd_pr__pfet_01v8 w=5     l=2     ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5   $ 2.5x the core branch
xthr           IBTHR       gate_p      VDD        VDD  sky130_fd_pr__pfet_01v8 w=5     l=2     ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xfin           IBFIN       gate_p      VDD        VDD  sky130_fd_pr__pfet_01v8 w=5     l=2     ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5 mult=5
xcrs_bottom    mid_crs     gate_n      VSS        VSS  sky130_fd_pr__nfet_01v8 w=10    l=2     ad=2.9 as=2.9 pd=20.58 ps=20.58 m=5 mult=5
xcrs_top       IBCRS       gate_n      mid_crs    VSS  sky130_fd_pr__nfet_01v8 w=80    l=0.5   ad=23.2 as=23.2 pd=160.6 ps=160.6 m=5 mult=5

*---------------------------------------- start-up
* The pull-up leaves about 0.1 uA in the sense device once the core runs.
xsu_pull0      pull        VSS         VDD        VDD  sky130_fd_pr__pfet_01v8 w=0.6   l=20    ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak pull-up
xsu_pull1      kick        VSS         pull       VDD  sky130_fd_pr__pfet_01v8 w=0.6   l=20    ad=0.174 as=0.174 pd=1.78 ps=1.78
xsu_sense      kick        gate_n      VSS        VSS  sky130_fd_pr__nfet_01v8 w=10    l=0.5   ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sinks far more than the pull-up
xsu_kick       gate_p      kick        VSS        VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=1     ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only needs to tip the loop

.ends bias
