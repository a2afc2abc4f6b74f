* offset bench test netlist: four cells in the layout that signoff writes
.subckt term pad vdd vss
R1 vdd pad '100*rscale' m=1
R2 pad vss '100*rscale' m=1
.ends
.subckt bias en nbias vdd vss
N1 enb en vdd vdd pmos_lvt l=20n nfin=1 m=1
N2 enb en vss vss nmos_lvt l=20n nfin=1 m=1
R1 top nbias '14k*rscale' m=1
N4 nbias nbias vss vss nmos_lvt l=20n nfin=2 m=1
.ends
.subckt comp pad vref cal tp tn nbias out vdd vss
N1 calb cal vdd vdd pmos_lvt l=20n nfin=1 m=1
N7 tn inp tailp vss nmos_lvt l=20n nfin=4 m=10
+ asej='4 *1.188e-15' adej='4 *1.188e-15'
N8 tp vref tailn vss nmos_lvt l=20n nfin=4 m=10 asej='4 *1.188e-15' adej='4 *1.188e-15'
R1 tailp tailn '800*rscale' m=1
n9 tailp nbias vss vss nmos_lvt l=20n nfin=2 m=12
CW1 calb vss '0.15f*cscale*wscale' m=1
.ends
.subckt trimdac t0 t1 t2 t3 t4 t5 nbias tp tn vdd vss
N1 t0b t0 vdd vdd pmos_lvt l=20n nfin=1 m=1
N130 unit0 nbias stack0 vss nmos_lvt l=20n nfin=1 m=1
N132 tp up0 unit0 vss nmos_lvt l=20n nfin=1 m=1
CW1 down0 vss '0.15f*cscale*wscale' m=1
.ends
