v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 -380 420 -380 {lab=VPWR}
N 420 -380 680 -380 {lab=VPWR}
N 680 -380 880 -380 {lab=VPWR}
N 880 -380 1080 -380 {lab=VPWR}
N 1080 -380 1280 -380 {lab=VPWR}
N 420 -380 420 -350 {lab=VPWR}
N 680 -380 680 -350 {lab=VPWR}
N 880 -380 880 -350 {lab=VPWR}
N 1080 -380 1080 -350 {lab=VPWR}
N 1280 -380 1280 -350 {lab=VPWR}
N 420 -320 460 -320 {lab=VPB}
N 380 -320 380 -260 {lab=A}
N 380 -260 380 -200 {lab=A}
N 300 -260 380 -260 {lab=A}
N 420 -290 420 -260 {lab=mid}
N 420 -260 420 -230 {lab=mid}
N 420 -260 500 -260 {lab=mid}
N 420 -200 460 -200 {lab=VNB}
N 600 -260 640 -260 {lab=mid}
N 640 -320 640 -260 {lab=mid}
N 640 -260 640 -200 {lab=mid}
N 680 -320 720 -320 {lab=VPB}
N 680 -290 680 -260 {lab=X}
N 680 -260 680 -230 {lab=X}
N 680 -260 720 -260 {lab=X}
N 680 -200 720 -200 {lab=VNB}
N 800 -260 840 -260 {lab=mid}
N 840 -320 840 -260 {lab=mid}
N 840 -260 840 -200 {lab=mid}
N 880 -320 920 -320 {lab=VPB}
N 880 -290 880 -260 {lab=X}
N 880 -260 880 -230 {lab=X}
N 880 -260 920 -260 {lab=X}
N 880 -200 920 -200 {lab=VNB}
N 1000 -260 1040 -260 {lab=mid}
N 1040 -320 1040 -260 {lab=mid}
N 1040 -260 1040 -200 {lab=mid}
N 1080 -320 1120 -320 {lab=VPB}
N 1080 -290 1080 -260 {lab=X}
N 1080 -260 1080 -230 {lab=X}
N 1080 -260 1120 -260 {lab=X}
N 1080 -200 1120 -200 {lab=VNB}
N 1200 -260 1240 -260 {lab=mid}
N 1240 -320 1240 -260 {lab=mid}
N 1240 -260 1240 -200 {lab=mid}
N 1280 -320 1400 -320 {lab=VPB}
N 1280 -290 1280 -260 {lab=X}
N 1280 -260 1280 -230 {lab=X}
N 1280 -260 1400 -260 {lab=X}
N 1280 -200 1400 -200 {lab=VNB}
N 420 -170 420 -140 {lab=VGND}
N 680 -170 680 -140 {lab=VGND}
N 880 -170 880 -140 {lab=VGND}
N 1080 -170 1080 -140 {lab=VGND}
N 1280 -170 1280 -140 {lab=VGND}
N 300 -140 420 -140 {lab=VGND}
N 420 -140 680 -140 {lab=VGND}
N 680 -140 880 -140 {lab=VGND}
N 880 -140 1080 -140 {lab=VGND}
N 1080 -140 1280 -140 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=M2
W=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1
W=0.65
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -200 0 0 {name=M3
W=0.65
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
C {sky130_fd_pr/nfet_01v8.sym} 860 -200 0 0 {name=M4
W=0.65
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=M5
W=0.65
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=M6
W=0.65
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
C {sky130_fd_pr/pfet_01v8.sym} 660 -320 0 0 {name=M7
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 860 -320 0 0 {name=M8
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 1060 -320 0 0 {name=M9
W=1.0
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
C {sky130_fd_pr/pfet_01v8.sym} 1260 -320 0 0 {name=M10
W=1.0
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
C {devices/lab_pin.sym} 500 -260 0 1 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l3 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l5 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l6 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l8 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 920 -260 0 1 {name=l10 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1000 -260 0 0 {name=l12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l13 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l14 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1200 -260 0 0 {name=l16 sig_type=std_logic lab=mid}
C {devices/ipin.sym} 300 -260 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 300 -140 0 1 {name=p2 lab=VGND}
C {devices/iopin.sym} 1400 -200 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 1400 -320 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 300 -380 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} 1400 -260 0 0 {name=p6 lab=X}
