v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -380 420 -350 {lab=VPWR}
N 300 -380 420 -380 {lab=VPWR}
N 420 -320 500 -320 {lab=VPB}
N 340 -320 380 -320 {lab=LO}
N 420 -290 420 -260 {lab=HI}
N 420 -260 500 -260 {lab=HI}
N 420 -220 420 -190 {lab=LO}
N 420 -220 500 -220 {lab=LO}
N 340 -160 380 -160 {lab=HI}
N 420 -160 500 -160 {lab=VNB}
N 420 -130 420 -100 {lab=VGND}
N 300 -100 420 -100 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l1 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l2 sig_type=std_logic lab=HI}
C {devices/opin.sym} 500 -260 0 0 {name=p1 lab=HI}
C {devices/opin.sym} 500 -220 0 0 {name=p2 lab=LO}
C {devices/iopin.sym} 300 -100 0 1 {name=p3 lab=VGND}
C {devices/iopin.sym} 500 -160 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 500 -320 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 300 -380 0 1 {name=p6 lab=VPWR}
