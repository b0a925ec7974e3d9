v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 77.5 -42.5 82.5 -37.5 {name=cath dir=inout}
L 7 60 -40 80 -40 {}
T {cath} 55 -46 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=gn dir=in}
L 7 -80 40 -60 40 {}
T {gn} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=gp dir=in}
L 7 -80 -40 -60 -40 {}
T {gp} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=v33 dir=inout}
L 7 -80 0 -60 0 {}
T {v33} -55 -6 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=v66 dir=inout}
L 7 0 -100 0 -80 {}
T {v66} 5 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -55 -110 0 0 0.25 0.25 {}
T {@name} 65 -110 0 0 0.25 0.25 {}
