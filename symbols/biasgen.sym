v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist biasgen"
template="name=x1"
spice_sym_def="* biasgen is defined in cells/biasgen.spice"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 50 40 -50 40 {}
L 4 -50 40 -50 -40 {}
L 4 50 -20 80 -20 {}
L 4 50 20 80 20 {}
L 4 0 -40 0 -70 {}
L 4 0 40 0 70 {}
L 4 32.5 -20 50 -20 {}
L 4 32.5 20 50 20 {}
L 4 20 -20 30 -20 {}
L 4 30 -20 27.5 -22.5 {}
L 4 30 -20 27.5 -17.5 {}
L 4 20 20 30 20 {}
L 4 30 20 27.5 17.5 {}
L 4 30 20 27.5 22.5 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IOUT1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=IOUT2 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
A 4 25 -20 7.5 0 360 {}
A 4 25 20 7.5 0 360 {}
T {IOUT1} 77.5 -32.5 0 1 0.15 0.15 {}
T {IOUT2} 77.5 7.5 0 1 0.15 0.15 {}
T {VDD} 5 -67.5 0 0 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@symname} -45 -7.5 0 0 0.2 0.2 {}
T {@name} 55 -52.5 0 0 0.2 0.2 {}
