v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ckp dir=in}
T {ckp} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ckn dir=in}
T {ckn} -75 14 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ck4i dir=out}
T {ck4i} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ck4ib dir=out}
T {ck4ib} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ck4q dir=out}
T {ck4q} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=ck4qb dir=out}
T {ck4qb} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=ck2 dir=out}
T {ck2} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=ck2b dir=out}
T {ck2b} 75 94 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=rstb dir=in}
T {rstb} -75 34 0 0 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
T {vdd} 75 114 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
T {vss} 75 134 0 1 0.2 0.2 {}
T {@symname} -60 165 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
