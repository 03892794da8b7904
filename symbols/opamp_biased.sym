v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist opamp_biased"
template="name=x1"
spice_sym_def="* opamp_biased is defined in cells/opamp_biased.spice, which needs cells/opamp.spice and cells/biasgen.spice"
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
L 4 30 10 30 32.5 {}
L 4 30 47.5 30 70 {}
L 4 30 35 30 45 {}
L 4 0 -25 0 -70 {}
L 4 0 25 0 70 {}
L 4 -45 -20 -35 -20 {}
L 4 -40 -25 -40 -15 {}
L 4 -45 20 -35 20 {}
L 4 30 45 27.5 42.5 {}
L 4 30 45 32.5 42.5 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 27.5 67.5 32.5 72.5 {name=IOUT2 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
A 4 30 40 7.5 0 360 {}
T {INP} -77.5 -32.5 0 0 0.15 0.15 {}
T {INN} -77.5 7.5 0 0 0.15 0.15 {}
T {OUT} 77.5 -12.5 0 1 0.15 0.15 {}
T {IOUT2} 35 55 0 0 0.15 0.15 {}
T {VDD} 5 -67.5 0 0 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@symname} -45 -5 0 0 0.15 0.15 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
