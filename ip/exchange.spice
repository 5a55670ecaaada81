.subckt exchange INP INN FBP FBN SGP SGN XGP XGN PS PSB PX PXB SH SHB VDD VSS

* STATE 1, PS HIGH
* Each transmission gate is sized as a switch of chopper.spice, 350 ohm at typical and 730 ohm
* at worst (ss, -40 C, 3.0 V, vcm 1.9 V). The bridge and the filter then reach each pair through
* one equal switch in either state, so the switches' noise and charge are the same in both.
xn1inp INP PS SGP VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2.4 nV/rtHz at typical against the bridge side's 6.4
xp1inp INP PSB SGP VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twice the NMOS, so the two channel charges roughly cancel
xn1inn INN PS SGN VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2.4 nV/rtHz at typical against the bridge side's 6.4
xp1inn INN PSB SGN VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twice the NMOS, so the two channel charges roughly cancel
xn1fbp FBP PS XGP VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to the bridge's, so the pairs swap equal loads
xp1fbp FBP PSB XGP VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ equal to the bridge's, so the pairs swap equal loads
xn1fbn FBN PS XGN VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to the bridge's, so the pairs swap equal loads
xp1fbn FBN PSB XGN VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ equal to the bridge's, so the pairs swap equal loads

* STATE 2, PX HIGH
xn2inp INP PX XGP VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to state 1
xp2inp INP PXB XGP VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ equal to state 1
xn2inn INN PX XGN VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to state 1
xp2inn INN PXB XGN VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ equal to state 1
xn2fbp FBP PX SGP VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to state 1
xp2fbp FBP PXB SGP VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ equal to state 1
xn2fbn FBN PX SGN VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ equal to state 1
xp2fbn FBN PXB SGN VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ equal to state 1

* SHARE, SH HIGH
* Every gate line holds three equal switches, so the four lines carry equal loads and the
* share's own charge lands alike on both pairs when it opens.
xnsharep SGP SH XGP VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2.2 ns with 2.7 pF a pair at worst, 1e-4 of the difference left after a 20 ns gap
xpsharep SGP SHB XGP VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twice the NMOS, so the two channel charges roughly cancel
xnsharen SGN SH XGN VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 2.2 ns with 2.7 pF a pair at worst, 1e-4 of the difference left after a 20 ns gap
xpsharen SGN SHB XGN VDD sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twice the NMOS, so the two channel charges roughly cancel

.ends exchange
