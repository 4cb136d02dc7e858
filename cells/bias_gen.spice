.subckt bias_gen IREF PD PDB BST RANGE0 RANGE1 VBN VBC VPRE VSWH VSWL AVDD DVDD VSS

* range decode, segment enables on DVDD
* en5 = not (pd or (r1 and r0)), en6 = not (pd or r1), en78 = not (pd or r1 or r0)
* minimum logic
xd5p1 d5a PD DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5p2 en5 RANGE1 d5a DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5p3 en5 RANGE0 d5a DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd5n1 en5 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5n2 en5 RANGE1 d5b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5n3 d5b RANGE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6p1 d6a PD DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd6p2 en6 RANGE1 d6a DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd6n1 en6 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd6n2 en6 RANGE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7p1 d7a PD DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd7p2 d7b RANGE1 d7a DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd7p3 en78 RANGE0 d7b DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd7n1 en78 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7n2 en78 RANGE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd7n3 en78 RANGE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input diode, eight segments
* the segment switches sit above the cascodes, where their drop does not touch the ratio
* segments 1 to 4 always on, 5 to 8 by range
* lsb unit geometry, two and a half units, 5 uA
xs1a ns1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1b ns1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half unit
xs1c ns1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit cascode density
xc1 nc1 VBC ns1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt, conducts 5 uA at ss with its source near 0.7 V
xe1 IREF PDB nc1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2a ns2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2b ns2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2c ns2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 nc2 VBC ns2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe2 IREF PDB nc2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3a ns3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3b ns3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3c ns3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 nc3 VBC ns3 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe3 IREF PDB nc3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4a ns4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4b ns4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4c ns4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4 nc4 VBC ns4 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe4 IREF PDB nc4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5a ns5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5b ns5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5c ns5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5 nc5 VBC ns5 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe5 IREF en5 nc5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6a ns6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6b ns6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6c ns6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc6 nc6 VBC ns6 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe6 IREF en6 nc6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7a ns7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7b ns7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7c ns7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc7 nc7 VBC ns7 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe7 IREF en78 nc7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8a ns8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8b ns8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8c ns8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc8 nc8 VBC ns8 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xe8 IREF en78 nc8 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference input and line drive
* the array gates hang on VBN behind risol, and a buffer drives the line from the IREF node
* with gain, so the diode sets VBN and the line settles with a time constant near 40 ns
* the buffer offset only moves a few tens of nA through risol
* the testbench opens the loop at xrin for its loop gain
xrin IREF nin VSS sky130_fd_pr__res_high_po w=0.35 l=5
xrisol nin VBN VSS sky130_fd_pr__res_high_po w=0.35 l=100

