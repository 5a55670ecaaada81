* extracted core of a noise classification test: drain and source come in either order
.subckt core INP INN FBP FBN OIP OIN OFP OFN SUMP SUMN OUTP OUTN IBC VCMS VCMX VDD VSS
X0 OIP INP sin VSS sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=22.8u pre_layout=0
X1 sin INN OIN VSS sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=22.8u pre_layout=0
X2 OFP FBP sfb VSS sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=22.8u pre_layout=0
X3 sfb FBN OFN VSS sg13_hv_nmos ad=6.8p pd=40.68u as=6.8p ps=40.68u w=20u l=22.8u pre_layout=0
X4 sin tail VSS VSS sg13_hv_nmos ad=2.565p pd=13.88u as=4.59p ps=27.68u w=13.5u l=2u pre_layout=0
X5 VSS tail sfb VSS sg13_hv_nmos ad=4.59p pd=27.68u as=2.565p ps=13.88u w=13.5u l=2u pre_layout=0
X6 srcp sourcegate SUMP VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X7 SUMN sourcegate srcn VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=4u pre_layout=0
X8 srcp net_1 VSS rhigh l=39u w=16u b=0
X9 net_1 VDD VSS rhigh l=39u w=16u b=0
X10 VDD net_2 VSS rhigh l=39u w=16u b=0
X11 net_2 srcn VSS rhigh l=39u w=16u b=0
X12 xota_common SUMP xota_foldp VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X13 tail tail VSS VSS sg13_hv_nmos ad=1.805p pd=9.88u as=3.23p ps=19.68u w=9.5u l=2u pre_layout=0
X14 psbase VDD VSS rhigh l=39u w=3.1u b=0
X15 psbase sourcegate sourcegate VDD sg13_hv_pmos ad=1.463p pd=8.08u as=1.463p ps=8.08u w=7.7u l=4u pre_layout=0
X16 VSS VSS VSS VSS sg13_hv_nmos ad=6.8p pd=40.68u as=0 ps=0 w=20u l=22.8u pre_layout=0
X17 OUTP VSS cap_cmim l=57.7u w=57.7u
C0 net_1 VSS 1.2f
C1 srcp VSS 2.5f
C2 net_2 VSS 0.9f
.ends core
