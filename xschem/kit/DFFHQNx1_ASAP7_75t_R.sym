v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VSS dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=QN dir=out}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
T {@symname} -55 -10 0 0 0.2 0.2 {}
T {@name} -55 -35 0 0 0.2 0.2 {}
