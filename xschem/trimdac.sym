v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -60 80 -60 100 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 4 -80 -80 80 80 {fill=false}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=itrim dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=code0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=code1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=code2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=code3 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {@symname} 0 -52 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -95 0 0 0.2 0.2 {}
T {code0} -75 -36 0 0 0.15 0.15 {}
T {code1} -75 -16 0 0 0.15 0.15 {}
T {code2} -75 4 0 0 0.15 0.15 {}
T {code3} -75 24 0 0 0.15 0.15 {}
T {outp} 75 -26 0 1 0.15 0.15 {}
T {outn} 75 14 0 1 0.15 0.15 {}
T {vdd} 0 -75 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 65 0 0 0.15 0.15 {hcenter=true}
T {itrim} -60 65 0 0 0.15 0.15 {hcenter=true}
