v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=OUT dir=in}
L 4 -80 0 -60 0 {}
T {OUT} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=MIR dir=in}
L 4 -80 20 -60 20 {}
T {MIR} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=SAE dir=in}
L 4 -80 40 -60 40 {}
T {SAE} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PRE_N dir=in}
L 4 -80 60 -60 60 {}
T {PRE_N} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VPRE dir=in}
L 4 -80 80 -60 80 {}
T {VPRE} -55 74 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=DOUT dir=out}
L 4 80 0 60 0 {}
T {DOUT} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 80 20 60 20 {}
T {VDD} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 80 40 60 40 {}
T {VSS} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -35 0 1 0.2 0.2 {}