* vbn buffer, unity-gain ota with its output on the line
* 4 lsb units, 8 uA tail
xvt nvt VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* slew boost while BST is high, a second tail on the buffer input
* nin runs 0.3 to 0.5 V above VBN while the line comes up, so this tail conducts mainly then.
* The 20 kohm keeps its share small once the line is at its level, so the buffer offset moves
* little when BST falls. Without it the release kicked VBN by 0.9 mV.
* The switch sits on the drain side. Below the resistor it let the source of xvtb float up by
* half a volt when BST fell, and the gate charge lifted nin by 10 mV and VBN by 0.4 mV.
* Small, because in RUN its channel hangs on nin, and at w = 2 um, l = 2 um it cost the VBN loop
* 2 degrees at ss, -40 C.
xvts nvt BST nvtd VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvtb nvtd nin nvtr VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvt nvtr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22
* long, for a low systematic offset
xva nva nin nvt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvb VBN VBN nvt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, keeps the input pair in saturation at ss, 1.62 V
xvla nva nva AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvlb VBN nva AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* until VBC is up the cascoded segments cannot close the loop, so an uncascoded diode does it,
* and lets go once VBC rises above IREF
* The diode holds VBN 80 to 120 mV below its level until VBC is up, so the cascode source nodes
* of the array rise while the unit sources carry little, and the charge that the sources release
* as they leave triode cannot carry VBN past its level.
* eight times the segment density, 20 uA
xst nst VBN VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=8 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* The start diode takes a segment for every input segment that the range adds, so it keeps eight
* times the diode density at every range. Fixed at W = 160 um it held VBN only 20 to 30 mV low at
* RANGE 0, and the output rose to 1.39 times full scale.
* the density of xst per input segment, short for little gate load on VBN
xst5 nst5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xst6 nst6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xst7 nst7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xst8 nst8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* segment switches, a few mV at 2.5 uA
xss5 nst en5 nst5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss6 nst en6 nst6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss7 nst en78 nst7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xss8 nst en78 nst8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* own well on IREF so it conducts at ss before VBC rises
* wide, so it conducts until the cascoded segments take the current, and IREF, which follows VBC
* up through it, stays too low for xhelp to push VBN past its level
xsts nst VBC IREF IREF sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* wake-up charge of the VBN line
xhelp AVDD nin VBN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pmos bias line
* 4 lsb units, 8 uA, no cascode so it starts before VBC
xbpn vbp VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 um per uA, long for matching
xbpd vbp vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wake-up pull-down of vbp from its clamp, released once VBC is up
* 8 uA alone took 200 ns to bring the pmos gates down, and VBC waited for them
xbks vbp VBC nbk AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tens of uA at wake-up
xbkn nbk VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the same pull-down three times stronger while BST is high, with its own release
* lvt, because at ss, 85 C a standard release stopped vbp near 0.75 V with VBC at 0 V, above the
* level of 0.55 V that xbcp needs, and VBC waited 200 ns for it
xbkr vbp VBC nbkr AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbkb nbkr VBN nbkb VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbkbs nbkb BST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate VBC
* the unit source drain sits at the drop across rbc
* the diode gate hangs on the line behind rbcisol, as on VBN, so the follower charges the line at wake-up
* 10 uA, sets the drop across rbc, so it matches the diode
xbcp nbt vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* unit cascode density
xbcd nbt VBC nbc VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrbc nbc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=32
* the testbench opens the loop at xrinc
xrinc nbt ninc VSS sky130_fd_pr__res_high_po w=0.35 l=5
xrbcisol ninc nbci VSS sky130_fd_pr__res_high_po w=0.35 l=80
* Opened while BST is high and VBC lies below about 0.6 V, so the 10 uA of xbcp lifts nbt at
* once and xbch charges the line, instead of VBC following nbt through rbcisol on its 250 ns
* time constant. The buffer closes the loop above that level.
* xbcis is narrow, because the channel charge of a 4 um switch on the BST edge moved VBC by
* 0.5 mV and the coarse source by 0.5 %. At 0.42 um its on-resistance in RUN took 7 degrees
* from the VBC loop at ss, -40 C.
xbcis nbci BST VBC AVDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbcir nbci nbcg VBC AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* level detector on VBC, a weak pull-up that draws current only while BST is high
xbcgp nbcg VSS AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbcgn nbcg VBC nbcgs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcgs nbcgs BST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wake-up charge of the VBC line
xbch AVDD ninc VBC VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Clamps nbt one lvt threshold above VBC and so mirrors the current of xbcp that xbcd does not
* yet take into xbch at ten times. The charge then stops as VBC reaches its level, where nbt
* ran to AVDD before and VBC rose 160 mV past its level at ff. In RUN nbt sits at VBC, so it is off.
xbcl nbt nbt VBC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbc buffer, as on VBN
* 4 lsb units, 8 uA tail
xct nct VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xca nca ninc nct VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb VBC VBC nct VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, the output keeps 0.42 V across it at ss, 1.62 V
xcla nca nca AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclb VBC nca AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* memory preset VPRE
* replica of the msb_cell memory path at the mid-trim current, gate tied to the cascode drain
* mid-trim current, 3 uA
xprp nps vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=10.5 l=2 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
* level shift, 3 uA
xprl nps nps npg VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* memory cascode
xprc npg VBC npd VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* memory transistor
xprm npd npg npr VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xprr npr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12
* Until VBC lets the memory cascode conduct, the replica cannot sink the current of xprp and nps
* rises towards AVDD. xpcl holds nps about a threshold above npd meanwhile, so VPRE stays below
* its level, and lets go as npd rises.
* hvt and long, leaks 5 nA at ff, 85 C
xpcl VSS npd nps nps sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* follower, 24 uA, sources the hold-node charge
* narrowed from the level-shift density to cancel its higher drain voltage, four copies keep that width
xprf AVDD nps VPRE VSS sky130_fd_pr__nfet_01v8_lvt w=1.85 l=1 m=4 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
* 12 lsb units, 24 uA, so VPRE falls back quickly once the replica conducts
xprb VPRE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xprcap VPRE VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* switch-on level VSWH
* x level
* a fixed current into a resistor alone falls at ff, where the resistors are low. The divider
* adds about a sixth of AVDD, which rises there, and holds the level near 0.57 V at every corner.
* 4 uA
xvxp nvx vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=15.5 l=2 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xrxt AVDD nvx VSS sky130_fd_pr__res_high_po w=0.35 l=360
xrxb nvx nvxb VSS sky130_fd_pr__res_high_po w=0.35 l=70.5
* opens the divider in power-down
xrxs nvxb PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica switch, gate on VSWH, source held at the x level
* msb switch at its own current
xshr AVDD VSWH nxr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 lsb units, 32 uA
xshb nxr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vswh regulator
* pmos pair into a degenerated common-source stage and the pass mirror, with the
* decoupling as the output pole and an integrator with a zero at no1 for the dc level
* tail, 20 uA
xota nta vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* lvt, lengthened for gain
xoa noa nvx nta AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xob no1 nxr nta AVDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoma noa noa VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xomb no1 noa VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* zero near 1.2 MHz, about three times below the unity-gain frequency at the bleed current
xrz no1 nz VSS sky130_fd_pr__res_high_po w=0.35 l=36
xcz nz nzr sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* The integrator returns to a diode at the idle level of no1 rather than to VSS, so no1
* starts near its operating point at wake-up instead of waiting for the capacitor to charge.
* 6 uA
xzp nzr vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzd nzr nzr VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=7.58 ps=7.58
* While the pass stage runs above about 200 uA (wake-up ramp) xaw holds the integrator at
* the diode level, because a wound-up integrator left VSWH 30 to 60 mV high for 500 ns.
* about a thirtieth of the pass current into 200 kohm
xwm nwu ngp AVDD AVDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.78 ps=5.78
xrw nwu VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
* wide lvt, conducts with 1.5 V on its gate at ss, -40 C
xaw nz nwu nzr VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* holds the integrator at the diode for the whole of BIAS, because xaw lets go while the pass
* stage still ramps, and the integrator then wound up and VSWH came down from 12 mV above its level
xawb nz BST nzr VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the degeneration keeps the stage transconductance within a factor of three from the
* bleed current to the full switching load
xcs ngp no1 ncs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcs ncs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.2
* pass mirror, ratio 5
xcl ngp ngp AVDD AVDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 170 uA with 0.1 V across it at ss, -40 C, 1.62 V, l = 0.5 um for its leakage in power-down
xpass VSWH ngp AVDD AVDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* wake-up boost, pulls the pass mirror while the replica source sits below an lvt threshold,
* that is until VSWH is within 0.1 to 0.3 V of its level, so VSWH rises as early as the bias lines
xbi nbo nxr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbp nbo vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbst ngp nbo VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum load, 30 uA, sets the lowest transconductance of the pass stage
xbleed VSWH VBN VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* sink, off while the copy of xcs carries more than the 4 uA of xhr, so it acts only once
* the loop has nearly shut the pass stage, and then sinks up to 200 uA
xhk nsk no1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhr nsk vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd nsk nsk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhs VSWH nsk VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* decoupling, 36 MIM units
xshc VSWH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=36

