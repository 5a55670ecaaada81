.subckt int2_open X1P X1N X2P X2N BS BSB IBI VCMX CMOUT CMIN VDD VSS

* BIAS
XMbias IBI IBI VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=5 $ 2 uA unit of every NMOS mirror, Vdsat near 0.2 V

* GM2 PAIR
* The pair sources move with the input while the bulk stays at VSS, so 1/Gm2 is 2/gm plus
* the degeneration raised by about 20 % through the body effect.
XMpairp X2N X1P sourcep VSS sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ moderate inversion, 2/gm under 10 % of 1/Gm2
XMpairn X2P X1N sourcen VSS sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ moderate inversion, 2/gm under 10 % of 1/Gm2
XRdegen sourcep sourcen VSS rhigh w=2u l=15.9u b=8 $ 118 kohm for 6.4 uS
XMtailp sourcep IBI VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ 8 uA, Vdsat under 0.2 V for the low pair source at slow_cold
XMtailn sourcen IBI VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ 8 uA, Vdsat under 0.2 V for the low pair source at slow_cold

* LOADS
XMloadp X2P CMIN VDD VDD sg13_hv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=3 $ 12 uA, three units of the CMFB diode
XMloadn X2N CMIN VDD VDD sg13_hv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=3 $ 12 uA, three units of the CMFB diode

* C2
XCdiff X2P X2N cap_cmim w=159u l=159u $ 38 pF across X2
XCcmp X2P VSS cap_cmim w=51.6u l=51.6u $ 4 pF a side, dominant pole of the CM loop
XCcmn X2N VSS cap_cmim w=51.6u l=51.6u $ 4 pF a side, dominant pole of the CM loop

* IDAC
XMdac dactail IBI VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=4 $ 8 uA steered is 4 uA differential
XMswitchp X2P BS dactail VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small overlap charge into X2
XMswitchn X2N BSB dactail VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ small overlap charge into X2

* CMFB SENSE
XMsensep VDD X2P sensep VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate only on X2
XMrefp CMOUT VCMX refp VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches its sense device
XRsensep sensep refp VSS rhigh w=1u l=34u b=9 $ linear over 1 V at 2 uA
XMtailsp sensep IBI VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, one unit of the bias mirror
XMtailrp refp IBI VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, one unit of the bias mirror
XMsensen VDD X2N sensen VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate only on X2
XMrefn CMOUT VCMX refn VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches its sense device
XRsensen sensen refn VSS rhigh w=1u l=34u b=9 $ linear over 1 V at 2 uA
XMtailsn sensen IBI VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, one unit of the bias mirror
XMtailrn refn IBI VSS VSS sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA, one unit of the bias mirror
XMcmdiode CMOUT CMOUT VDD VDD sg13_hv_pmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 4 uA from both reference devices

.ends int2_open

.subckt int2 X1P X1N X2P X2N BS BSB IBI VCMX VDD VSS
* The common-mode loop is closed here. int2_open leaves it open between CMOUT and CMIN
* so that a testbench can break it there.
Xopen X1P X1N X2P X2N BS BSB IBI VCMX cmgate cmgate VDD VSS int2_open
.ends int2
