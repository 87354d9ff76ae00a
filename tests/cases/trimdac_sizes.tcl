# sizes for the interface tests of tests/test_netlist.py; trimdac_sizes.spice is xschem's netlist of them
array set trimdac {
  mur_w 8  mur_l 1.5  mur_nf 8
  mu0_w 2  mu0_l 1  mu0_nf 2
  mu1_w 4  mu1_l 1  mu1_nf 4
  mu2_w 8  mu2_l 1  mu2_nf 8
  mu3_w 16  mu3_l 1  mu3_nf 16
  mc0_w 1  mc0_l 0.5  mc0_nf 1
  mc1_w 2  mc1_l 0.5  mc1_nf 2
  mc2_w 4  mc2_l 0.5  mc2_nf 4
  mc3_w 8  mc3_l 0.5  mc3_nf 8
  msw_w 0.5  msw_l 0.15
  mpinv_w 0.84  mpinv_l 0.18
  mninv_w 0.42  mninv_l 0.15
}
