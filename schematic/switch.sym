v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @units=1 @symname"
template="name=x1"
spiceprefix=X
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=outp dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=outn dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=gn dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=com dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
T {@symname} -35 -12 0 0 0.15 0.15 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {outp} -25 -37 0 0 0.15 0.15 {}
T {outn} 15 -37 0 0 0.15 0.15 {}
T {gp} -55 -25 0 0 0.15 0.15 {}
T {gn} -55 15 0 0 0.15 0.15 {}
T {com} -8 25 0 0 0.15 0.15 {}
T {vss} 40 -6 0 0 0.15 0.15 {}
T {xschem takes a top-level .subckt line from the symbol of the
schematic's name and writes only the format's tokens before the
cell name, so the default units=1 stands there. Run from this
folder without this symbol, xschem takes its own ideal switch} -60 70 0 0 0.12 0.12 {layer=8}
