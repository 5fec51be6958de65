v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 -10 -60 -10 -40 {}
L 4 10 -60 10 -40 {}
L 4 -10 40 -10 60 {}
L 4 10 40 10 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A sim_pinnumber=1 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B sim_pinnumber=2 dir=in}
B 5 -12.5 57.5 -7.5 62.5 {name=VGND sim_pinnumber=3 dir=inout}
B 5 7.5 57.5 12.5 62.5 {name=VNB sim_pinnumber=4 dir=inout}
B 5 7.5 -62.5 12.5 -57.5 {name=VPB sim_pinnumber=5 dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VPWR sim_pinnumber=6 dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=Y sim_pinnumber=7 dir=out}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 42 -56 0 0 0.2 0.2 {}
T {A} -36 -24 0 0 0.12 0.12 {}
T {B} -36 16 0 0 0.12 0.12 {}
T {Y} 36 -4 0 1 0.12 0.12 {}
T {VPWR} -10 -36 1 1 0.1 0.1 {}
T {VPB} 10 -36 1 1 0.1 0.1 {}
T {VGND} -10 36 3 1 0.1 0.1 {}
T {VNB} 10 36 3 1 0.1 0.1 {}
