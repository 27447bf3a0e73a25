v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 -100 170 100 170 {}
L 4 -100 -170 -100 170 {}
L 4 100 -170 100 170 {}
L 4 -140 -140 -100 -140 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=rfp dir=in sim_pinnumber=1}
L 4 -140 -100 -100 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=rfn dir=in sim_pinnumber=2}
L 4 100 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out sim_pinnumber=3}
L 4 100 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out sim_pinnumber=4}
L 4 -140 -60 -100 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vctrl dir=in sim_pinnumber=5}
L 4 -140 -20 -100 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=trim3 dir=in sim_pinnumber=6}
L 4 -140 20 -100 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=trim2 dir=in sim_pinnumber=7}
L 4 -140 60 -100 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=trim1 dir=in sim_pinnumber=8}
L 4 -140 100 -100 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=trim0 dir=in sim_pinnumber=9}
L 4 -140 140 -100 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=iref dir=in sim_pinnumber=10}
L 4 0 -200 0 -170 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout sim_pinnumber=11}
L 4 0 170 0 200 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout sim_pinnumber=12}
T {rfp} -95 -147 0 0 0.2 0.2 {}
T {rfn} -95 -107 0 0 0.2 0.2 {}
T {vctrl} -95 -67 0 0 0.2 0.2 {}
T {trim3} -95 -27 0 0 0.2 0.2 {}
T {trim2} -95 13 0 0 0.2 0.2 {}
T {trim1} -95 53 0 0 0.2 0.2 {}
T {trim0} -95 93 0 0 0.2 0.2 {}
T {iref} -95 133 0 0 0.2 0.2 {}
T {outp} 95 -27 0 1 0.2 0.2 {}
T {outn} 95 13 0 1 0.2 0.2 {}
T {vdd} 5 -165 0 0 0.2 0.2 {}
T {vss} 5 150 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 105 -185 0 0 0.2 0.2 {}
T {UWB receive LNA, 7.2 to 8.5 GHz} -95 50 0 0 0.15 0.15 {}
