.include gm_pair.spice
.include int1_ota.spice
.include exchange.spice
.include chopper.spice

.subckt core INP INN FBP FBN OIP OIN OFP OFN DP DN SUMP SUMN OUTP OUTN PS PSB PX PXB SH SHB PH PHB IBC VCMS VCMX VDD VSS

* PAIR EXCHANGE AND CHOPPER C
* State 1 (PS and PH high) is the plain modulator: the bridge drives pair S and the filter
* pair X. State 2 (PX high, PH low) swaps the pairs and crosses C, which lies between node D
* (the pair drains, S straight and X crossed at the level above, with the summing-node sources
* and CMFB sense) and the OTA inputs. The signal keeps its sign at the OTA, while the pairs'
* offset and flicker and those of the sources turn over with C.
xexchange INP INN FBP FBN sgp sgn xgp xgn PS PSB PX PXB SH SHB VDD VSS exchange
xchopc DP DN SUMP SUMN PH PHB VDD VSS chopper

* TRANSCONDUCTORS
* Both tails hang on the summing-node CMFB, so the two pairs always carry equal currents.
xgmin sgp sgn OIP OIN tail VDD VSS gm_pair
xgmfb xgp xgn OFP OFN tail VDD VSS gm_pair

* FIRST-INTEGRATOR OTA
xota SUMP SUMN OUTP OUTN IBC cascn cascp VCMX VDD VSS int1_ota

* BIAS
xbias IBC IBC VSS VSS sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ sinks the 10 uA reference
xcpsink cascp IBC VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA
xcpdiode pref pref VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ a sixth of a folding source, so the same source-gate voltage
xrcp pref cascp VSS rhigh w=1u l=74.3u b=0 $ 110 kohm puts 0.55 V across each folding source, 0.37 V at fast_hot
xcnsource cascn pref VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA
xrcn cascn cnbase VSS rhigh w=1u l=65.5u b=0 $ 97 kohm puts 0.5 V across each sink, 0.33 V at fast_hot
xcndiode cnbase cnbase VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same current density as the sinks
xpssink sourcegate IBC VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA
xpsdiode sourcegate sourcegate psbase VDD sg13_hv_pmos w=30.8u l=4u ng=1 as=10.472p ad=10.472p ps=62.28u pd=62.28u $ summing-node source scaled down by 5.2
xrps VDD psbase VSS rhigh w=3.1u l=234u b=0 $ 5.2 times the source degeneration

* SUMMING-NODE SOURCES
* Their gates are static, so that both devices and resistors can be large for low flicker noise.
xsrcp DP sourcegate srcp VDD sg13_hv_pmos w=160u l=4u ng=1 as=54.4p ad=54.4p ps=320.68u pd=320.68u $ 640 um2 for flicker, Vdsat 0.2 V
xrsrcp VDD srcp VSS rhigh w=16u l=234u b=0 $ 20 kohm, 0.54 V, 3700 um2 for flicker
xsrcn DN sourcegate srcn VDD sg13_hv_pmos w=160u l=4u ng=1 as=54.4p ad=54.4p ps=320.68u pd=320.68u $ 640 um2 for flicker, Vdsat 0.2 V
xrsrcn VDD srcn VSS rhigh w=16u l=234u b=0 $ 20 kohm, 0.54 V, 3700 um2 for flicker

* SUMMING-NODE CMFB
* A rising summing-node common mode raises both pair tails, which pull it back down.
xsensesp sensesum DP comsp VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ moderate inversion trims the loop gain
xrefsp VDD VCMS comsp VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches its sense device
xtailsp comsp IBC VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA
xsensesn sensesum DN comsn VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ moderate inversion trims the loop gain
xrefsn VDD VCMS comsn VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches its sense device
xtailsn comsn IBC VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA
xsdiode sensesum sensesum VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA from both sense devices
xscopy tail sensesum VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA copy
xtdiode tail tail VSS VSS sg13_hv_nmos w=19u l=2u ng=1 as=6.46p ad=6.46p ps=38.68u pd=38.68u $ 5 uA, each pair tail 5.4 times this at its lower drain voltage

.ends core
