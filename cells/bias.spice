.subckt bias vdd vss vref_raw ib0 ib1 ib2 ib3 idac0 idac1 idac2 idac3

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
* each slice gets ib as a current that these sinks draw from its own mirror diode, so neither the distance to
* a slice nor the drop along vss moves its currents. They copy a strong-inversion diode fed from pgate: copies
* of ngate ran 4 % high with their drains 0.5 V above XN1's and carried its weak-inversion noise.
XPIB nsink pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 0.25 uA
XNSD nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/id 6, VGS 0.85 V at tt; a copy with 0.92 V on its drain is within 0.1 %
XNSC vss nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9 pF, filters the diode's thermal noise above about 40 kHz
XNIB01 ib0 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four units of XNSD, 1 uA a slice
XNIB02 ib0 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB03 ib0 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB04 ib0 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB11 ib1 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB12 ib1 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB13 ib1 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB14 ib1 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB21 ib2 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB22 ib2 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB23 ib2 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB24 ib2 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB31 ib3 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB32 ib3 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB33 ib3 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNIB34 ib3 nsink vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* idac, the ladder current: V(rtop)/RP + VBE/RV, both over res_generic_po like the ladder, so the span is a
* voltage times a ratio of like resistors. rtop rises 0.16 mV/K (0.20 %/K) and VBE falls 2.0 mV/K (0.32 %/K), so
* RV = 12.6 RP weights them for zero slope near 35 C: 0.61 uA PTAT and 0.39 uA VBE at 35 C.
* Each part is an amplifier driving an nmos follower onto its resistor, the follower's drain current mirrored
* into each idac. The follower keeps the second pole at the resistor high, and starts: at zero current the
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
XLPO0 idac0 lpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its copy into each idac
XLPO1 idac1 lpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPO2 idac2 lpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPO3 idac3 lpm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XLVO0 idac0 lvm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its copy into each idac
XLVO1 idac1 lvm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLVO2 idac2 lvm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLVO3 idac3 lvm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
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

* vref_raw: the replica's VGS plus 0.2 V and its filter, which each slice buffers onto its own vref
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
Cwire_nsink nsink vss 2f
.ends bias
