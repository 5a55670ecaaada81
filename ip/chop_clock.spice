.subckt chop_clock CLK CHOP PS PSB PX PXB SH SHB PH PHB VDD VSS

* CHOP TAKEN AT A FALLING CLOCK EDGE
* CHOP low forces the synchroniser's master through a strong PMOS, and HOLD forces every stage
* below, so no latch is left to resolve on its own while the supply ramps. A rise of CHOP is
* taken at the next falling clock edge. A fall passes at once while CLK is low, through the open
* slave, and at the next falling edge while CLK is high. The master carries a MIM capacitor,
* because a CHOP edge while CLK was high drew the bare master node slowly through its switching
* point, and ngspice stopped there in up to 7 of 12 runs.
Xclockb CLK clockb VDD VSS chop_clock_inverter
Xchopb CHOP chopb VDD VSS chop_clock_inverter
Xsync CLK clockb chopb syncmaster hold enable VDD VSS chop_clock_flop
XMsyncset syncmaster CHOP VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overrides the keeper eightfold
xsyncmaster syncmaster VSS cap_cmim w=7u l=7u $ 75 fF, the smallest MIM, sets a 0.5 ns write

* COUNT CLOCK
* HOLD keeps the count clock high, so the counter is released by the edge that takes CHOP.
Xcountgate CLK hold countclockb VDD VSS chop_clock_nor2
Xcountclock countclockb countclock VDD VSS chop_clock_inverter

* DIVIDE BY 125
* A ripple down-counter of seven static toggles, each a master-slave pair of transmission gates
* with keepers. LOAD clears every stage, at once and through strong NMOS, while HOLD is high and
* for the clock-high half of the cycle in which the count is 0 to 3 (TERMINAL). The count then
* runs 127 down to 3, and TERMINAL is sampled only at falling clock edges, long after the ripple.
Xstage0 countclock countclockb load bit0 bitb0 VDD VSS chop_clock_toggle
Xstage1 bitb0 bit0 load bit1 bitb1 VDD VSS chop_clock_toggle
Xstage2 bitb1 bit1 load bit2 bitb2 VDD VSS chop_clock_toggle
Xstage3 bitb2 bit2 load bit3 bitb3 VDD VSS chop_clock_toggle
Xstage4 bitb3 bit3 load bit4 bitb4 VDD VSS chop_clock_toggle
Xstage5 bitb4 bit4 load bit5 bitb5 VDD VSS chop_clock_toggle
Xstage6 bitb5 bit5 load bit6 bitb6 VDD VSS chop_clock_toggle
Xterminal bitb2 bitb3 bitb4 bitb5 bitb6 enable terminalb VDD VSS chop_clock_nand6
Xterminalb terminalb terminal VDD VSS chop_clock_inverter
Xload terminalb clockb enable load VDD VSS chop_clock_oai21

* STATE
* STATE low is state 1. It turns at the falling clock edge after TERMINAL rises, 125 cycles
* after the previous turn and 125 cycles after the edge that takes CHOP. NEXT is the new state.
XMturnn next terminal stateb VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMturnp next terminalb stateb VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMkeepn next terminalb state VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMkeepp next terminal state VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic

* TURN
Xturn CLK clockb next hold state stateb PS PSB PX PXB SH SHB PH PHB VDD VSS chop_clock_turn

.ends chop_clock

* State flop, share gap and drivers: the lines follow STATE through the break-before-make
* sequence at each falling clock edge that changes it. A cell of its own, so that the model's
* characterisation can turn it without running the divider.
.subckt chop_clock_turn CLK CLOCKB NEXT HOLD STATE STATEB PS PSB PX PXB SH SHB PH PHB VDD VSS
Xstate CLK CLOCKB NEXT statemaster STATE stateslave VDD VSS chop_clock_flop
Xstateb STATE STATEB VDD VSS chop_clock_inverter
XMstatereset statemaster HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ overrides the keeper tenfold

