v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=inductor
format="@name @pinlist @value"
template="name=L1 value=1n"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
L 4 0 20 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout}
T {@value} 15 -6.25 0 0 0.2 0.2 {}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
