v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -150 60 -150 {}
L 4 60 -150 60 150 {}
L 4 60 150 -60 150 {}
L 4 -60 150 -60 -150 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=clk dir=in}
L 7 -80 -120 -60 -120 {}
T {clk} -55 -126 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=iwin dir=in}
L 7 -80 -80 -60 -80 {}
T {iwin} -55 -86 0 0 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=cath dir=inout}
L 7 60 -120 80 -120 {}
T {cath} 55 -126 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=flag dir=out}
L 7 60 -80 80 -80 {}
T {flag} 55 -86 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 7 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=v33 dir=inout}
L 7 -80 40 -60 40 {}
T {v33} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=v66 dir=inout}
L 7 -80 80 -60 80 {}
T {v66} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 7 -80 120 -60 120 {}
T {vss} -55 114 0 0 0.2 0.2 {}
T {@symname} -55 -180 0 0 0.25 0.25 {}
T {@name} 65 -180 0 0 0.25 0.25 {}
