* stand-ins for the four-slicer decks. The slicer's master tracks its input while clk is low and
* its slave takes the master's value while clk is high, so the sign at the clock's 50 % rise, less
* an input offset of vos, goes through two ideal delay lines of tfast and tslow. q takes their
* minimum (qmode 0) or maximum (qmode 1), so it rises after one delay and falls after the other.
* outp and outn follow a third line of tout, so the side that falls does so at tout. The CTLE is
* linear with a gain of ctlegain from pad to output at DC and a zero of 88 ps, as the bench's source
* filter expects, and a common mode of 0.49 V.
.subckt agarin_slicer inp inn clk q qb vdd vss
Smasterp inp masterp vdd clk half
Smastern inn mastern vdd clk half
Cmasterp masterp vss 10f
Cmastern mastern vss 10f
Ebufferp bufferp vss masterp vss 1
Ebuffern buffern vss mastern vss 1
Sslavep bufferp slavep clk vss half
Sslaven buffern slaven clk vss half
Cslavep slavep vss 10f
Cslaven slaven vss 10f
Bsign sign vss V=2*v(vdd)*u(v(slavep) - v(slaven) - {vos})
Rfs sign fs 50
Tfast fs vss fd vss Z0=50 TD={tfast}
Rfd fd vss 50
Rss sign ss 50
Tslow ss vss sd vss Z0=50 TD={tslow}
Rsd sd vss 50
Bq q vss V={qmode} > 0.5 ? max(v(fd), v(sd)) : min(v(fd), v(sd))
Ros sign os 50
Tout os vss od vss Z0=50 TD={tout}
Rod od vss 50
Boutp outp vss V=v(od)
Boutn outn vss V=v(vdd) - v(od)
Bqb qb vss V=v(vdd) - v(q)
Rclk clk vss 100k
.model half sw vt={vdd/2} vh=0.01 ron=10 roff=1e12
.ends
.subckt agarin_term padp padn vcm vdd vss
R1 padp vcm 50
R2 padn vcm 50
R3 vdd vcm 9k
R4 vcm vss 21k
.ends
.subckt agarin_bias ibias_ctle ibias_pid ibias_pie ibias_ckb vdd vss
R1 vdd ibias_ctle 10k
R2 vdd ibias_pid 10k
R3 vdd ibias_pie 10k
R4 vdd ibias_ckb 10k
.ends
.subckt agarin_ctle inp inn outp outn ibias vdd vss
Ein din vss inp inn 1
R1 din zero 1k
C1 din zero 88f
R2 zero vss 100
Eout outd vss zero vss {11*ctlegain}
Vcm cm vss 0.49
Ep outp cm outd vss 0.5
En outn cm outd vss -0.5
R5 ibias vss 10k
.ends
