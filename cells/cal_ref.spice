.subckt cal_ref VBN VBC PD PDB PRE CAL AVDD VSS

* reference units
* two halves of four lsb unit areas, 2 uA
xu0a nu0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu0b nu0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit cascode
xuc0 nmi VBC nu0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1a nu1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1b nu1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc1 nmi VBC nu1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2a nu2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2b nu2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc2 nmi VBC nu2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3a nu3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu3b nu3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc3 nmi VBC nu3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4a nu4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu4b nu4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc4 nmi VBC nu4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5a nu5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu5b nu5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc5 nmi VBC nu5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu6a nu6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu6b nu6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc6 nmi VBC nu6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu7a nu7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu7b nu7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc7 nmi VBC nu7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu8a nu8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu8b nu8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc8 nmi VBC nu8 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu9a nu9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu9b nu9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc9 nmi VBC nu9 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu10a nu10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu10b nu10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc10 nmi VBC nu10 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu11a nu11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu11b nu11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc11 nmi VBC nu11 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu12a nu12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu12b nu12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc12 nmi VBC nu12 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu13a nu13 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu13b nu13 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc13 nmi VBC nu13 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu14a nu14 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu14b nu14 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc14 nmi VBC nu14 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu15a nu15 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu15b nu15 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc15 nmi VBC nu15 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror, low-voltage cascode
* the diode closes on the cascode drain, so nmi sits one vsg below AVDD
* about 0.4 V overdrive at 32 uA, 250 um2
xma nma nmi AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=6.25 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* output side, own instance
xmb nmb nmi AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=40 l=6.25 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode, 0.15 V overdrive
xmca nmi vpc nma AVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcb CAL vpc nmb AVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror cascode gate
* the drop across rpc sets the mirror drain about 0.55 V below AVDD
xrpc AVDD npc VSS sky130_fd_pr__res_high_po w=0.35 l=68.5
* cascode density at 8 uA
xpcd vpc vpc npc AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 4 lsb units, 8 uA
xpcn vpc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror gate preset while PRE is high
* quarter-size replica at the mirror density, same length, so it leaves no offset
* quarter replica
xrpd nra nrp AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=10 l=6.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* quarter cascode, the replica closes on its drain as the mirror does
xrpc nrp vpc nra AVDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the replica runs in every state, because switching its current off at the end of PRE
* moved VBN by 2 to 3 mV through the gate capacitance of xrpn
* four reference units, 8 uA, cascoded as the units are
* a w = 8 um, l = 8 um source ran 10 % above the units and left the preset 4 mV low at ff
xrpn nrs VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpnc nrp VBC nrs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties the mirror gate to the replica
* Narrow and driven through about 3 ns of RC, because the channel charge of a 2 um switch
* on the 100 ps edge of PRE moved the reference by 1.7 %, after the end of BIAS.
xrpg PRE npre VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrpcp npre VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrps nmi npre nrp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bus dump while PRE is high
xdps CAL PRE ndp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* memory transistor size, near the hold-node level
xdpd ndp ndp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down clamps
xqm nmi PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqc vpc PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqr nrp PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cal_ref
