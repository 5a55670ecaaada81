.subckt chopper AP AN BP BN PH PHB VDD VSS

* STRAIGHT, PH HIGH
* about 370 ohm a gate at vcm, 1.2 kohm at slow_cold with vcm 1.4 V, against the bridge's 2.5 kohm
xnsp AP PH BP VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ short for little channel charge
xpsp AP PHB BP VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twice the NMOS, so the two channel charges roughly cancel
xnsn AN PH BN VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ short for little channel charge
xpsn AN PHB BN VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twice the NMOS, so the two channel charges roughly cancel

* CROSSED, PH LOW
xnxp AP PHB BN VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to the straight switches
xpxp AP PH BN VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ equal to the straight switches
xnxn AN PHB BP VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to the straight switches
xpxn AN PH BP VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ equal to the straight switches

.ends chopper
