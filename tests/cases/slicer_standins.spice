* stand-ins for the resolve deck. The slicer's q follows the sign of its input through two ideal
* delay lines of tfast and tslow and takes their minimum (qmode 0) or maximum (qmode 1), so q
* rises after one delay and falls after the other. Every other block is a resistive load.
.subckt agarin_slicer inp inn clk q qb vdd vss
Bsign sign vss V=2*v(vdd)*u(v(inp) - v(inn))
Rfs sign fs 50
Tfast fs vss fd vss Z0=50 TD={tfast}
Rfd fd vss 50
Rss sign ss 50
Tslow ss vss sd vss Z0=50 TD={tslow}
Rsd sd vss 50
Bq q vss V={qmode} > 0.5 ? max(v(fd), v(sd)) : min(v(fd), v(sd))
Bqb qb vss V=v(vdd) - v(q)
Rclk clk vss 100k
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
R1 vdd outp 1k
R2 outp vss {1k*cmratio}
R3 vdd outn 1k
R4 outn vss {1k*cmratio}
R5 ibias vss 10k
.ends
.subckt agarin_div ckp ckn ck4i ck4ib ck4q ck4qb ck2 ck2b rstb vdd vss
R1 ckp vss 100k
R2 ckn vss 100k
R3 ck4i vss 100k
R4 ck4ib vss 100k
R5 ck4q vss 100k
R6 ck4qb vss 100k
R7 ck2 vss 100k
R8 ck2b vss 100k
.ends
.subckt agarin_demux d ck4 ck4b ck2 ck2b q3 q2 q1 q0 vdd vss
R1 d vss 100k
R2 q3 vss 100k
R3 q2 vss 100k
R4 q1 vss 100k
R5 q0 vss 100k
.ends
