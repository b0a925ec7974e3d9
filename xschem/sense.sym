v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -170 60 -170 {}
L 4 60 -170 60 170 {}
L 4 60 170 -60 170 {}
L 4 -60 170 -60 -170 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=cath dir=in}
L 7 -80 -100 -60 -100 {}
T {cath} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=gn dir=in}
L 7 -80 -60 -60 -60 {}
T {gn} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
L 7 -80 -20 -60 -20 {}
T {clk} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=flag dir=out}
L 7 60 -100 80 -100 {}
T {flag} 55 -106 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 7 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=v33 dir=inout}
L 7 -80 60 -60 60 {}
T {v33} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=v66 dir=inout}
L 7 -80 100 -60 100 {}
T {v66} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vss dir=inout}
L 7 -80 140 -60 140 {}
T {vss} -55 134 0 0 0.2 0.2 {}
T {@symname} -55 -200 0 0 0.25 0.25 {}
T {@name} 65 -200 0 0 0.25 0.25 {}
