v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VPB-VPWR and VNB-VGND are tied by tap diffusion in the layout.
They are left apart here because xschem reports two ports on one net
as a short error and SPICE has no port alias.} 280 -440 0 0 0.3 0.3 {}
N 300 -300 360 -300 {lab=VPWR}
N 440 -300 500 -300 {lab=VPB}
N 440 -140 500 -140 {lab=VNB}
N 300 -140 360 -140 {lab=VGND}
C {devices/iopin.sym} 300 -140 0 1 {name=p1 lab=VGND}
C {devices/iopin.sym} 500 -140 0 0 {name=p2 lab=VNB}
C {devices/iopin.sym} 500 -300 0 0 {name=p3 lab=VPB}
C {devices/iopin.sym} 300 -300 0 1 {name=p4 lab=VPWR}
