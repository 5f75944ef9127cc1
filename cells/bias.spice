.subckt bias vdd vss vref ib_ota ib_fol ib_dac

* beta multiplier
XP1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 5, 0.25 uA a unit, strong inversion for low 1/f and matching
XP2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id 20, 0.03 uA/um
XN2A pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ k = 8, gm/id 25
XN2B pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2C pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2D pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2E pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2F pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2G pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2H pgate ngate rtop vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB1 rtop rb1 vss sky130_fd_pr__res_high_po w=0.35 l=33.5 $ 34 kohm each, 0.25 uA a branch at 77 mV
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XRB7 rb6 rb7 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XRB8 rb7 rb8 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XRB9 rb8 vss vss sky130_fd_pr__res_high_po w=0.35 l=33.5

* pgate filter
XCP1 vdd pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 1.4 pF each, filters the loop's thermal noise
XCP2 vdd pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58
XCP3 vdd pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=14 ad=4.06 as=4.06 pd=28.58 ps=28.58

* start-up
* kick is held low by its capacitor while the supply ramps, so XKICK feeds ngate until the sense
* copy pulls kick to vdd. XLEAK only leaks, and lets kick fall again if the loop ever stops.
XKICK ngate kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 to 10 uA peak on a 10 us ramp
XSENSE kick pgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 34 to 54 nA into a low kick, and its high threshold keeps it off at leakage level
XLEAK kick vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKICK kick vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* reference outputs
XPOTA1 ib_ota pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units of the beta multiplier's 0.25 uA, 1 uA a reference
XPOTA2 ib_ota pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOTA3 ib_ota pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPOTA4 ib_ota pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFOL1 ib_fol pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPOTA1
XPFOL2 ib_fol pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFOL3 ib_fol pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFOL4 ib_fol pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ib_dac, the ladder current: V(rtop)/RP + VBE/RV, both over res_generic_po like the ladder, so the span is a
* voltage times a ratio of like resistors. rtop rises 0.16 mV/K (0.20 %/K) and VBE falls 2.0 mV/K (0.32 %/K), so
* RV = 12.6 RP weights them for zero slope near 35 C: 0.61 uA PTAT and 0.39 uA VBE at 35 C.
* Each part is an amplifier driving an nmos follower onto its resistor, the follower's drain current mirrored
* into ib_dac. The follower keeps the second pole at the resistor high, and starts: at zero current the
* feedback input sits at vss and the amplifier's output rises.
* PTAT part: a pmos pair at the 77 mV of rtop
XLPT lpt pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, one unit of 0.25 uA
XLPA lpd rtop lpt vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2, as its offset is a share of 77 mV; standard vt with the well on vdd puts the source 1.1 V over rtop and leaves the pair 0.6 V of VSD over the mirror
XLPB lpg lpfb lpt vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLPRFB lpx lpfb sky130_fd_pr__res_generic_po w=1 l=10 $ 480 ohm feedback tap; the vref bench breaks the loop across it
XLPMA lpd lpd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, diode on the rtop side; strong inversion, so its gm and offset at the input stay under the pair's
XLPMB lpg lpd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPF lpm lpg lpx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower onto RP, 0.61 uA
XLPD lpm lpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the follower's current
XLPO ib_dac lpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its copy into ib_dac
XLPC vss lpg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 pF, dominant pole on lpg
XLRP1 lpx lrp1 sky130_fd_pr__res_generic_po w=1 l=627 $ 4 x 32 kohm, 128 kohm: 0.61 uA at 78 mV
XLRP2 lrp1 lrp2 sky130_fd_pr__res_generic_po w=1 l=627
XLRP3 lrp2 lrp3 sky130_fd_pr__res_generic_po w=1 l=627
XLRP4 lrp3 vss sky130_fd_pr__res_generic_po w=1 l=627
Cwire_lrp0 lpx vss 60f $ poly over field, 0.11 fF/um2 and the edges, a segment on each node
Cwire_lrp1 lrp1 vss 60f
Cwire_lrp2 lrp2 vss 60f
Cwire_lrp3 lrp3 vss 60f
* VBE part: the pnp's VBE at one unit of 0.25 uA and an nmos pair
XLQB lve pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pnp bias, one unit
XLQ vss vss lve sky130_fd_pr__pnp_05v5_W3p40L3p40 $ the kit's larger vertical pnp, collector and base on vss
XLVT lvt ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail, a copy of XN1, 0.25 uA
XLVA lvd lve lvt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2 for offset; low vt: the tail keeps 0.2 V with VBE at 0.55 V (ff_hot)
XLVB lvg lvfb lvt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLVRFB lvx lvfb sky130_fd_pr__res_generic_po w=1 l=10 $ 480 ohm feedback tap, as XLPRFB
XLVMA lvd lvd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, diode on the pnp side; strong inversion, like XLPMA
XLVMB lvg lvd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLVF lvm lvg lvx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower onto RV, 0.39 uA; at 1.62 V and 0 C it keeps only 0.1 V of VDS and works in triode, which the loop absorbs
XLVD lvm lvm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes the follower's current
XLVO ib_dac lvm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its copy into ib_dac
XLVC1 vss lvg vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF each, dominant pole on lvg under the pole of RV's own capacitance
XLVC2 vss lvg vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLRV1 lvx lrv1 sky130_fd_pr__res_generic_po w=1 l=1984 $ 16 x 101 kohm, 1.62 Mohm: 0.39 uA at 0.63 V
XLRV2 lrv1 lrv2 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV3 lrv2 lrv3 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV4 lrv3 lrv4 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV5 lrv4 lrv5 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV6 lrv5 lrv6 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV7 lrv6 lrv7 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV8 lrv7 lrv8 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV9 lrv8 lrv9 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV10 lrv9 lrv10 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV11 lrv10 lrv11 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV12 lrv11 lrv12 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV13 lrv12 lrv13 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV14 lrv13 lrv14 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV15 lrv14 lrv15 sky130_fd_pr__res_generic_po w=1 l=1984
XLRV16 lrv15 vss sky130_fd_pr__res_generic_po w=1 l=1984
Cwire_lrv0 lvx vss 250f $ poly over field, 0.11 fF/um2 and the edges, a segment on each node
Cwire_lrv1 lrv1 vss 250f
Cwire_lrv2 lrv2 vss 250f
Cwire_lrv3 lrv3 vss 250f
Cwire_lrv4 lrv4 vss 250f
Cwire_lrv5 lrv5 vss 250f
Cwire_lrv6 lrv6 vss 250f
Cwire_lrv7 lrv7 vss 250f
Cwire_lrv8 lrv8 vss 250f
Cwire_lrv9 lrv9 vss 250f
Cwire_lrv10 lrv10 vss 250f
Cwire_lrv11 lrv11 vss 250f
Cwire_lrv12 lrv12 vss 250f
Cwire_lrv13 lrv13 vss 250f
Cwire_lrv14 lrv14 vss 250f
Cwire_lrv15 lrv15 vss 250f

