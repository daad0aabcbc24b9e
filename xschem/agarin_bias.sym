v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 80 80 100 80 {}
L 4 0 120 0 140 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ibias_ctle dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ibias_pid dir=out}
B 5 97.5 37.5 102.5 42.5 {name=ibias_pie dir=out}
B 5 97.5 77.5 102.5 82.5 {name=ibias_ckb dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {ibias_ctle} 75 -46 0 1 0.2 0.2 {}
T {ibias_pid} 75 -6 0 1 0.2 0.2 {}
T {ibias_pie} 75 34 0 1 0.2 0.2 {}
T {ibias_ckb} 75 74 0 1 0.2 0.2 {}
T {vdd} 5 -76 0 0 0.2 0.2 {}
T {vss} 5 104 0 0 0.2 0.2 {}
T {@symname} -50 -6 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
