v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -400 100 -400 100 400 -100 400 -100 -400 {}
T {@symname} -60 -420 0 0 0.3 0.3 {}
T {@name} -60 410 0 0 0.2 0.2 {}
B 5 -102.5 -382.5 -97.5 -377.5 {name=padp dir=inout}
T {padp} -92 -386 0 0 0.15 0.15 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=padn dir=inout}
T {padn} -92 -346 0 0 0.15 0.15 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=ckip dir=in}
T {ckip} -92 -306 0 0 0.15 0.15 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=ckin dir=in}
T {ckin} -92 -266 0 0 0.15 0.15 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=ckqp dir=in}
T {ckqp} -92 -226 0 0 0.15 0.15 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=ckqn dir=in}
T {ckqn} -92 -186 0 0 0.15 0.15 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=wd[15:0] dir=in}
T {wd[15:0]} -92 -146 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=sid dir=in}
T {sid} -92 -106 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sqd dir=in}
T {sqd} -92 -66 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=we[15:0] dir=in}
T {we[15:0]} -92 -26 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=sie dir=in}
T {sie} -92 14 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sqe dir=in}
T {sqe} -92 54 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=rstb dir=in}
T {rstb} -92 94 0 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=q[15:0] dir=out}
T {q[15:0]} 92 134 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=ck2 dir=out}
T {ck2} 92 174 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=ck2b dir=out}
T {ck2b} 92 214 0 1 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=vdd dir=inout}
T {vdd} -92 254 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=vss dir=inout}
T {vss} -92 294 0 0 0.15 0.15 {}
