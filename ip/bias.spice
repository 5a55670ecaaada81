* gumsigma bias: one external 10 uA reference, mirrored to each block, and the common-mode references

.subckt bias IBIAS IBC IBI IBQ VCMS VCMX VDD VSS

* REFERENCE DIODE
* the bench sinks 10 uA from IBIAS; L = 4u for mirror accuracy at 2.5 V across the outputs
xpd IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2

* BLOCK CURRENTS
* 10 uA into each block's own NMOS diode, which sits near 0.8 V
xpc IBC IBIAS VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2
xpi IBI IBIAS VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2
xpq IBQ IBIAS VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u m=2

* COMMON-MODE REFERENCES
* ten equal rhigh units, 5 uA at 3.3 V: VCMS = 0.6 VDD and VCMX = 0.5 VDD track the supply by ratio alone
xr1 VDD ntop1 VSS rhigh w=1u l=46u b=0
xr2 ntop1 ntop2 VSS rhigh w=1u l=46u b=0
xr3 ntop2 ntop3 VSS rhigh w=1u l=46u b=0
xr4 ntop3 VCMS VSS rhigh w=1u l=46u b=0
xr5 VCMS VCMX VSS rhigh w=1u l=46u b=0
xr6 VCMX nbot1 VSS rhigh w=1u l=46u b=0
xr7 nbot1 nbot2 VSS rhigh w=1u l=46u b=0
xr8 nbot2 nbot3 VSS rhigh w=1u l=46u b=0
xr9 nbot3 nbot4 VSS rhigh w=1u l=46u b=0
xr10 nbot4 VSS VSS rhigh w=1u l=46u b=0

* 4 pF each holds the references against CMFB kickback; 0.5 us with the divider's 130 kohm
xcs VCMS VSS cap_cmim w=52u l=52u
xcx VCMX VSS cap_cmim w=52u l=52u

.ends bias
