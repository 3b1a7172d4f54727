v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wtn=@wtn wtp=@wtp"
template="name=x1 wn=0.42 wtn=0.42 wtp=0.42"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=BP dir=inout sim_pinnumber=1}
B 5 -82.5 -32.5 -77.5 -27.5 {name=SEL dir=in sim_pinnumber=2}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VREF dir=inout sim_pinnumber=3}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout sim_pinnumber=4}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout sim_pinnumber=5}
T {@symname} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
T {BP} 55 -5 0 1 0.2 0.2 {}
T {SEL} -55 -35 0 0 0.2 0.2 {}
T {VREF} -55 -15 0 0 0.2 0.2 {}
T {VDD} -55 5 0 0 0.2 0.2 {}
T {VSS} -55 25 0 0 0.2 0.2 {}
T {wn=@wn wtn=@wtn wtp=@wtp} -40 70 0 0 0.2 0.2 {}
