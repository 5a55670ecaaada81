.subckt quantiser X2P X2N CLK BS BSB IBQ VDD VSS

* BIAS
XMbias IBQ IBQ VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5 $ 2 uA unit, as in int2

* PREAMPLIFIER
XMtail pretail IBQ VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ 8 uA
XMinp prenegative X2P pretail VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ moderate inversion for gain
XMinn prepositive X2N pretail VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ moderate inversion for gain
XMdiodep prenegative prenegative VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the output CM one Vgs below VDD
XMdioden prepositive prepositive VDD VDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sets the output CM one Vgs below VDD
XMcrossp prenegative prepositive VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the diode, gain near 10 with no hysteresis
XMcrossn prepositive prenegative VDD VDD sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the diode, gain near 10 with no hysteresis

* CLOCK BUFFER
Xclockin CLK clockb VDD VSS quantiser_driver
Xclock clockb clock VDD VSS quantiser_driver

* STRONGARM LATCH
XMlatchtail latchtail clock VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fast discharge of the input pair sources
XMlatchinp drainp prepositive latchtail VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm against the latch node capacitance
XMlatchinn drainn prenegative latchtail VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gm against the latch node capacitance
XMlatchnp decidep decidedn drainp VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration
XMlatchnn decidedn decidep drainn VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration
XMlatchpp decidep decidedn VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration
XMlatchpn decidedn decidep VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ regeneration
XMresetp decidep clock VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge within the low half period
XMresetn decidedn clock VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge within the low half period
XMresetdp drainp clock VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the inner nodes to avoid memory
XMresetdn drainn clock VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the inner nodes to avoid memory

* SR LATCH
* The latch outputs see only two equal inverters, because a gate load that depends on the
* held state would give the latch an offset that follows the previous decision.
Xbufferp decidep set VDD VSS quantiser_inverter
Xbuffern decidedn reset VDD VSS quantiser_inverter
Xsetnor set held heldb VDD VSS quantiser_nor
Xresetnor reset heldb held VDD VSS quantiser_nor

* RETIMING FLIP-FLOP ON THE FALLING EDGE
* Both slave nodes are written at once from strong master copies, so that BS and BSB
* start their edges together.
Xmasterpass held master clock clockb VDD VSS quantiser_tgate
Xmasterinv master masterb VDD VSS quantiser_inverter
Xmastercopy masterb mastercopy VDD VSS quantiser_inverter
Xmasterfeed masterb masterhold VDD VSS quantiser_weak_inverter
Xmasterkeep masterhold master clockb clock VDD VSS quantiser_tgate
Xslavepass masterb slave clockb clock VDD VSS quantiser_tgate
Xslavepassb mastercopy slaveb clockb clock VDD VSS quantiser_tgate
Xslavekeep slave slaveb VDD VSS quantiser_weak_inverter
Xslavekeepb slaveb slave VDD VSS quantiser_weak_inverter

* DRIVERS
* The weak cross-coupled pair pulls the two predriver nodes through their transitions
* together, so BS and BSB cross within a few tens of picoseconds.
Xpredrivep slaveb predrivep VDD VSS quantiser_inverter
Xpredriven slave predriven VDD VSS quantiser_inverter
Xalignp predrivep predriven VDD VSS quantiser_weak_inverter
Xalignn predriven predrivep VDD VSS quantiser_weak_inverter
Xdrivep predrivep BS VDD VSS quantiser_driver
Xdriven predriven BSB VDD VSS quantiser_driver

.ends quantiser

.subckt quantiser_inverter IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for a mid-rail threshold
.ends quantiser_inverter

.subckt quantiser_weak_inverter IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overridden by a pass gate or an inverter
XMp OUT IN VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overridden by a pass gate or an inverter
.ends quantiser_weak_inverter

.subckt quantiser_driver IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 ns edge into 0.5 pF
XMp OUT IN VDD VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ BS and BSB cross within 20 ps
.ends quantiser_driver

.subckt quantiser_nor A B OUT VDD VSS
XMpa stack A VDD VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMpb OUT B stack VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMna OUT A VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMnb OUT B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
.ends quantiser_nor

.subckt quantiser_tgate A B ENABLE ENABLEB VDD VSS
XMn A ENABLE B VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMp A ENABLEB B VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
.ends quantiser_tgate
