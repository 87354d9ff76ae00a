v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 60 -60 80 {}
L 4 30 60 30 80 {}
L 4 60 60 60 80 {}
B 4 -80 -60 80 60 {fill=false}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vth dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -62.5 77.5 -57.5 82.5 {name=idisc dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=load_in dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=load_vth dir=inout}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {in} -75 -26 0 0 0.15 0.15 {}
T {vth} -75 14 0 0 0.15 0.15 {}
T {out} 75 -6 0 1 0.15 0.15 {}
T {vdd} 0 -55 0 0 0.15 0.15 {hcenter=true}
T {vss} 0 45 0 0 0.15 0.15 {hcenter=true}
T {idisc} -60 45 0 0 0.15 0.15 {hcenter=true}
T {load_in} 30 35 0 0 0.12 0.12 {hcenter=true}
T {load_vth} 60 48 0 0 0.12 0.12 {hcenter=true}
