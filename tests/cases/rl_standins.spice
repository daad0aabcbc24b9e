* stand-ins for the return-loss deck: a termination of rterm a side in series with cseries,
* and a receiver that loads the pads with nothing
.subckt agarin_term padp padn vcm vdd vss
R1 padp midp {rterm}
C1 midp vcm {cseries}
R2 padn midn {rterm}
C2 midn vcm {cseries}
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
R2 outp vss 1k
R3 vdd outn 1k
R4 outn vss 1k
R5 ibias vss 10k
.ends
