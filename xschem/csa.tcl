# csa first-cut sizes (um), from the hand calculation and scratch simulations in doc/csa.md.
# `whittle size afe` will write this file; until then it is the source that xschem and the layout read.
# W is a device's total width; *_nf its fingers (W / nf per finger).
array set csa {
  mn1_w 4     mn1_l 0.18  mn1_nf 4
  mn2_w 4     mn2_l 0.35  mn2_nf 2
  mp1_w 8     mp1_l 0.35  mp1_nf 8
  mp2_w 4     mp2_l 0.35  mp2_nf 2
  mpref_w 1   mpref_l 0.35
  mpr_w 0.42  mpr_l 10
  mpd_w 8     mpd_l 0.5   mpd_nf 2
  mnd_w 0.42  mnd_l 20
  mpa_w 0.42  mpa_l 0.35
  mncn_w 0.42 mncn_l 8
  mnb_w 0.42  mnb_l 8
  mpcp_w 0.42 mpcp_l 4
  mpx_w 0.42  mpx_l 2
  mnx_w 0.42  mnx_l 4
  mnkt_w 0.42 mnkt_l 4
  mnk_w 1     mnk_l 1
  mpk_w 1     mpk_l 1
  cf_w 2.1    cf_l 2.1
  cc_w 5.3    cc_l 5.3
  cout_w 3.7  cout_l 3.7
}
