v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist npdbias"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 80 20 100 20 {}
L 7 80 -20 100 -20 {}
L 7 -100 20 -80 20 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sense dir=in sim_pinnumber=1}
B 5 97.5 17.5 102.5 22.5 {name=fb dir=in sim_pinnumber=2}
B 5 97.5 -22.5 102.5 -17.5 {name=pdb dir=out sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=iref dir=in sim_pinnumber=4}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=5}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=6}
T {sense} -75 -27 0 0 0.2 0.2 {}
T {fb} 55 13 0 0 0.2 0.2 {}
T {pdb} 45 -27 0 0 0.2 0.2 {}
T {iref} -75 13 0 0 0.2 0.2 {}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vss} -10 40 0 0 0.2 0.2 {}
T {@symname} -35 -12 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
