.subckt ota vdd vss inp inn azp azn out ib

* main pair
* twelve fingers each, in pairs that share a drain, so the two halves interleave in common centroid with tail at both ends
Xinp fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=12 ad=43.5 as=43.5 pd=303.5 ps=303.5 $ gm/id 18.7, 13 nA/um
Xinn fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=12 ad=43.5 as=43.5 pd=303.5 ps=303.5 $ gm/id 18.7, 13 nA/um
Xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ gm/id 14.5, 83 nA/um

* nulling pair
* the resistor between the half-tails sets gm2 near gm1/8 and keeps the pair linear over 200 mV either way
Xazp fold_p azp aux_p aux_p sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ gm/id 17.8, 66 nA/um
Xazn fold_n azn aux_n aux_n sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ gm/id 17.8, 66 nA/um
* high-resistance poly of 0.35 um extracts as res_high_po_0p35, so the strips use that model;
* twelve straight segments of 10.36 um give the 147 kohm that the former single strip had
Xaux_degen_1 aux_p aux_degen_1 vss sky130_fd_pr__res_high_po_0p35 l=10.36 $ 147 kohm in all
Xaux_degen_2 aux_degen_1 aux_degen_2 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_3 aux_degen_2 aux_degen_3 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_4 aux_degen_3 aux_degen_4 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_5 aux_degen_4 aux_degen_5 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_6 aux_degen_5 aux_degen_6 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_7 aux_degen_6 aux_degen_7 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_8 aux_degen_7 aux_degen_8 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_9 aux_degen_8 aux_degen_9 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_10 aux_degen_9 aux_degen_10 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_11 aux_degen_10 aux_degen_11 vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xaux_degen_12 aux_degen_11 aux_n vss sky130_fd_pr__res_high_po_0p35 l=10.36
Xtail_azp aux_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ gm/id 14.5, 83 nA/um
Xtail_azn aux_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ gm/id 14.5, 83 nA/um

* folding sinks
Xsink_p fold_p ib sink_p vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ gm/id 17, 0.25 uA/um
Xsink_n fold_n ib sink_n vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ gm/id 17, 0.25 uA/um
Xsink_p_degen sink_p vss vss sky130_fd_pr__res_high_po_0p35 l=10.72 $ 12.6 kohm, 0.12 V
Xsink_n_degen sink_n vss vss sky130_fd_pr__res_high_po_0p35 l=10.72 $ 12.6 kohm, 0.12 V

* folding cascodes
Xcascode_fold_p mirror cascode_n fold_p vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ gm/id 18, 0.28 uA/um
Xcascode_fold_n out cascode_n fold_n vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ gm/id 18, 0.28 uA/um

* cascoded mirror load
Xcascode_load_p mirror cascode_p load_p vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.87 pd=51.16 ps=76.74 $ gm/id 17.4, 68 nA/um
Xcascode_load_n out cascode_p load_n vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.87 pd=51.16 ps=76.74 $ gm/id 17.4, 68 nA/um
* four fingers each so that the mirror interleaves in common centroid with vdd at both ends
Xload_p load_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ gm/id 17, 0.11 uA/um
Xload_n load_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=4 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ gm/id 17, 0.11 uA/um

* reference mirrors
* every nfet on ib has 9.5 times the sink resistor at 1/9.5 of the sink width, so the ratio holds at every corner
Xbias_n ib ib bias_n vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm/id 17, 0.25 uA/um
Xbias_n_degen_1 bias_n bias_n_degen_1 vss sky130_fd_pr__res_high_po_0p35 l=10.115 $ 120 kohm in ten segments
Xbias_n_degen_2 bias_n_degen_1 bias_n_degen_2 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_n_degen_3 bias_n_degen_2 bias_n_degen_3 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_n_degen_4 bias_n_degen_3 bias_n_degen_4 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_n_degen_5 bias_n_degen_4 bias_n_degen_5 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_n_degen_6 bias_n_degen_5 bias_n_degen_6 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_n_degen_7 bias_n_degen_6 bias_n_degen_7 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_n_degen_8 bias_n_degen_7 bias_n_degen_8 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_n_degen_9 bias_n_degen_8 bias_n_degen_9 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_n_degen_10 bias_n_degen_9 vss vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_pull bias_p ib bias_p_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm/id 17, 0.25 uA/um
Xbias_p_degen_1 bias_p_source bias_p_degen_1 vss sky130_fd_pr__res_high_po_0p35 l=10.115 $ 120 kohm in ten segments
Xbias_p_degen_2 bias_p_degen_1 bias_p_degen_2 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_degen_3 bias_p_degen_2 bias_p_degen_3 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_degen_4 bias_p_degen_3 bias_p_degen_4 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_degen_5 bias_p_degen_4 bias_p_degen_5 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_degen_6 bias_p_degen_5 bias_p_degen_6 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_degen_7 bias_p_degen_6 bias_p_degen_7 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_degen_8 bias_p_degen_7 bias_p_degen_8 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_degen_9 bias_p_degen_8 bias_p_degen_9 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p_degen_10 bias_p_degen_9 vss vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/id 14.5, 83 nA/um

* cascode gates
Xcascode_p_pull cascode_p ib cascode_p_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm/id 17, 0.25 uA/um
Xcascode_p_degen_1 cascode_p_source cascode_p_degen_1 vss sky130_fd_pr__res_high_po_0p35 l=10.115 $ 120 kohm in ten segments
Xcascode_p_degen_2 cascode_p_degen_1 cascode_p_degen_2 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_degen_3 cascode_p_degen_2 cascode_p_degen_3 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_degen_4 cascode_p_degen_3 cascode_p_degen_4 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_degen_5 cascode_p_degen_4 cascode_p_degen_5 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_degen_6 cascode_p_degen_5 cascode_p_degen_6 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_degen_7 cascode_p_degen_6 cascode_p_degen_7 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_degen_8 cascode_p_degen_7 cascode_p_degen_8 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_degen_9 cascode_p_degen_8 cascode_p_degen_9 vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_degen_10 cascode_p_degen_9 vss vss sky130_fd_pr__res_high_po_0p35 l=10.115
Xcascode_p_diode cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 8.8, 0.5 uA/um
Xcascode_n_push cascode_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id 14, 91 nA/um
* a long diode in strong inversion tracks the sinks' saturation voltage, so the folding nodes sit near 0.32 V at every corner
Xcascode_n_diode cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/id 3.9, 1.3 uA/um

* output capacitor
XCc1 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 10 pF holds the integrate bandwidth near 0.5 MHz
XCc2 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc3 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc4 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc5 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc6 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc7 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc8 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc9 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCc10 out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends ota
