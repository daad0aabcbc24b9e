v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=cki_p dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cki_n dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ckq_p dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ckq_n dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=ckip dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=ckin dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ckqp dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=ckqn dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {cki_p} -75 -66 0 0 0.2 0.2 {}
T {cki_n} -75 -46 0 0 0.2 0.2 {}
T {ckq_p} -75 -26 0 0 0.2 0.2 {}
T {ckq_n} -75 -6 0 0 0.2 0.2 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
T {ckip} 75 -66 0 1 0.2 0.2 {}
T {ckin} 75 -46 0 1 0.2 0.2 {}
T {ckqp} 75 -26 0 1 0.2 0.2 {}
T {ckqn} 75 -6 0 1 0.2 0.2 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} -10 50 0 0 0.25 0.25 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