* SHARE GAP
* Two rppd and MIM sections set the gap. Sheet and MIM corners move their product by -19 to
* +21 %, against 0.66 to 1.45 times nominal for rhigh, and the inverters between them add
* little, so SH stays high for 21.6 to 32.1 ns from fast_hot to slow_cold. C turns at the
* middle. The gap sits near the short end of its 20 to 50 ns window at fast_hot, because there
* the filter's ripple is largest and every nanosecond of gap costs the chopped mode's SNR.
xdelay1 state delayed1 VSS rppd w=0.5u l=116u b=0 $ 60 kohm
xcdelay1 delayed1 VSS cap_cmim w=14u l=14u $ 0.3 pF, 11 to 16 ns a section
Xmiddle delayed1 middle VDD VSS chop_clock_inverter
xdelay2 middle delayed2 VSS rppd w=0.5u l=116u b=0 $ 60 kohm
xcdelay2 delayed2 VSS cap_cmim w=14u l=14u $ 0.3 pF
Xsettled delayed2 settled VDD VSS chop_clock_inverter
Xsettledb settled settledb VDD VSS chop_clock_inverter

* EQUAL is high once SETTLED has caught up with STATE
XMequalpn equal state settled VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMequalpp equal stateb settled VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMequalnn equal stateb settledb VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMequalnp equal state settledb VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic

* BREAK BEFORE MAKE
* Each gate reads the driven lines, so SH rises only once PSB and PXB are high and a path closes
* only once SHB is high. The readers let go of a line 2 to 4 ns after it has turned.
Xpathson PSB pathson VDD VSS chop_clock_slow_fall
Xpathxon PXB pathxon VDD VSS chop_clock_slow_fall
Xshareon SHB shareon VDD VSS chop_clock_slow_fall
Xpaths state settled shareon pathsnext VDD VSS chop_clock_nor3
Xpathx stateb settledb shareon pathxnext VDD VSS chop_clock_nor3
Xshare pathson pathxon equal sharenext VDD VSS chop_clock_nor3

* DRIVERS
* Each pair is driven from one sharp edge, because the pass gate that matches the inverter's
* delay passes a slow edge on as it is.
Xpathsturn pathsnext pathsturn VDD VSS chop_clock_inverter
Xpathxturn pathxnext pathxturn VDD VSS chop_clock_inverter
Xshareturn sharenext shareturn VDD VSS chop_clock_inverter
Xturn middle turn VDD VSS chop_clock_inverter
Xdriveps pathsturn PSB PS VDD VSS chop_clock_switch_driver
Xdrivepx pathxturn PXB PX VDD VSS chop_clock_switch_driver
Xdrivesh shareturn SHB SH VDD VSS chop_clock_switch_driver
Xdriveph turn PHB PH VDD VSS chop_clock_line_driver
.ends chop_clock_turn

* Static toggle: BIT inverts at each fall of CLOCK, and RESET high clears it. BIT is a strong copy
* of the slave, because the master takes it through a pass gate against its own keeper.
.subckt chop_clock_toggle CLOCK CLOCKB RESET BIT BITB VDD VSS
XMmastern BIT CLOCK master VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMmasterp BIT CLOCKB master VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
Xmasterinv master masterb VDD VSS chop_clock_inverter
Xmasterkeep masterb master VDD VSS chop_clock_keeper
XMslaven masterb CLOCKB slave VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMslavep masterb CLOCK slave VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
Xslaveinv slave BITB VDD VSS chop_clock_inverter
Xslavekeep BITB slave VDD VSS chop_clock_keeper
Xcopy BITB BIT VDD VSS chop_clock_inverter
XMreset slave RESET VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wins over a pass gate and an inverter while the count is loaded
.ends chop_clock_toggle

* Static flip-flop: OUT takes D at each fall of CLOCK. MASTER is brought out to be forced.
.subckt chop_clock_flop CLOCK CLOCKB D MASTER OUT SLAVE VDD VSS
XMmastern D CLOCK MASTER VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMmasterp D CLOCKB MASTER VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
Xmasterinv MASTER masterb VDD VSS chop_clock_inverter
Xmasterkeep masterb MASTER VDD VSS chop_clock_keeper
XMslaven masterb CLOCKB SLAVE VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMslavep masterb CLOCK SLAVE VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
Xslaveinv SLAVE OUT VDD VSS chop_clock_inverter
Xslavekeep OUT SLAVE VDD VSS chop_clock_keeper
.ends chop_clock_flop

