* review case 1 of issue 5: a cascoded inverter csa whose two gates each hold a Krummenacher network
* This is the plan before the fix, kept as a test input. The references of the two networks are offset
* by +da and -da, and the core current then depends on a few millivolts between them.
.subckt csa2 vdd vss in out iref vbla vblb
XMPref iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.35 nf=1
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.18 nf=4
XMN2 out vcn n1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2
XMP2 out vcp p1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XMP1 p1 inp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.35 nf=8
XCc inp in sky130_fd_pr__cap_mim_m3_1 W=5.3 L=5.3
XCf out in sky130_fd_pr__cap_mim_m3_1 W=2.25 L=2.25
XMPa vcn iref vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1
XMNcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1
XMNb vcp vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1
XMPcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1

* network A, PMOS pair and NMOS mirror, on the NMOS gate
XMPkt kt iref vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1
XMPk1 km out kt vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XMPk2 in vbla kt vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
XMNk3 km km vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
XMNk4 in km vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1

* network B, NMOS pair and PMOS mirror, on the PMOS gate
XMNbt bt vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=20 nf=1
XMNb1 bm out bt vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XMNb2 inp vblb bt vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XMPb3 bm bm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
XMPb4 inp bm vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1
.ends

.lib "{lib}" tt
.temp 27
.param da=0 db={-da}
Vdd vdd 0 1.8
Iref iref 0 0.7u
Vbla vbla 0 {0.55+da}
Vblb vblb 0 {0.55+db}
Cdet in 0 100f
X1 vdd 0 in out iref vbla vblb csa2

.control
foreach offset 0 3m -3m
  alterparam da = $offset
  reset
  op
  let out_v = v(out)
  let mn1_id = @m.x1.xmn1.msky130_fd_pr__nfet_01v8[id]
  echo offset = $offset
  print out_v mn1_id
end
.endc
.end
