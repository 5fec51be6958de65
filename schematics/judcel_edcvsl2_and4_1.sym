v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 -10 -80 -10 -60 {}
L 4 10 -80 10 -60 {}
L 4 -10 60 -10 80 {}
L 4 10 60 10 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A sim_pinnumber=1 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B sim_pinnumber=2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=C sim_pinnumber=3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=D sim_pinnumber=4 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK sim_pinnumber=5 dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUT sim_pinnumber=6 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=OUTB sim_pinnumber=7 dir=out}
B 5 -12.5 -82.5 -7.5 -77.5 {name=VPWR sim_pinnumber=8 dir=inout}
B 5 -12.5 77.5 -7.5 82.5 {name=VGND sim_pinnumber=9 dir=inout}
B 5 7.5 -82.5 12.5 -77.5 {name=VPB sim_pinnumber=10 dir=inout}
B 5 7.5 77.5 12.5 82.5 {name=VNB sim_pinnumber=11 dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 82 -76 0 0 0.2 0.2 {}
T {A} -76 -44 0 0 0.12 0.12 {}
T {B} -76 -24 0 0 0.12 0.12 {}
T {C} -76 -4 0 0 0.12 0.12 {}
T {D} -76 16 0 0 0.12 0.12 {}
T {CLK} -76 36 0 0 0.12 0.12 {}
T {OUT} 76 -14 0 1 0.12 0.12 {}
T {OUTB} 76 6 0 1 0.12 0.12 {}
T {VPWR} -10 -56 1 1 0.1 0.1 {}
T {VPB} 10 -56 1 1 0.1 0.1 {}
T {VGND} -10 56 3 1 0.1 0.1 {}
T {VNB} 10 56 3 1 0.1 0.1 {}
