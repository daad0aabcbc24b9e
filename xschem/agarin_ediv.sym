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
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck4i dir=in}
T {ck4i} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ck4ib dir=in}
T {ck4ib} -75 54 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=ck4e dir=out}
T {ck4e} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ck4eb dir=out}
T {ck4eb} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=ck4eq dir=out}
T {ck4eq} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=ck4eqb dir=out}
T {ck4eqb} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
T {vdd} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {vss} 75 94 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
