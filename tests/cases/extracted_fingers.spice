* Four fingers of one device as an extraction writes them, two turned round,
* a single device, a device with m, a dummy and a relative include.
.include ../models.spice
.subckt pair VDD VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X3 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X4 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1.5k pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X5 A G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 mult=3
X6 A G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 mult=3
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=1 l=0.15
C0 A B 0.1f
.ends pair
