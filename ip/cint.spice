.subckt cint SUMP SUMN X1P X1N VSS

* FIRST-INTEGRATOR CAPACITORS
* 112.7 pF a side: gm1/(B*2*pi*10 kHz) with gm1 = 89 uS and B = 12.5
xcip SUMP X1P cap_cmim w=47u l=47u m=34
xcin SUMN X1N cap_cmim w=47u l=47u m=34

* ESTIMATED WIRE LOADS
* the summing nodes and X1 run from the core to the Cint array
cwsp SUMP VSS 100f
cwsn SUMN VSS 100f
cwxp X1P VSS 100f
cwxn X1N VSS 100f

.ends cint
