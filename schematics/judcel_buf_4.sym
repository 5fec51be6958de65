v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 -50 0 -30 0 {}
L 4 30 0 50 0 {}
L 4 -10 -50 -10 -30 {}
L 4 10 -50 10 -30 {}
L 4 -10 30 -10 50 {}
L 4 10 30 10 50 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=A sim_pinnumber=1 dir=in}
B 5 -12.5 47.5 -7.5 52.5 {name=VGND sim_pinnumber=2 dir=inout}
B 5 7.5 47.5 12.5 52.5 {name=VNB sim_pinnumber=3 dir=inout}
B 5 7.5 -52.5 12.5 -47.5 {name=VPB sim_pinnumber=4 dir=inout}
B 5 -12.5 -52.5 -7.5 -47.5 {name=VPWR sim_pinnumber=5 dir=inout}
B 5 47.5 -2.5 52.5 2.5 {name=X sim_pinnumber=6 dir=out}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 32 -46 0 0 0.2 0.2 {}
T {A} -26 -4 0 0 0.12 0.12 {}
T {X} 26 -4 0 1 0.12 0.12 {}
T {VPWR} -10 -26 1 1 0.1 0.1 {}
T {VPB} 10 -26 1 1 0.1 0.1 {}
T {VGND} -10 26 3 1 0.1 0.1 {}
T {VNB} 10 26 3 1 0.1 0.1 {}
