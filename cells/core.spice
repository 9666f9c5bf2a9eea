* Comparator and integrator core
.include comparator.spice
.include integrator.spice

.subckt core top_p top_n int1_p int1_n int2_p int2_n clk_cmp low_noise residue_off phi1 phi2 reset
+ cmp_p cmp_n vcm vdda vss
Xcomparator top_p top_n int1_p int1_n int2_p int2_n clk_cmp low_noise residue_off cmp_p cmp_n
+ vdda vss comparator
Xintegrator top_p top_n int1_p int1_n int2_p int2_n phi1 phi2 reset vcm vdda vss integrator
.ends core
