v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist danmir2"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -100 -40 -80 -40 {}
L 7 80 -40 100 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 40 -80 40 {}
L 7 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in dir=in sim_pinnumber=3}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out sim_pinnumber=4}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in sim_pinnumber=5}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=in sim_pinnumber=6}
B 5 97.5 37.5 102.5 42.5 {name=outn dir=out sim_pinnumber=7}
T {vdd} -10 -75 0 0 0.2 0.2 {}
T {vss} -10 60 0 0 0.2 0.2 {}
T {in} -75 -47 0 0 0.2 0.2 {}
T {out} 50 -47 0 0 0.2 0.2 {}
T {iref} -75 -7 0 0 0.2 0.2 {}
T {inp} -75 33 0 0 0.2 0.2 {}
T {outn} 40 33 0 0 0.2 0.2 {}
T {@symname} -35 -12 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
