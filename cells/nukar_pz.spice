* ============================================================================
* nukar_pz.spice  --  pole-zero network, two copies of Mf
* ============================================================================
* Cpz and Mpz are k = 2 separate copies of Cf and Mf. Keep them as separate
* instances, because copies made with m share one mismatch draw.

.subckt nukar_pz out sum vg

* Cpz, two Cf units
xcp1  sum  out  sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xcp2  sum  out  sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* Mpz, two Mf copies, nwell at sum
xmp1  out  vg   sum  sum  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=8  ad=0.244  as=0.244  pd=2.26  ps=2.26
xmp2  out  vg   sum  sum  sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=8  ad=0.244  as=0.244  pd=2.26  ps=2.26

.ends nukar_pz