.subckt chop_clock_inverter IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS for a mid-rail threshold
.ends chop_clock_inverter

.subckt chop_clock_keeper IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overridden by a pass gate
XMp OUT IN VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ overridden by a pass gate
.ends chop_clock_keeper

* OUT = not (A or B)
.subckt chop_clock_nor2 A B OUT VDD VSS
XMpa stack A VDD VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMpb OUT B stack VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMna OUT A VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMnb OUT B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
.ends chop_clock_nor2

* OUT = not (A or B or C)
.subckt chop_clock_nor3 A B C OUT VDD VSS
XMpa stacka A VDD VDD sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three in series
XMpb stackb B stacka VDD sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three in series
XMpc OUT C stackb VDD sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three in series
XMna OUT A VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMnb OUT B VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
XMnc OUT C VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
.ends chop_clock_nor3

* OUT = not (A and B and C and D and E and F)
.subckt chop_clock_nand6 A B C D E F OUT VDD VSS
XMna OUT A stacka VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six in series, slow but sampled a cycle later
XMnb stacka B stackb VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six in series
XMnc stackb C stackc VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six in series
XMnd stackc D stackd VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six in series
XMne stackd E stacke VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six in series
XMnf stacke F VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ six in series
XMpa OUT A VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one of six in parallel
XMpb OUT B VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one of six in parallel
XMpc OUT C VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one of six in parallel
XMpd OUT D VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one of six in parallel
XMpe OUT E VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one of six in parallel
XMpf OUT F VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one of six in parallel
.ends chop_clock_nand6

* OUT = not ((A or B) and C)
.subckt chop_clock_oai21 A B C OUT VDD VSS
XMpa stack A VDD VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMpb OUT B stack VDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two in series
XMpc OUT C VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
XMna OUT A pull VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
XMnb OUT B pull VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
XMnc pull C VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series
.ends chop_clock_oai21

* OUT falls slowly, so a gate that reads it waits for the line at IN to settle.
.subckt chop_clock_slow_fall IN OUT VDD VSS
XMn OUT IN VSS VSS sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 2 to 4 ns into a NOR3 input
XMp OUT IN VDD VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ minimum logic
.ends chop_clock_slow_fall

* LINE follows IN and LINEB is its complement. The pass gate stands in for the inverter's
* delay, so the two lines cross near mid-rail.
.subckt chop_clock_line_driver IN LINE LINEB VDD VSS
Xinvert IN inverted VDD VSS chop_clock_inverter
XMpassn IN VDD passed VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as fast as the inverter beside it
XMpassp IN VSS passed VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as fast as the inverter beside it
XMlinen LINE inverted VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 ns edge into 0.2 pF
XMlinep LINE inverted VDD VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ equal rise and fall
XMlinebn LINEB passed VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 ns edge into 0.2 pF
XMlinebp LINEB passed VDD VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ equal rise and fall
.ends chop_clock_line_driver

* As the line driver, for a switch set whose LINE reaches the PMOS gates, twice the NMOS gate area.
.subckt chop_clock_switch_driver IN LINE LINEB VDD VSS
Xinvert IN inverted VDD VSS chop_clock_inverter
XMpassn IN VDD passed VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as fast as the inverter beside it
XMpassp IN VSS passed VDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as fast as the inverter beside it
XMlinen LINE inverted VSS VSS sg13_hv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 times LINEB's for the heavier line, crossing within 0.1 ns
XMlinep LINE inverted VDD VDD sg13_hv_pmos w=7.5u l=0.5u as=2.55p ad=2.55p ps=15.68u pd=15.68u $ equal rise and fall
XMlinebn LINEB passed VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 ns edge into the NMOS gates
XMlinebp LINEB passed VDD VDD sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ equal rise and fall
.ends chop_clock_switch_driver
