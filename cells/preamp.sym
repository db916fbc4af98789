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
B 5 -82.5 -2.5 -77.5 2.5 {name=BL dir=in}
L 4 -80 0 -60 0 {}
T {BL} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BLB dir=in}
L 4 -80 20 -60 20 {}
T {BLB} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 80 0 60 0 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=MIR dir=out}
L 4 80 20 60 20 {}
T {MIR} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PAE dir=in}
L 4 -80 40 -60 40 {}
T {PAE} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PRE_N dir=in}
L 4 -80 60 -60 60 {}
T {PRE_N} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBN dir=in}
L 4 -80 80 -60 80 {}
T {VBN} -55 74 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
L 4 80 40 60 40 {}
T {VDD} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 80 60 60 60 {}
T {VSS} 55 54 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
T {@name} 60 -35 0 1 0.2 0.2 {}
