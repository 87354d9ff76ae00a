v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 60 -60 80 {}
L 4 -30 60 -30 80 {}
B 4 -80 -60 80 60 {fill=false}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -62.5 77.5 -57.5 82.5 {name=iref dir=inout}
B 5 -32.5 77.5 -27.5 82.5 {name=vbl dir=in}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {in} -75 -6 0 0 0.15 0.15 {}
T {out} 75 -6 0 1 0.15 0.15 {}
T {vdd} 0 -55 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 45 0 0 0.15 0.15 {hcenter=true}
T {iref} -60 45 0 0 0.15 0.15 {hcenter=true}
T {vbl} -30 45 0 0 0.15 0.15 {hcenter=true}
