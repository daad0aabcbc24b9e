v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d dir=in}
T {d} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ck4 dir=in}
T {ck4} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck4b dir=in}
T {ck4b} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ck2 dir=in}
T {ck2} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ck2b dir=in}
T {ck2b} -75 74 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=q[3:0] dir=out}
T {q[3:0]} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
T {vdd} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
