v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk dir=in}
L 7 -80 -60 -60 -60 {}
T {clk} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iwin dir=in}
L 7 -80 -20 -60 -20 {}
T {iwin} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=win dir=out}
L 7 60 -60 80 -60 {}
T {win} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=chg dir=out}
L 7 60 -20 80 -20 {}
T {chg} 55 -26 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 7 -80 20 -60 20 {}
T {vdd} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 7 -80 60 -60 60 {}
T {vss} -55 54 0 0 0.2 0.2 {}
T {@symname} -55 -120 0 0 0.25 0.25 {}
T {@name} 65 -120 0 0 0.25 0.25 {}
