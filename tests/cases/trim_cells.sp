* cells for spice::trimmed_cell and spice::shared_part
.subckt chain in out far vdd vss
N1 a in vdd vdd pmos_rvt l=20n nfin=1
N2 a in vss vss nmos_rvt l=20n nfin=1
N3 out a vdd vdd pmos_rvt l=20n nfin=1
N4 out a vss vss nmos_rvt l=20n nfin=1
N5 b a vdd vdd pmos_rvt l=20n nfin=1
N6 b a vss vss nmos_rvt l=20n nfin=1
R1 b b2 100
C1 b2 vss 1f
N7 c b2 vdd vdd pmos_rvt l=20n nfin=1
N8 c b2 vss vss nmos_rvt l=20n nfin=1
N9 far c vdd vdd pmos_rvt l=20n nfin=1
N10 far c vss vss nmos_rvt l=20n nfin=1
.ends chain

.subckt ladder in out spare vss
R1 in mid 1k
R2 mid out 1k
R3 out vss 2k
R4 spare vss 5k
.ends ladder

.subckt bias ctl out vdd vss
R1 vdd mid 1k
R2 mid vss 3k m=2
C1 mid vss 1f
M1 out mid vss vss nch
R3 out vdd 10k
.ends bias

.subckt leaky ctl out vdd vss
R1 vdd mid 1k
R2 mid out 3k
M1 out ctl vss vss nch
.ends leaky

.subckt crossed ctl out vdd vss
R1 vdd mid 1k
R2 mid inner 3k
R3 inner vss 1k
M1 out mid vss vss nch
M2 out inner vss vss nch
.ends crossed

.subckt stray ctl out vdd vss
R1 vdd mid 1k
R2 mid vss 1k
L1 mid out 1n
.ends stray

.subckt unended ctl out vdd vss
R1 vdd mid 1k
