v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {inp} -55 -46 0 0 0.2 0.2 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
T {clk} -55 14 0 0 0.2 0.2 {}
T {q} 45 -26 0 0 0.2 0.2 {}
T {qb} 40 14 0 0 0.2 0.2 {}
T {vdd} 5 -56 0 0 0.2 0.2 {}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
