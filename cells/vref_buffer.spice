.subckt vref_buffer vdd vss vref_raw vref ib ib_ota ib_fol

* local mirror
* the bias sinks ib from this diode, so every current of the slice is set here against the slice's own vdd
XPD1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units of the beta multiplier's 0.25 uA, its density and geometry
XPD2 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC1 vdd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1.4 pF each, filters the diode's and the bias sink's thermal noise
XPC2 vdd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
XPOTA1 ib_ota ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into the ota's bias diode
XPOTA2 ib_ota ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOTA3 ib_ota ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOTA4 ib_ota ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFOL1 ib_fol ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into the follower's sink diode
XPFOL2 ib_fol ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFOL3 ib_fol ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFOL4 ib_fol ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode gate
* the bias replica's lower two thirds at an eighth of its current: VGS of the same device at the same
* density plus 67 mV, so casc sits 0.13 V under vref_raw at every corner, as the tap it replaces did
XCS casc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 0.25 uA
XCR1 casc cr1 vss sky130_fd_pr__res_high_po w=0.35 l=33.5 $ 8 x 34 kohm, 67 mV at 0.25 uA, the strip of the bias's 0.2 V resistor
XCR2 cr1 cr2 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XCR3 cr2 cr3 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XCR4 cr3 cr4 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XCR5 cr4 cr5 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XCR6 cr5 cr6 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XCR7 cr6 cr7 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XCR8 cr7 crep vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XCREP crep crep vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.17 uA/um, the density of the bias replica

* vref buffer
* two stages in unity gain with a large capacitor on vref; rz and cc on bx set the output conductance above their
* zero, and cc is large so that the slow integral path takes only a few microvolts of a kick
XBT1 btail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, 4 units of 0.25 uA; VSD 0.33 V at ss_cold over its 0.30 V saturation voltage
XBT2 btail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT3 btail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT4 btail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBA bpa vfb btail btail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/id 17 at 12.5 nA/um, gm1 8.6 uS; bulk on source keeps VSG at 0.44 V (0.56 V at ss_cold); 160 um2 for 1/f
XBB bpb vref_raw btail btail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XBPA ba casc bpa bpa sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate at casc, vref_raw - 0.13 V: leaves the pair 0.12 to 0.15 V and keeps its drain junction off bx
XBPB bx casc bpb bpb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBCA ba vref_raw bma vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at vref_raw, gm/id 24: leaves the mirror 0.21 V (ss_cold) to 0.27 V (ff_hot)
XBCB bx vref_raw bmb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBMA bma ba vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 10, saturation voltage 0.17 V; 32 um2 and gm at 0.6 of gm1 keep its 1/f well under vref_raw's
XBMB bmb ba vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBO vref bx vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 20 at 1.5 uA, gm2 31 uS, 4 fF of gate on bx
XBS1 vref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output source, 6 units of 0.25 uA: XBO keeps 1.2 uA with the ladder's 0.3 uA sunk
XBS2 vref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS3 vref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS4 vref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS5 vref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS6 vref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBRZ1 bx bz1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm each, Rz 2.2 Mohm; the narrowest strip has the least capacitance an ohm
XBRZ2 bz1 bz2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ3 bz2 bz3 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ4 bz3 bz4 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ5 bz4 bz5 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ6 bz5 bz6 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ7 bz6 bz7 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ8 bz7 bz8 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ9 bz8 bz9 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ10 bz9 bz10 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ11 bz10 bz11 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ12 bz11 bz12 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ13 bz12 bz13 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ14 bz13 bz14 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ15 bz14 bz15 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ16 bz15 bz16 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ17 bz16 bz17 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ18 bz17 bz18 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ19 bz18 bz19 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ20 bz19 bz20 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ21 bz20 bz21 vss sky130_fd_pr__res_high_po w=0.35 l=100
XBRZ22 bz21 bz vss sky130_fd_pr__res_high_po w=0.35 l=100
XBCC1 vss bz vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF each, Cc 8.7 pF: zero at 8 kHz, Rz Cc 19 us, a kick's integral share about 5 uV
XBCC2 vss bz vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCC3 vss bz vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO1 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF each, 174 pF on vref: unity at G/C, 5 times under Rz's pole, and 0.29 mV for 50 fC
XBCO2 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO3 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO4 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO5 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO6 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO7 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO8 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO9 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO10 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO11 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO12 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO13 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO14 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO15 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO16 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO17 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO18 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO19 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO20 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO21 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO22 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO23 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO24 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO25 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO26 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO27 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO28 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO29 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO30 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO31 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO32 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO33 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO34 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO35 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO36 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO37 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO38 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO39 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO40 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO41 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO42 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO43 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO44 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO45 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO46 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO47 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO48 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO49 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO50 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO51 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO52 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO53 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO54 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO55 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO56 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO57 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO58 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO59 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBCO60 vss vref vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBRFB vref vfb sky130_fd_pr__res_generic_po w=1 l=10 $ 480 ohm feedback tap; the vref bench breaks the loop across it
Cwire_btail btail vss 2f
Cwire_ba ba vss 2f
Cwire_bx bx vss 2f
Cwire_bz bz vss 2f
Cwire_vfb vfb vss 1f
Cwire_ib ib vss 5f
Cwire_casc casc vss 2f
Cwire_crep crep vss 1f
.ends vref_buffer
