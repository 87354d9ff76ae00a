v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe: the pixel channel. For now it holds the csa only; disc and trimdac follow.} -60 -200 0 0 0.3 0.3 {}
C {csa.sym} 200 0 0 0 {name=xcsa}
C {devices/lab_pin.sym} 120 10 0 0 {name=l_vdd lab=vdd}
C {devices/lab_pin.sym} 120 30 0 0 {name=l_vss lab=vss}
C {devices/lab_pin.sym} 120 50 0 0 {name=l_in lab=in}
C {devices/lab_pin.sym} 120 70 0 0 {name=l_iref lab=iref}
C {devices/lab_pin.sym} 120 90 0 0 {name=l_vbl lab=vbl}
C {devices/lab_pin.sym} 280 10 0 1 {name=l_out lab=csa_out}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -100 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -100 120 0 0 {name=p4 lab=csa_out}
C {devices/iopin.sym} -100 160 0 0 {name=p5 lab=iref}
C {devices/ipin.sym} -100 200 0 0 {name=p6 lab=vbl}
