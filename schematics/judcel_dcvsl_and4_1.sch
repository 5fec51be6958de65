v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 -1100 420 -1100 {lab=VPWR}
N 420 -1100 680 -1100 {lab=VPWR}
N 680 -1100 960 -1100 {lab=VPWR}
N 960 -1100 1200 -1100 {lab=VPWR}
N 420 -1100 420 -1070 {lab=VPWR}
N 680 -1100 680 -1070 {lab=VPWR}
N 960 -1100 960 -1070 {lab=VPWR}
N 1200 -1100 1200 -1070 {lab=VPWR}
N 300 -1040 380 -1040 {lab=CLK}
N 420 -1040 460 -1040 {lab=VPB}
N 600 -1040 640 -1040 {lab=OUTB}
N 680 -1040 720 -1040 {lab=VPB}
N 960 -1040 1000 -1040 {lab=VPB}
N 1120 -1040 1160 -1040 {lab=CLK}
N 1200 -1040 1320 -1040 {lab=VPB}
N 420 -1010 420 -980 {lab=OUT}
N 680 -1010 680 -980 {lab=OUT}
N 300 -980 420 -980 {lab=OUT}
N 420 -980 680 -980 {lab=OUT}
N 680 -980 920 -980 {lab=OUT}
N 680 -980 680 -950 {lab=OUT}
N 920 -1040 920 -980 {lab=OUT}
N 920 -980 920 -920 {lab=OUT}
N 960 -1010 960 -980 {lab=OUTB}
N 1200 -1010 1200 -980 {lab=OUTB}
N 960 -980 1200 -980 {lab=OUTB}
N 1200 -980 1320 -980 {lab=OUTB}
N 960 -980 960 -950 {lab=OUTB}
N 600 -920 640 -920 {lab=OUTB}
N 680 -920 720 -920 {lab=VNB}
N 960 -920 1000 -920 {lab=VNB}
N 680 -890 680 -860 {lab=X}
N 680 -860 720 -860 {lab=X}
N 680 -860 680 -830 {lab=X}
N -40 -830 200 -830 {lab=X}
N 200 -830 440 -830 {lab=X}
N 440 -830 680 -830 {lab=X}
N -40 -830 -40 -770 {lab=X}
N 200 -830 200 -770 {lab=X}
N 440 -830 440 -770 {lab=X}
N 680 -830 680 -770 {lab=X}
N -120 -740 -80 -740 {lab=A_N}
N -40 -740 0 -740 {lab=VNB}
N 120 -740 160 -740 {lab=B_N}
N 200 -740 240 -740 {lab=VNB}
N 360 -740 400 -740 {lab=C_N}
N 440 -740 480 -740 {lab=VNB}
N 600 -740 640 -740 {lab=D_N}
N 680 -740 720 -740 {lab=VNB}
N -40 -710 -40 -680 {lab=foot_c}
N 200 -710 200 -680 {lab=foot_c}
N 440 -710 440 -680 {lab=foot_c}
N 680 -710 680 -680 {lab=foot_c}
N -40 -680 200 -680 {lab=foot_c}
N 200 -680 440 -680 {lab=foot_c}
N 440 -680 680 -680 {lab=foot_c}
N 680 -680 680 -380 {lab=foot_c}
N 680 -380 720 -380 {lab=foot_c}
N 680 -380 680 -350 {lab=foot_c}
N 600 -320 640 -320 {lab=CLK}
N 680 -320 720 -320 {lab=VNB}
N 960 -890 960 -860 {lab=XB}
N 960 -860 1000 -860 {lab=XB}
N 960 -860 960 -830 {lab=XB}
N 880 -800 920 -800 {lab=A}
N 960 -800 1000 -800 {lab=VNB}
N 960 -770 960 -740 {lab=t1}
N 960 -740 1000 -740 {lab=t1}
N 960 -740 960 -710 {lab=t1}
N 880 -680 920 -680 {lab=B}
N 960 -680 1000 -680 {lab=VNB}
N 960 -650 960 -620 {lab=t2}
N 960 -620 1000 -620 {lab=t2}
N 960 -620 960 -590 {lab=t2}
N 880 -560 920 -560 {lab=C}
N 960 -560 1000 -560 {lab=VNB}
N 960 -530 960 -500 {lab=t3}
N 960 -500 1000 -500 {lab=t3}
N 960 -500 960 -470 {lab=t3}
N 880 -440 920 -440 {lab=D}
N 960 -440 1000 -440 {lab=VNB}
N 960 -410 960 -380 {lab=foot_t}
N 960 -380 1000 -380 {lab=foot_t}
N 960 -380 960 -350 {lab=foot_t}
N 880 -320 920 -320 {lab=CLK}
N 960 -320 1320 -320 {lab=VNB}
N 680 -290 680 -240 {lab=VGND}
N 960 -290 960 -240 {lab=VGND}
N -200 -240 680 -240 {lab=VGND}
N 680 -240 960 -240 {lab=VGND}
N 1520 -1070 1520 -1090 {lab=VPWR}
N 1520 -1010 1520 -990 {lab=X}
N 1440 -1040 1480 -1040 {lab=CLK}
N 1520 -1040 1560 -1040 {lab=VPB}
N 1520 -950 1520 -970 {lab=X}
N 1520 -890 1520 -870 {lab=foot_c}
N 1440 -920 1480 -920 {lab=CLK}
N 1520 -920 1560 -920 {lab=VPB}
N 1780 -1070 1780 -1090 {lab=VPWR}
N 1780 -1010 1780 -990 {lab=XB}
N 1700 -1040 1740 -1040 {lab=CLK}
N 1780 -1040 1820 -1040 {lab=VPB}
N 1780 -950 1780 -970 {lab=XB}
N 1780 -890 1780 -870 {lab=t1}
N 1700 -920 1740 -920 {lab=CLK}
N 1780 -920 1820 -920 {lab=VPB}
N 1780 -830 1780 -850 {lab=t1}
N 1780 -770 1780 -750 {lab=t2}
N 1700 -800 1740 -800 {lab=CLK}
N 1780 -800 1820 -800 {lab=VPB}
N 1780 -710 1780 -730 {lab=t2}
N 1780 -650 1780 -630 {lab=t3}
N 1700 -680 1740 -680 {lab=CLK}
N 1780 -680 1820 -680 {lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1040 0 0 {name=M1
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 -1040 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 660 -1040 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 940 -1040 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -920 0 0 {name=M5
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -920 0 0 {name=M6
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -800 0 0 {name=MA
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -680 0 0 {name=MB
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -560 0 0 {name=MC
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -440 0 0 {name=MD
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -320 0 0 {name=M8
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} -60 -740 0 0 {name=MAN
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -740 0 0 {name=MBN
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
C {sky130_fd_pr/nfet_01v8.sym} 420 -740 0 0 {name=MCN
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -740 0 0 {name=MDN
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
C {sky130_fd_pr/nfet_01v8.sym} 660 -320 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1040 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -920 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 1760 -1040 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8.sym} 1760 -920 0 0 {name=M14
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
C {sky130_fd_pr/pfet_01v8.sym} 1760 -800 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} 1760 -680 0 0 {name=M16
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
C {devices/lab_pin.sym} 460 -1040 0 1 {name=l1 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 600 -1040 0 0 {name=l2 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 720 -1040 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1000 -1040 0 1 {name=l4 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1120 -1040 0 0 {name=l5 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 600 -920 0 0 {name=l6 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 720 -920 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1000 -920 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 720 -860 0 1 {name=l9 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1000 -860 0 1 {name=l10 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1000 -800 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 0 -740 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 240 -740 0 1 {name=l13 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 480 -740 0 1 {name=l14 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 720 -740 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1000 -740 0 1 {name=l16 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1000 -680 0 1 {name=l17 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1000 -620 0 1 {name=l18 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1000 -560 0 1 {name=l19 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l20 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l21 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l22 sig_type=std_logic lab=foot_c}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l23 sig_type=std_logic lab=foot_t}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l24 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l25 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1520 -1090 0 1 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 -990 0 1 {name=l28 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1440 -1040 0 0 {name=l29 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1560 -1040 0 1 {name=l30 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1520 -970 0 1 {name=l31 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1520 -870 0 1 {name=l32 sig_type=std_logic lab=foot_c}
C {devices/lab_pin.sym} 1440 -920 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1560 -920 0 1 {name=l34 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1780 -1090 0 1 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1780 -990 0 1 {name=l36 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1700 -1040 0 0 {name=l37 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1820 -1040 0 1 {name=l38 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1780 -970 0 1 {name=l39 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1780 -870 0 1 {name=l40 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1700 -920 0 0 {name=l41 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1820 -920 0 1 {name=l42 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1780 -850 0 1 {name=l43 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 1780 -750 0 1 {name=l44 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1700 -800 0 0 {name=l45 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l46 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1780 -730 0 1 {name=l47 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1780 -630 0 1 {name=l48 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1700 -680 0 0 {name=l49 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1820 -680 0 1 {name=l50 sig_type=std_logic lab=VPB}
C {devices/ipin.sym} 880 -800 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 880 -680 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 880 -560 0 0 {name=p3 lab=C}
C {devices/ipin.sym} 880 -440 0 0 {name=p4 lab=D}
C {devices/ipin.sym} -120 -740 0 0 {name=p5 lab=A_N}
C {devices/ipin.sym} 120 -740 0 0 {name=p6 lab=B_N}
C {devices/ipin.sym} 360 -740 0 0 {name=p7 lab=C_N}
C {devices/ipin.sym} 600 -740 0 0 {name=p8 lab=D_N}
C {devices/ipin.sym} 300 -1040 0 0 {name=p9 lab=CLK}
C {devices/opin.sym} 300 -980 0 1 {name=p10 lab=OUT}
C {devices/opin.sym} 1320 -980 0 0 {name=p11 lab=OUTB}
C {devices/iopin.sym} 300 -1100 0 1 {name=p12 lab=VPWR}
C {devices/iopin.sym} -200 -240 0 1 {name=p13 lab=VGND}
C {devices/iopin.sym} 1320 -1040 0 0 {name=p14 lab=VPB}
C {devices/iopin.sym} 1320 -320 0 0 {name=p15 lab=VNB}
