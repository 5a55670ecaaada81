* schematic of a chopped core for a noise classification test
.subckt gm_pair INP INN OUTP OUTN IB VDD VSS
xinp OUTP INP source VSS sg13_hv_nmos w=80u l=22.8u ng=1 $ pair
xinn OUTN INN source VSS sg13_hv_nmos w=80u l=22.8u ng=1
xtail source IB VSS VSS sg13_hv_nmos w=108u l=2u ng=1
.ends gm_pair

.subckt exchange INP INN FBP FBN SGP SGN XGP XGN PS PSB PX PXB SH SHB VDD VSS
xn1inp INP PS SGP VSS sg13_hv_nmos w=10u l=0.5u ng=1
xn1inn INN PS SGN VSS sg13_hv_nmos w=10u l=0.5u ng=1
xn1fbp FBP PS XGP VSS sg13_hv_nmos w=10u l=0.5u ng=1
xn1fbn FBN PS XGN VSS sg13_hv_nmos w=10u l=0.5u ng=1
xn2inp INP PX XGP VSS sg13_hv_nmos w=10u l=0.5u ng=1
xn2inn INN PX XGN VSS sg13_hv_nmos w=10u l=0.5u ng=1
xn2fbp FBP PX SGP VSS sg13_hv_nmos w=10u l=0.5u ng=1
xn2fbn FBN PX SGN VSS sg13_hv_nmos w=10u l=0.5u ng=1
xnsharep SGP SH XGP VSS sg13_hv_nmos w=10u l=0.5u ng=1
xnsharen SGN SH XGN VSS sg13_hv_nmos w=10u l=0.5u ng=1
.ends exchange

.subckt chopper AP AN BP BN PH PHB VDD VSS
xnsp AP PH BP VSS sg13_hv_nmos w=10u l=0.5u ng=1
xnsn AN PH BN VSS sg13_hv_nmos w=10u l=0.5u ng=1
xnxp AP PHB BN VSS sg13_hv_nmos w=10u l=0.5u ng=1
xnxn AN PHB BP VSS sg13_hv_nmos w=10u l=0.5u ng=1
.ends chopper

.subckt core INP INN FBP FBN OIP OIN OFP OFN DP DN SUMP SUMN OUTP OUTN PS PSB PX PXB SH SHB
+ PH PHB IBC VCMS VCMX VDD VSS
xexchange INP INN FBP FBN sgp sgn xgp xgn PS PSB PX PXB SH SHB VDD VSS exchange
xchopc DP DN SUMP SUMN PH PHB VDD VSS chopper
xgmin sgp sgn OIP OIN tail VDD VSS gm_pair
xgmfb xgp xgn OFP OFN tail VDD VSS gm_pair
xsrcp DP sourcegate srcp VDD sg13_hv_pmos w=160u l=4u ng=1
xrsrcp VDD srcp VSS rhigh w=16u l=234u b=0
xsrcn DN sourcegate srcn VDD sg13_hv_pmos w=160u l=4u ng=1
xrsrcn VDD srcn VSS rhigh w=16u l=234u b=0
xsensesp sensesum DP comsp VSS sg13_hv_nmos w=4u l=4u ng=1
xtdiode tail tail VSS VSS sg13_hv_nmos w=19u l=2u ng=1
.ends core