* vref_raw: the replica's VGS plus 0.2 V and its filter, buffered onto vref below
XPREF1 vref_raw pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units, 2 uA through the replica and its 0.2 V resistor
XPREF2 vref_raw pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF3 vref_raw pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF4 vref_raw pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF5 vref_raw pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF6 vref_raw pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF7 vref_raw pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPREF8 vref_raw pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRV1 vref_raw rv1 vss sky130_fd_pr__res_high_po w=0.35 l=33.5 $ 0.2 V at 2 uA
XRV2 rv1 rv2 vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XRV3 rv2 replica vss sky130_fd_pr__res_high_po w=0.35 l=33.5
XREP replica replica vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/id 16, 0.17 uA/um, the follower's density
XCREF1 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF each, 32 pF and 135 kohm give 4.3 us
XCREF2 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF3 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF4 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF5 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF6 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF7 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF8 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF9 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF10 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCREF11 vss vref_raw vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vref buffer
* two stages in unity gain with a large capacitor on vref; rz and cc on bx set the output conductance above their
* zero, and cc is large so that the slow integral path takes only a few microvolts of a kick
XBT1 btail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, 4 units of 0.25 uA; VSD 0.33 V at ss_cold over its 0.30 V saturation voltage
XBT2 btail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT3 btail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBT4 btail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBA bpa vfb btail btail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/id 17 at 12.5 nA/um, gm1 8.6 uS; bulk on source keeps VSG at 0.44 V (0.56 V at ss_cold); 160 um2 for 1/f
XBB bpb vref_raw btail btail sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XBPA ba rv2 bpa bpa sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate at rv2, vref_raw - 0.13 V: leaves the pair 0.12 to 0.15 V and keeps its drain junction off bx
XBPB bx rv2 bpb bpb sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBCA ba vref_raw bma vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate at vref_raw, gm/id 24: leaves the mirror 0.21 V (ss_cold) to 0.27 V (ff_hot)
XBCB bx vref_raw bmb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBMA bma ba vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 10, saturation voltage 0.17 V; 32 um2 and gm at 0.6 of gm1 keep its 1/f well under vref_raw's
XBMB bmb ba vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBO vref bx vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 20 at 1.5 uA, gm2 31 uS, 4 fF of gate on bx
XBS1 vref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output source, 6 units of 0.25 uA: XBO keeps 1.2 uA with the ladder's 0.3 uA sunk
XBS2 vref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS3 vref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS4 vref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS5 vref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBS6 vref pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
Cwire_lpt lpt vss 2f
Cwire_lpd lpd vss 2f
Cwire_lpg lpg vss 2f
Cwire_lpm lpm vss 2f
Cwire_lve lve vss 2f
Cwire_lvt lvt vss 2f
Cwire_lvd lvd vss 2f
Cwire_lvg lvg vss 2f
Cwire_lvm lvm vss 2f

Cwire_pgate pgate vss 10f
Cwire_ngate ngate vss 3f
Cwire_rtop rtop vss 2f
Cwire_kick kick vss 1f
Cwire_replica replica vss 2f
.ends bias
