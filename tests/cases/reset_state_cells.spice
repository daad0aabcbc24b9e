* reset-state cases: a toggle flop held by reset, a flop on the data input and a flop behind the
* toggle on the same clock, and a NAND SR latch; read at switch level only, never simulated
.subckt flops ck rstb d q1 q2 q3 vdd vss
Nr1p rst rstb vdd vdd pmos_lvt nfin=1 l=20n
Nr1n rst rstb vss vss nmos_lvt nfin=1 l=20n
Nr2p rstbi rst vdd vdd pmos_lvt nfin=1 l=20n
Nr2n rstbi rst vss vss nmos_lvt nfin=1 l=20n
Nt1 t_a t_qn vdd vdd pmos_lvt nfin=2 l=20n
Nt1r t_a rstbi vdd vdd pmos_lvt nfin=2 l=20n
Nt2 t_x ck t_a vdd pmos_lvt nfin=2 l=20n
Nt3 t_x t_qn t_b vss nmos_lvt nfin=2 l=20n
Nt3r t_b rstbi vss vss nmos_lvt nfin=2 l=20n
Nt4 t_y ck vdd vdd pmos_lvt nfin=2 l=20n
Nt5 t_y t_x t_c vss nmos_lvt nfin=2 l=20n
Nt6 t_c ck vss vss nmos_lvt nfin=2 l=20n
Nt7 t_qn t_y vdd vdd pmos_lvt nfin=2 l=20n
Nt8 t_qn ck t_e vss nmos_lvt nfin=2 l=20n
Nt9 t_e t_y vss vss nmos_lvt nfin=2 l=20n
Ntop q1 t_qn vdd vdd pmos_lvt nfin=2 l=20n
Nton q1 t_qn vss vss nmos_lvt nfin=2 l=20n
Np1 p_a d vdd vdd pmos_lvt nfin=2 l=20n
Np2 p_x ck p_a vdd pmos_lvt nfin=2 l=20n
Np3 p_x d vss vss nmos_lvt nfin=2 l=20n
Np4 p_y ck vdd vdd pmos_lvt nfin=2 l=20n
Np5 p_y p_x p_c vss nmos_lvt nfin=2 l=20n
Np6 p_c ck vss vss nmos_lvt nfin=2 l=20n
Np7 p_qn p_y vdd vdd pmos_lvt nfin=2 l=20n
Np8 p_qn ck p_e vss nmos_lvt nfin=2 l=20n
Np9 p_e p_y vss vss nmos_lvt nfin=2 l=20n
Npop q2 p_qn vdd vdd pmos_lvt nfin=2 l=20n
Npon q2 p_qn vss vss nmos_lvt nfin=2 l=20n
Nn1 n_a q1 vdd vdd pmos_lvt nfin=2 l=20n
Nn2 n_x ck n_a vdd pmos_lvt nfin=2 l=20n
Nn3 n_x q1 vss vss nmos_lvt nfin=2 l=20n
Nn4 n_y ck vdd vdd pmos_lvt nfin=2 l=20n
Nn5 n_y n_x n_c vss nmos_lvt nfin=2 l=20n
Nn6 n_c ck vss vss nmos_lvt nfin=2 l=20n
Nn7 n_qn n_y vdd vdd pmos_lvt nfin=2 l=20n
Nn8 n_qn ck n_e vss nmos_lvt nfin=2 l=20n
Nn9 n_e n_y vss vss nmos_lvt nfin=2 l=20n
Nnop q3 n_qn vdd vdd pmos_lvt nfin=2 l=20n
Nnon q3 n_qn vss vss nmos_lvt nfin=2 l=20n
Cwire_0 t_qn 0 {0.15f *cscale}
.ends

.subckt latch s r q qb vdd vss
Na1 q s vdd vdd pmos_lvt nfin=2 l=20n
Na2 q qb vdd vdd pmos_lvt nfin=2 l=20n
Na3 q qb m1 vss nmos_lvt nfin=2 l=20n
Na4 m1 s vss vss nmos_lvt nfin=2 l=20n
Nb1 qb r vdd vdd pmos_lvt nfin=2 l=20n
Nb2 qb q vdd vdd pmos_lvt nfin=2 l=20n
Nb3 qb q m2 vss nmos_lvt nfin=2 l=20n
Nb4 m2 r vss vss nmos_lvt nfin=2 l=20n
.ends

.subckt top ck rstb d s r q1 q2 q3 q qb vdd
xf ck rstb d q1 q2 q3 vdd 0 flops
xl s r q qb vdd 0 latch
.ends
