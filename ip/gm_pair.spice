.subckt gm_pair INP INN OUTP OUTN IB VDD VSS

* PAIR
xinp OUTP INP source VSS sg13_hv_nmos w=80u l=22.8u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ 1824 um2 for 0.33 mV pair-to-pair offset, gm 89 uS at Vov 0.3 V
xinn OUTN INN source VSS sg13_hv_nmos w=80u l=22.8u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u $ 1824 um2 for 0.33 mV pair-to-pair offset, gm 89 uS at Vov 0.3 V

* TAIL
xtail source IB VSS VSS sg13_hv_nmos w=108u l=2u ng=1 as=36.72p ad=36.72p ps=216.68u pd=216.68u $ 27 uA with Vdsat 0.12 V, pair sources sit 0.34 V up at slow_cold

.ends gm_pair
