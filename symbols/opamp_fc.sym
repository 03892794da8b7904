v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist opamp_fc"
template="name=x1"
spice_sym_def="* opamp_fc is defined in cells/opamp_fc.spice"
}
V {}
S {}
E {}
L 4 -50 -50 -50 50 {}
L 4 -50 -50 50 0 {}
L 4 -50 50 50 0 {}
L 4 -80 -20 -50 -20 {}
L 4 -80 20 -50 20 {}
L 4 50 0 80 0 {}
L 4 -30 40 -30 70 {}
L 4 0 -25 0 -70 {}
L 4 0 25 0 70 {}
L 4 -45 -20 -35 -20 {}
L 4 -40 -25 -40 -15 {}
L 4 -45 20 -35 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -32.5 67.5 -27.5 72.5 {name=IBIAS dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {INP} -77.5 -32.5 0 0 0.15 0.15 {}
T {INN} -77.5 7.5 0 0 0.15 0.15 {}
T {OUT} 77.5 -12.5 0 1 0.15 0.15 {}
T {IBIAS} -35 55 0 1 0.15 0.15 {}
T {VDD} 5 -67.5 0 0 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@symname} -27.5 -5 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
