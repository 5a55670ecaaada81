.subckt chop_clock CLK CHOP PH PHB VDD VSS

* COUNT ON THE FALLING CLOCK EDGE
Xclockb CLK clockb VDD VSS chop_clock_inverter

* CHOP TAKEN AT A FALLING CLOCK EDGE
* The divider sees CHOP only through this flip-flop, so a slow pin moves it at a clock edge
* and in one step. Fed straight to the set logic, a slow CHOP held the count and the set in a
* loop of half-set stages, and ngspice stopped there. CHOP low clears ENABLE without a clock.
Xchopb CHOP chopb VDD VSS chop_clock_inverter
Xsync clockb chopb enable VDD VSS chop_clock_flop
XMclear enable chopb VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds ENABLE low while CHOP is low
Xenableb enable disable VDD VSS chop_clock_inverter

* DIVIDE BY 25
* A ripple down-counter of five toggles. ENABLE low, or the count reaching 6, sets every stage,
* so the count runs 31 to 7 and the set comes at the 25th falling edge. Ripple states of a
* down-count lie above the new value, so none of them looks like 6.
Xwrap count4 count3 count0 enable wrap VDD VSS chop_clock_oai31
Xstage0 clockb wrap count0 VDD VSS chop_clock_toggle
Xstage1 count0 wrap count1 VDD VSS chop_clock_toggle
Xstage2 count1 wrap count2 VDD VSS chop_clock_toggle
Xstage3 count2 wrap count3 VDD VSS chop_clock_toggle
Xstage4 count3 wrap count4 VDD VSS chop_clock_toggle

* DIVIDE BY 4
* COUNT4 rises once in 25 cycles, at the set, so two more toggles give N = 100 at 50 % duty.
Xstage5 count4 disable half VDD VSS chop_clock_toggle
Xstage6 half disable phase VDD VSS chop_clock_toggle

* DRIVERS
* PHASEB lags PHASE by one inverter, and the weak pair pulls both through their transitions
* together.
Xphaseb phase phasebar VDD VSS chop_clock_inverter
Xphased phasebar phasedelayed VDD VSS chop_clock_inverter
Xalignp phasebar phasedelayed VDD VSS chop_clock_weak_inverter
Xalignn phasedelayed phasebar VDD VSS chop_clock_weak_inverter
Xdrivep phasebar PH VDD VSS chop_clock_driver
Xdriven phasedelayed PHB VDD VSS chop_clock_driver

.ends chop_clock

* True single-phase toggle: OUT inverts at each rise of CLOCK, and SET high holds it high.
* Its nodes are dynamic for up to 25 us in the last stage, which an off device's leakage at ff
* and 85 C moves by some tens of millivolts. It has no latch to resolve while the supply ramps.
.subckt chop_clock_toggle CLOCK SET OUT VDD VSS
XMp1 upper OUT VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMp2 first CLOCK upper VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMn1 first OUT VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMp3 precharge CLOCK VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMp4 second SET precharge VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the precharge while set
XMn2 second first lower VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMn3 lower CLOCK VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMn4 second SET VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ set pulls SECOND low, so OUT is driven high
XMp5 OUT second VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMn5 OUT CLOCK output VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMn6 output second VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
.ends chop_clock_toggle

* True single-phase flip-flop: OUT takes the inverse of D at each rise of CLOCK.
.subckt chop_clock_flop CLOCK D OUT VDD VSS
XMp1 upper D VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMp2 first CLOCK upper VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMn1 first D VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMp3 second CLOCK VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMn2 second first lower VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMn3 lower CLOCK VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMp5 OUT second VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMn5 OUT CLOCK output VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMn6 output second VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
.ends chop_clock_flop

* OUT = not ((A or B or C) and D)
.subckt chop_clock_oai31 A B C D OUT VDD VSS
XMpa stacka A VDD VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ three in series
XMpb stackb B stacka VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ three in series
XMpc OUT C stackb VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ three in series
XMpd OUT D VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMna OUT A pull VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
XMnb OUT B pull VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
XMnc OUT C pull VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
XMnd pull D VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
.ends chop_clock_oai31

.subckt chop_clock_inverter IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for a mid-rail threshold
.ends chop_clock_inverter

.subckt chop_clock_weak_inverter IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overridden by an inverter
XMp OUT IN VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overridden by an inverter
.ends chop_clock_weak_inverter

.subckt chop_clock_driver IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 ns edge into 0.55 pF
XMp OUT IN VDD VDD sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal rise and fall, so PH and PHB cross mid-rail
.ends chop_clock_driver
