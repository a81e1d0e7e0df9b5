v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VB dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=VDD dir=inout}
B 5 37.5 17.5 42.5 22.5 {name=D dir=inout}
T {VB} -35 -27 0 0 0.15 0.15 {}
T {VDD} 10 -27 0 0 0.15 0.15 {}
T {D} 25 13 0 0 0.15 0.15 {}
T {@symname} -35 -5 0 0 0.15 0.15 {}
T {@name} -35 45 0 0 0.15 0.15 {}
