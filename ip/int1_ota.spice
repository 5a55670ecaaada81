.subckt int1_ota SUMP SUMN OUTP OUTN BN CN CP VCMX VDD VSS

* INPUT PAIR
xinp foldp SUMP common VSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 10 uA near weak inversion for the most gm per current
xinn foldn SUMN common VSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 10 uA near weak inversion for the most gm per current
xtail common BN VSS VSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 20 uA, twice the bias diode

* FOLDING SOURCES
xtopp foldp ref VDD VDD sg13_hv_pmos w=60u l=2u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ 30 uA, six times the CMFB diode
xtopn foldn ref VDD VDD sg13_hv_pmos w=60u l=2u ng=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u $ 30 uA, six times the CMFB diode

* CASCODES
xpcasp OUTP CP foldp VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ short and wide to keep the fold pole far above the crossover
xpcasn OUTN CP foldn VDD sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ short and wide to keep the fold pole far above the crossover
xncasp OUTP CN sinkp VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide, so that its low gate-source voltage leaves the sink 0.5 V
xncasn OUTN CN sinkn VSS sg13_hv_nmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide, so that its low gate-source voltage leaves the sink 0.5 V

* SINKS
xsinkp sinkp BN VSS VSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 20 uA, twice the bias diode
xsinkn sinkn BN VSS VSS sg13_hv_nmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u $ 20 uA, twice the bias diode

* OUTPUT LOAD
* The summing node and the outputs move together above the common-mode loops' slow pole,
* so this capacitance sets the differential crossover and the fast common-mode pole alike.
xcop1 OUTP VSS cap_cmim w=57.7u l=57.7u $ 5 pF, with xcop2 10 pF, the common-mode loops keep 85 deg
xcop2 OUTP VSS cap_cmim w=57.7u l=57.7u $ 5 pF, one MIM device is at most 5625 um2
xcon1 OUTN VSS cap_cmim w=57.7u l=57.7u $ 5 pF, with xcon2 10 pF, the common-mode loops keep 85 deg
xcon2 OUTN VSS cap_cmim w=57.7u l=57.7u $ 5 pF, one MIM device is at most 5625 um2

* OUTPUT CMFB
* Each half is a degenerated pair, so the sensed common mode stays linear while X1 swings 0.3 V a side.
xsensep sense OUTP degsp VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2.5 uA, gate only on OUTP
xrefp ref VCMX degrp VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches its sense device
xrdegp degsp degrp VSS rhigh w=1u l=61.5u b=0 $ 91 kohm sets the linear range
xtsensep degsp BN VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 uA, quarter of the bias diode
xtrefp degrp BN VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 uA, quarter of the bias diode
xsensen sense OUTN degsn VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2.5 uA, gate only on OUTN
xrefn ref VCMX degrn VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches its sense device
xrdegn degsn degrn VSS rhigh w=1u l=61.5u b=0 $ 91 kohm sets the linear range
xtsensen degsn BN VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 uA, quarter of the bias diode
xtrefn degrn BN VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 2.5 uA, quarter of the bias diode

* CMFB DIODES
* A rising output common mode takes current from the folding sources. The sense side only
* balances the drain voltages.
xdref ref ref VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA from both reference devices
xdsense sense sense VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 5 uA from both sense devices

.ends int1_ota
