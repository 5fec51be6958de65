* TH22 with both feedback devices bypassed (each source tied to its drain), written for the
* characteriser's test that a cell which does not hold is refused
.subckt test_th22 A B VGND VNB VPB VPWR Y
* set and reset
X0 Z A s1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 s1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 VPWR A r1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 r1 B Z VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
* hold0 and hold1 always on
X4 VPWR A Z VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 VPWR B Z VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 Z Y Z VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 Z Y Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
X10 Y Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 Y Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends test_th22
