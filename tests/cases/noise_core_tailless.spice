* core of a noise classification test whose pairs have no tail
.subckt core INP INN FBP FBN OIP OIN OFP OFN SUMP SUMN OUTP OUTN IBC VCMS VCMX VDD VSS
X0 OIP INP sin VSS sg13_hv_nmos w=20u l=22.8u
X1 OIN INN sin VSS sg13_hv_nmos w=20u l=22.8u
X2 OFP FBP sfb VSS sg13_hv_nmos w=20u l=22.8u
X3 OFN FBN sfb VSS sg13_hv_nmos w=20u l=22.8u
X6 SUMP sourcegate srcp VDD sg13_hv_pmos w=10u l=4u
X7 SUMN sourcegate srcn VDD sg13_hv_pmos w=10u l=4u
.ends core