* switch-off level VSWL
* reference, a follower one cascode vgs below VBC at the unit cascode density, 5 uA
xlrf AVDD VBC nvl VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlri nvl VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* regulator, the same loop as on VSWH with the shunt as its output device
* tail, 20 uA
xlt nlt vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wide lvt pair, keeps its tail current at the 0.34 V input of ff
xla no2 nvl nlt AVDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xlb nlb VSWL nlt AVDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* lvt mirror, leaves the pair 0.3 V of drain at the low end of VSWL
xlma nlb nlb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlmb no2 nlb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* zero near 0.9 MHz, returned to the mirror diode for the same reason as on VSWH
xrzl no2 nzl VSS sky130_fd_pr__res_high_po w=0.35 l=48
xczl nzl nlb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* shunt, sinks 150 uA of switching load with 0.3 V across it
xsls VSWL no2 nls VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xrls nls VSS VSS sky130_fd_pr__res_high_po w=1.41 l=0.5
* follower at four times the reference density, sources about 20 uA at the VSWL level, so the
* shunt always conducts, and charges the decoupling at wake-up
xslb nsb VBC VSWL VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The follower current, mirrored at about a tenth into 200 kohm, holds the integrator at the
* mirror diode level while it exceeds about 50 uA (wake-up).
xsbd nsb nsb AVDD AVDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsbm nwl nsb AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrwl nwl VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
xawl nzl nwl nlb VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* wake-up boost
* nlo switches in a second follower on VBC while no2 lies 45 to 90 mV or more below its idle
* level, that is while VSWL is still below its reference. xslb alone charged the rail at its own
* 20 to 70 uA and left it 10 mV low until 1 us after PD fell at ss, -40 C.
* a tenth of the shunt current density, so it holds nlo low at the idle no2
xlbi nlo no2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.25 uA from vbp, as xbp
xlbp nlo vbp AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drop small against the follower vgs
xlbs nlf nlo AVDD VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* four times xslb, about 80 uA at the VSWL level
xlbf nlf VBC VSWL VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* decoupling, 24 MIM units
xslc VSWL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=24

* power-down clamps
* dumps the bench reference
xqi IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqc VBC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqt nbt PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqva nva PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqca nca PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp vbp PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqg ngp PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqo no1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqh VSWH PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xql VSWL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqz nz PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqzr nzr PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbo nbo PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqk nsk PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqo2 no2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqz2 nzl PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqlo nlo PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqvl nvl PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqs nps PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr VPRE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_gen
