* TH22 with hysteresis, written for the characteriser's state-holding test: Y = !Z
.subckt test_th22 A B VGND VNB VPB VPWR Y
* set and reset
X0 Z A s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 s1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR A r1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 r1 B Z VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
* hold0 and hold1, gated by Y
X4 VPWR A h0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 VPWR B h0 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 h0 Y Z VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 h1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 h1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 Z Y h1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
X10 Y Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends test_th22
