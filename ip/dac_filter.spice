* gumsigma feedback DAC and reconstruction filter

.subckt dac_filter REFP REFN BS BSB FBP FBN VDD VSS

* DAC SWITCHES
* about 420 ohm per gate at vcm, inside the 10 kohm of the first section; equal in both legs
xnpp ap BS REFP VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xppp ap BSB REFP VDD sg13_hv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnpn ap BSB REFN VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xppn ap BS REFN VDD sg13_hv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnnn an BS REFN VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpnn an BSB REFN VDD sg13_hv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xnnp an BSB REFP VSS sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpnp an BS REFP VDD sg13_hv_pmos w=16u l=0.5u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* FIRST SECTION
* 9.6 kohm plus the switch makes 10 kohm; 238.6 pF differential puts the poles at 25 and 100 kHz
xr1p ap mp VSS rhigh w=2u l=13.4u b=0
xr1n an mn VSS rhigh w=2u l=13.4u b=0
xc1 mp mn cap_cmim w=47u l=47u m=72

* SECOND SECTION
* 20 kohm and 53 pF differential; 30 kohm a leg is 35 nV/rtHz at 85 C
xr2p mp FBP VSS rhigh w=2u l=28.1u b=0
xr2n mn FBN VSS rhigh w=2u l=28.1u b=0
xc2 FBP FBN cap_cmim w=47u l=47u m=16

.ends dac_filter
