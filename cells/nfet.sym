v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* nfet.sym    ASAP7 LVT n-channel FinFET with house junction areas
* ==============================================================================
}
G {}
K {type=nmos
format="@name @pinlist @model l=20n nfin=@nfin m=@m asej='@nfin *1.188e-15' adej='@nfin *1.188e-15' psej='@nfin *88e-9' pdej='@nfin *88e-9'"
template="name=N1 model=nmos_lvt nfin=2 m=1"}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name @nfin/@m} 25 5 0 0 0.2 0.2 {}
