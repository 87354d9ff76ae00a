v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {disc: discriminator. A PMOS pair with a mirror load, a common-source stage and an output inverter.
out goes high while in is above vth. load_in and load_vth take the trim DAC's current.
Sizes: tcl array disc in xschem/disc.tcl (doc/disc.md).} -900 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -620 -340 0 1 {name=MPB W="tcleval($disc(mpb_w))" L="tcleval($disc(mpb_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -320 -340 0 0 {name=MPT W="tcleval($disc(mpt_w))" L="tcleval($disc(mpt_l))" nf="tcleval($disc(mpt_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -200 0 0 {name=MP1 W="tcleval($disc(mp1_w))" L="tcleval($disc(mp1_l))" nf="tcleval($disc(mp1_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 1 {name=MP2 W="tcleval($disc(mp1_w))" L="tcleval($disc(mp1_l))" nf="tcleval($disc(mp1_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -360 -60 0 1 {name=MN3 W="tcleval($disc(mn3_w))" L="tcleval($disc(mn3_l))" nf="tcleval($disc(mn3_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 -60 0 0 {name=MN4 W="tcleval($disc(mn3_w))" L="tcleval($disc(mn3_l))" nf="tcleval($disc(mn3_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -340 0 0 {name=MP5 W="tcleval($disc(mp5_w))" L="tcleval($disc(mp5_l))" nf="tcleval($disc(mp5_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -60 0 0 {name=MN5 W="tcleval($disc(mn5_w))" L="tcleval($disc(mn5_l))" nf="tcleval($disc(mn5_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -260 0 0 {name=MP6 W="tcleval($disc(mp6_w))" L="tcleval($disc(mp6_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -140 0 0 {name=MN6 W="tcleval($disc(mn6_w))" L="tcleval($disc(mn6_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} -900 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -200 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -100 -200 0 1 {name=p4 lab=vth}
C {devices/opin.sym} 300 -200 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -900 -260 0 1 {name=p6 lab=idisc}
C {devices/iopin.sym} -900 -130 0 1 {name=p7 lab=load_in}
C {devices/iopin.sym} -100 -130 0 0 {name=p8 lab=load_vth}
C {devices/lab_pin.sym} -80 -340 0 0 {name=l1 lab=idisc}
C {devices/lab_wire.sym} -320 -260 0 0 {name=l2 lab=tail}
C {devices/lab_wire.sym} 0 -250 3 0 {name=l3 lab=drive}
N -900 -400 -660 -400 {}
N -660 -400 -620 -400 {}
N -620 -400 -300 -400 {}
N -300 -400 -260 -400 {}
N -260 -400 0 -400 {}
N 0 -400 40 -400 {}
N 40 -400 160 -400 {}
N 160 -400 200 -400 {}
N -900 0 -420 0 {}
N -420 0 -380 0 {}
N -380 0 -220 0 {}
N -220 0 -180 0 {}
N -180 0 0 0 {}
N 0 0 40 0 {}
N 40 0 160 0 {}
N 160 0 200 0 {}
N -640 -370 -640 -400 {}
N -640 -340 -660 -340 {}
N -660 -340 -660 -400 {}
N -640 -310 -640 -260 {}
N -600 -340 -580 -340 {}
N -580 -340 -580 -260 {}
N -640 -260 -580 -260 {}
N -900 -260 -640 -260 {}
N -580 -340 -340 -340 {}
N -300 -370 -300 -400 {}
N -300 -340 -260 -340 {}
N -260 -340 -260 -400 {}
N -300 -310 -300 -260 {}
N -380 -260 -300 -260 {}
N -300 -260 -220 -260 {}
N -380 -230 -380 -260 {}
N -220 -230 -220 -260 {}
N -380 -200 -340 -200 {}
N -340 -200 -340 -260 {}
N -220 -200 -260 -200 {}
N -260 -200 -260 -260 {}
N -900 -200 -420 -200 {}
N -180 -200 -100 -200 {}
N -380 -170 -380 -130 {}
N -380 -130 -380 -90 {}
N -220 -170 -220 -130 {}
N -220 -130 -220 -90 {}
N -340 -60 -340 -130 {}
N -340 -130 -380 -130 {}
N -340 -60 -260 -60 {}
N -380 -30 -380 0 {}
N -220 -30 -220 0 {}
N -380 -60 -420 -60 {}
N -420 -60 -420 0 {}
N -220 -60 -180 -60 {}
N -180 -60 -180 0 {}
N -900 -130 -460 -130 {}
N -460 -130 -380 -130 {}
N -220 -130 -100 -130 {}
N -100 -130 -80 -130 {}
N -80 -130 -80 -60 {}
N -80 -60 -40 -60 {}
N 0 -370 0 -400 {}
N 0 -340 40 -340 {}
N 40 -340 40 -400 {}
N -40 -340 -80 -340 {}
N 0 -310 0 -200 {}
N 0 -200 0 -90 {}
N 0 -30 0 0 {}
N 0 -60 40 -60 {}
N 40 -60 40 0 {}
N 0 -200 120 -200 {}
N 120 -260 120 -200 {}
N 120 -200 120 -140 {}
N 160 -290 160 -400 {}
N 160 -260 200 -260 {}
N 200 -260 200 -400 {}
N 160 -230 160 -200 {}
N 160 -200 160 -170 {}
N 160 -110 160 0 {}
N 160 -140 200 -140 {}
N 200 -140 200 0 {}
N 160 -200 300 -200 {}
