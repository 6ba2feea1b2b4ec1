v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -122.5 17.5 -117.5 22.5 {name=IREF dir=in sim_pinnumber=3}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in sim_pinnumber=4}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in sim_pinnumber=5}
B 5 117.5 -22.5 122.5 -17.5 {name=CORP dir=out sim_pinnumber=6}
B 5 117.5 17.5 122.5 22.5 {name=CORN dir=out sim_pinnumber=7}
B 5 -122.5 37.5 -117.5 42.5 {name=RANGE dir=in sim_pinnumber=8}
B 5 -122.5 57.5 -117.5 62.5 {name=SLEEP dir=in sim_pinnumber=9}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {IREF} -94 14 0 0 0.2 0.2 {}
T {INP} -94 -46 0 0 0.2 0.2 {}
T {INN} -94 -26 0 0 0.2 0.2 {}
T {CORP} 94 -26 0 1 0.2 0.2 {}
T {CORN} 94 14 0 1 0.2 0.2 {}
T {RANGE} -94 34 0 0 0.2 0.2 {}
T {SLEEP} -94 54 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -96 0 0 0.2 0.2 {}
