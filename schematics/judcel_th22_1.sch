v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 -560 140 -560 {lab=A}
N 220 -590 220 -610 {lab=VPWR}
N 220 -530 220 -510 {lab=sp}
N 220 -560 260 -560 {lab=VPB}
N 180 -440 140 -440 {lab=B}
N 220 -470 220 -490 {lab=sp}
N 220 -410 220 -390 {lab=Z}
N 220 -440 260 -440 {lab=VPB}
N 420 -560 380 -560 {lab=A}
N 460 -590 460 -610 {lab=VPWR}
N 460 -530 460 -510 {lab=hp}
N 460 -560 500 -560 {lab=VPB}
N 620 -560 580 -560 {lab=B}
N 660 -590 660 -610 {lab=VPWR}
N 660 -530 660 -510 {lab=hp}
N 660 -560 700 -560 {lab=VPB}
N 520 -440 480 -440 {lab=Y}
N 560 -470 560 -490 {lab=hp}
N 560 -410 560 -390 {lab=Z}
N 560 -440 600 -440 {lab=VPB}
N 520 -260 480 -260 {lab=Y}
N 560 -290 560 -310 {lab=Z}
N 560 -230 560 -210 {lab=hn}
N 560 -260 600 -260 {lab=VNB}
N 420 -140 380 -140 {lab=A}
N 460 -170 460 -190 {lab=hn}
N 460 -110 460 -90 {lab=VGND}
N 460 -140 500 -140 {lab=VNB}
N 620 -140 580 -140 {lab=B}
N 660 -170 660 -190 {lab=hn}
N 660 -110 660 -90 {lab=VGND}
N 660 -140 700 -140 {lab=VNB}
N 180 -260 140 -260 {lab=B}
N 220 -290 220 -310 {lab=Z}
N 220 -230 220 -210 {lab=sn}
N 220 -260 260 -260 {lab=VNB}
N 180 -140 140 -140 {lab=A}
N 220 -170 220 -190 {lab=sn}
N 220 -110 220 -90 {lab=VGND}
N 220 -140 260 -140 {lab=VNB}
N 880 -440 840 -440 {lab=Z}
N 920 -470 920 -490 {lab=VPWR}
N 920 -410 920 -390 {lab=Y}
N 920 -440 960 -440 {lab=VPB}
N 880 -260 840 -260 {lab=Z}
N 920 -290 920 -310 {lab=Y}
N 920 -230 920 -210 {lab=VGND}
N 920 -260 960 -260 {lab=VNB}
N -200 -560 -160 -560 {lab=A}
N -200 -500 -160 -500 {lab=B}
N -200 -140 -160 -140 {lab=VGND}
N -200 -80 -160 -80 {lab=VNB}
N -200 -440 -160 -440 {lab=VPB}
N -200 -380 -160 -380 {lab=VPWR}
N 1060 -350 1100 -350 {lab=Y}
C {devices/lab_pin.sym} 140 -560 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -610 3 0 {name=l2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -510 1 0 {name=l3 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 260 -560 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MPA
W=0.77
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
C {devices/lab_pin.sym} 140 -440 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -490 3 0 {name=l6 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 220 -390 1 0 {name=l7 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 260 -440 0 1 {name=l8 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MPB
W=0.77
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
C {devices/lab_pin.sym} 380 -560 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 460 -610 3 0 {name=l10 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 460 -510 1 0 {name=l11 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 500 -560 0 1 {name=l12 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 440 -560 0 0 {name=MPHA
W=0.77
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
C {devices/lab_pin.sym} 580 -560 0 0 {name=l13 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 660 -610 3 0 {name=l14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 660 -510 1 0 {name=l15 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 700 -560 0 1 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 640 -560 0 0 {name=MPHB
W=0.77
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
C {devices/lab_pin.sym} 480 -440 0 0 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 560 -490 3 0 {name=l18 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 560 -390 1 0 {name=l19 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 600 -440 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 540 -440 0 0 {name=MPF
W=0.77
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
C {devices/lab_pin.sym} 480 -260 0 0 {name=l21 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 560 -310 3 0 {name=l22 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 560 -210 1 0 {name=l23 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 540 -260 0 0 {name=MNF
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
C {devices/lab_pin.sym} 380 -140 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 460 -190 3 0 {name=l26 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 460 -90 1 0 {name=l27 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 500 -140 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 440 -140 0 0 {name=MNHA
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
C {devices/lab_pin.sym} 580 -140 0 0 {name=l29 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 660 -190 3 0 {name=l30 sig_type=std_logic lab=hn}
C {devices/lab_pin.sym} 660 -90 1 0 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 700 -140 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 640 -140 0 0 {name=MNHB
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
C {devices/lab_pin.sym} 140 -260 0 0 {name=l33 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -310 3 0 {name=l34 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 220 -210 1 0 {name=l35 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 260 -260 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MNB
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
C {devices/lab_pin.sym} 140 -140 0 0 {name=l37 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -190 3 0 {name=l38 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 220 -90 1 0 {name=l39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 260 -140 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MNA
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
C {devices/lab_pin.sym} 840 -440 0 0 {name=l41 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 920 -490 3 0 {name=l42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 -390 1 0 {name=l43 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 960 -440 0 1 {name=l44 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=MPO
W=0.77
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
C {devices/lab_pin.sym} 840 -260 0 0 {name=l45 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 920 -310 3 0 {name=l46 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 920 -210 1 0 {name=l47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 960 -260 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MNO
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
C {devices/ipin.sym} -200 -560 0 0 {name=p1 lab=A}
C {devices/lab_pin.sym} -160 -560 0 1 {name=l49 sig_type=std_logic lab=A}
C {devices/ipin.sym} -200 -500 0 0 {name=p2 lab=B}
C {devices/lab_pin.sym} -160 -500 0 1 {name=l50 sig_type=std_logic lab=B}
C {devices/iopin.sym} -200 -140 0 1 {name=p3 lab=VGND}
C {devices/lab_pin.sym} -160 -140 0 1 {name=l51 sig_type=std_logic lab=VGND}
C {devices/iopin.sym} -200 -80 0 1 {name=p4 lab=VNB}
C {devices/lab_pin.sym} -160 -80 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {devices/iopin.sym} -200 -440 0 1 {name=p5 lab=VPB}
C {devices/lab_pin.sym} -160 -440 0 1 {name=l53 sig_type=std_logic lab=VPB}
C {devices/iopin.sym} -200 -380 0 1 {name=p6 lab=VPWR}
C {devices/lab_pin.sym} -160 -380 0 1 {name=l54 sig_type=std_logic lab=VPWR}
C {devices/opin.sym} 1100 -350 0 0 {name=p7 lab=Y}
C {devices/lab_pin.sym} 1060 -350 0 0 {name=l55 sig_type=std_logic lab=Y}
