v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa: charge-sensitive amplifier. A cascoded inverter core with CF and one Krummenacher network in feedback.
MP1's gate is AC-coupled through CC and biased from the reference through the pseudo-resistor MPR.
Sizes: tcl array csa in xschem/csa.tcl (doc/csa.md).} -1780 -920 0 0 0.4 0.4 {}
T {reference and cascode bias} -1780 -680 0 0 0.3 0.3 {}
T {Krummenacher network: discharges CF and holds the DC level of out at vbl} -420 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -120 0 0 {name=MN1 W="tcleval($csa(mn1_w))" L="tcleval($csa(mn1_l))" nf="tcleval($csa(mn1_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -240 0 0 {name=MN2 W="tcleval($csa(mn2_w))" L="tcleval($csa(mn2_l))" nf="tcleval($csa(mn2_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -360 0 0 {name=MP2 W="tcleval($csa(mp2_w))" L="tcleval($csa(mp2_l))" nf="tcleval($csa(mp2_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -480 0 0 {name=MP1 W="tcleval($csa(mp1_w))" L="tcleval($csa(mp1_l))" nf="tcleval($csa(mp1_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1600 -500 0 1 {name=MPREF W="tcleval($csa(mpref_w))" L="tcleval($csa(mpref_l))" nf="tcleval($csa(mpref_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -570 0 0 {name=MPR W="tcleval($csa(mpr_w))" L="tcleval($csa(mpr_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1600 -380 0 1 {name=MPD W="tcleval($csa(mpd_w))" L="tcleval($csa(mpd_l))" nf="tcleval($csa(mpd_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1600 -260 0 1 {name=MND W="tcleval($csa(mnd_w))" L="tcleval($csa(mnd_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1380 -500 0 0 {name=MPA W="tcleval($csa(mpa_w))" L="tcleval($csa(mpa_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1340 -260 0 1 {name=MNCN W="tcleval($csa(mncn_w))" L="tcleval($csa(mncn_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1120 -260 0 0 {name=MNB W="tcleval($csa(mnb_w))" L="tcleval($csa(mnb_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1120 -500 0 0 {name=MPCP W="tcleval($csa(mpcp_w))" L="tcleval($csa(mpcp_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -860 -500 0 0 {name=MPX W="tcleval($csa(mpx_w))" L="tcleval($csa(mpx_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -820 -260 0 1 {name=MNX W="tcleval($csa(mnx_w))" L="tcleval($csa(mnx_l))" nf="tcleval($csa(mnx_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -70 400 0 0 {name=MNKT W="tcleval($csa(mnkt_w))" L="tcleval($csa(mnkt_l))" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 170 280 0 1 {name=MNK1 W="tcleval($csa(mnk_w))" L="tcleval($csa(mnk_l))" nf="tcleval($csa(mnk_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -270 280 0 0 {name=MNK2 W="tcleval($csa(mnk_w))" L="tcleval($csa(mnk_l))" nf="tcleval($csa(mnk_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 130 160 0 0 {name=MPK3 W="tcleval($csa(mpk_w))" L="tcleval($csa(mpk_l))" nf="tcleval($csa(mpk_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -230 160 0 1 {name=MPK4 W="tcleval($csa(mpk_w))" L="tcleval($csa(mpk_l))" nf="tcleval($csa(mpk_nf))" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -50 -760 3 0 {name=CF W="tcleval($csa(cf_w))" L="tcleval($csa(cf_l))" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -480 3 0 {name=CC W="tcleval($csa(cc_w))" L="tcleval($csa(cc_l))" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 -420 0 0 {name=CP W="tcleval($csa(cp_w))" L="tcleval($csa(cp_l))" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -960 -320 0 0 {name=CN W="tcleval($csa(cn_w))" L="tcleval($csa(cn_l))" MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/iopin.sym} -1780 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1780 -180 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -580 -120 0 1 {name=p3 lab=in}
C {devices/opin.sym} 460 -300 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -1780 -440 0 1 {name=p5 lab=iref}
C {devices/ipin.sym} -580 280 0 0 {name=p6 lab=vbl}
C {devices/lab_pin.sym} -1580 -320 0 1 {name=l1 lab=vgr}
C {devices/lab_pin.sym} -1580 -260 0 1 {name=l2 lab=kx}
C {devices/lab_pin.sym} -1320 -320 0 1 {name=l3 lab=vcn}
C {devices/lab_pin.sym} -1140 -440 0 0 {name=l4 lab=vcp}
C {devices/lab_pin.sym} -880 -500 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} -800 -320 0 1 {name=l6 lab=kx}
C {devices/lab_pin.sym} 0 -560 1 0 {name=l7 lab=vdd}
C {devices/lab_wire.sym} 0 -420 3 0 {name=l8 lab=p1}
C {devices/lab_wire.sym} 0 -180 3 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 0 -40 3 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 110 -480 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 110 -360 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 110 -240 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 110 -120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -90 -570 0 1 {name=l16 lab=iref}
C {devices/lab_pin.sym} -40 -360 0 0 {name=l17 lab=vcp}
C {devices/lab_pin.sym} -40 -240 0 0 {name=l18 lab=vcn}
C {devices/lab_wire.sym} -120 -480 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} -200 -640 1 0 {name=l20 lab=iref}
C {devices/lab_pin.sym} -240 -570 0 0 {name=l21 lab=vgr}
C {devices/lab_pin.sym} 190 100 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -360 160 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 260 160 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -140 280 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 40 280 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 60 400 0 1 {name=l27 lab=vss}
C {devices/lab_wire.sym} -50 160 0 0 {name=l28 lab=km}
C {devices/lab_wire.sym} -150 340 0 0 {name=l29 lab=kt}
C {devices/lab_pin.sym} -90 400 0 0 {name=l30 lab=kx}
C {devices/lab_pin.sym} -50 470 3 0 {name=l31 lab=vss}
N -1780 -600 -730 -600 {}
N -1780 -180 -840 -180 {}
N -1620 -530 -1620 -600 {}
N -1360 -530 -1360 -600 {}
N -1100 -530 -1100 -600 {}
N -840 -530 -840 -600 {}
N -1620 -230 -1620 -180 {}
N -1360 -230 -1360 -180 {}
N -1100 -230 -1100 -180 {}
N -840 -230 -840 -180 {}
N -1620 -500 -1730 -500 {}
N -1730 -500 -1730 -600 {}
N -1360 -500 -1250 -500 {}
N -1250 -500 -1250 -600 {}
N -1100 -500 -990 -500 {}
N -990 -500 -990 -600 {}
N -840 -500 -730 -500 {}
N -730 -500 -730 -600 {}
N -1620 -260 -1730 -260 {}
N -1730 -260 -1730 -180 {}
N -1360 -260 -1470 -260 {}
N -1470 -260 -1470 -180 {}
N -1100 -260 -990 -260 {}
N -990 -260 -990 -180 {}
N -840 -260 -950 -260 {}
N -950 -260 -950 -180 {}
N -1620 -380 -1730 -380 {}
N -1730 -380 -1730 -440 {}
N -1620 -470 -1620 -440 {}
N -1620 -440 -1620 -410 {}
N -1780 -440 -1620 -440 {}
N -1580 -500 -1580 -440 {}
N -1580 -440 -1620 -440 {}
N -1580 -500 -1400 -500 {}
N -1620 -350 -1620 -320 {}
N -1620 -320 -1620 -290 {}
N -1580 -380 -1580 -320 {}
N -1580 -320 -1620 -320 {}
N -1360 -470 -1360 -320 {}
N -1360 -320 -1360 -290 {}
N -1320 -260 -1320 -320 {}
N -1320 -320 -1360 -320 {}
N -1320 -260 -1140 -260 {}
N -1100 -470 -1100 -440 {}
N -1100 -440 -1100 -290 {}
N -1140 -500 -1140 -440 {}
N -1140 -440 -1100 -440 {}
N -840 -470 -840 -320 {}
N -840 -320 -840 -290 {}
N -800 -260 -800 -320 {}
N -800 -320 -840 -320 {}
N 0 -510 0 -560 {}
N 0 -450 0 -390 {}
N 0 -330 0 -300 {}
N 0 -300 0 -270 {}
N 0 -300 340 -300 {}
N 340 -300 460 -300 {}
N 0 -210 0 -150 {}
N 0 -90 0 -40 {}
N 0 -480 110 -480 {}
N 0 -360 110 -360 {}
N 0 -240 110 -240 {}
N 0 -120 110 -120 {}
N -200 -570 -90 -570 {}
N -580 -120 -460 -120 {}
N -460 -120 -40 -120 {}
N -460 -760 -460 -480 {}
N -460 -480 -460 -120 {}
N -460 -120 -460 220 {}
N -460 -480 -330 -480 {}
N -270 -480 -200 -480 {}
N -200 -480 -40 -480 {}
N -200 -540 -200 -480 {}
N -200 -600 -200 -640 {}
N -460 -760 -80 -760 {}
N -20 -760 340 -760 {}
N 340 -760 340 -300 {}
N 340 -300 340 280 {}
N -250 130 -250 100 {}
N 150 130 150 100 {}
N -250 100 150 100 {}
N 150 100 190 100 {}
N -250 160 -360 160 {}
N 150 160 260 160 {}
N -250 280 -140 280 {}
N 150 280 40 280 {}
N -50 400 60 400 {}
N -210 160 110 160 {}
N 110 160 110 220 {}
N 110 220 150 220 {}
N 150 190 150 220 {}
N 150 220 150 250 {}
N 190 280 340 280 {}
N -250 190 -250 220 {}
N -250 220 -250 250 {}
N -460 220 -250 220 {}
N -290 280 -580 280 {}
N -250 310 -250 340 {}
N 150 310 150 340 {}
N -250 340 -50 340 {}
N -50 340 150 340 {}
N -50 340 -50 370 {}
N -50 430 -50 470 {}
C {devices/lab_pin.sym} -960 -450 1 0 {name=l32 lab=vcp}
C {devices/lab_pin.sym} -960 -390 3 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -960 -350 1 0 {name=l34 lab=vcn}
C {devices/lab_pin.sym} -960 -290 3 0 {name=l35 lab=vss}
