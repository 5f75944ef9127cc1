.subckt ota vdd vss inp inn azp azn out ib

* main pair
Xinp fold_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5 $ gm/id 18.7, 13 nA/um
Xinn fold_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.5 $ gm/id 18.7, 13 nA/um
Xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ gm/id 14.5, 83 nA/um

* nulling pair
* the resistor between the half-tails sets gm2 near gm1/8 and keeps the pair linear over 200 mV either way
Xazp fold_p azp aux_p aux_p sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ gm/id 17.8, 66 nA/um
Xazn fold_n azn aux_n aux_n sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ gm/id 17.8, 66 nA/um
Xaux_degen aux_p aux_n vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm
Xtail_azp aux_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ gm/id 14.5, 83 nA/um
Xtail_azn aux_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ gm/id 14.5, 83 nA/um

* folding sinks
Xsink_p fold_p ib sink_p vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ gm/id 17, 0.25 uA/um
Xsink_n fold_n ib sink_n vss sky130_fd_pr__nfet_01v8 w=38 l=4 nf=19 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ gm/id 17, 0.25 uA/um
Xsink_p_degen sink_p vss vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 12.9 kohm, 0.12 V
Xsink_n_degen sink_n vss vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 12.9 kohm, 0.12 V

* folding cascodes
Xcascode_fold_p mirror cascode_n fold_p vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ gm/id 18, 0.28 uA/um
Xcascode_fold_n out cascode_n fold_n vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ gm/id 18, 0.28 uA/um

* cascoded mirror load
Xcascode_load_p mirror cascode_p load_p vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.87 pd=51.16 ps=76.74 $ gm/id 17.4, 68 nA/um
Xcascode_load_n out cascode_p load_n vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=4 ad=7.25 as=10.87 pd=51.16 ps=76.74 $ gm/id 17.4, 68 nA/um
Xload_p load_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ gm/id 17, 0.11 uA/um
Xload_n load_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ gm/id 17, 0.11 uA/um

* reference mirrors
* every nfet on ib has 9.5 times the sink resistor at 1/9.5 of the sink width, so the ratio holds at every corner
Xbias_n ib ib bias_n vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm/id 17, 0.25 uA/um
Xbias_n_degen bias_n vss vss sky130_fd_pr__res_high_po w=0.35 l=122 $ 123 kohm
Xbias_p_pull bias_p ib bias_p_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm/id 17, 0.25 uA/um
Xbias_p_degen bias_p_source vss vss sky130_fd_pr__res_high_po w=0.35 l=122 $ 123 kohm
Xbias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/id 14.5, 83 nA/um

* cascode gates
Xcascode_p_pull cascode_p ib cascode_p_source vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ gm/id 17, 0.25 uA/um
Xcascode_p_degen cascode_p_source vss vss sky130_fd_pr__res_high_po w=0.35 l=122 $ 123 kohm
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

* wire load
Cwire_tail tail vss 5f
Cwire_aux_p aux_p vss 3f
Cwire_aux_n aux_n vss 3f
Cwire_fold_p fold_p vss 5f
Cwire_fold_n fold_n vss 5f
Cwire_sink_p sink_p vss 2f
Cwire_sink_n sink_n vss 2f
Cwire_mirror mirror vss 5f
Cwire_load_p load_p vss 3f
Cwire_load_n load_n vss 3f
Cwire_ib ib vss 5f
Cwire_bias_n bias_n vss 2f
Cwire_bias_p bias_p vss 5f
Cwire_bias_p_source bias_p_source vss 2f
Cwire_cascode_p cascode_p vss 3f
Cwire_cascode_p_source cascode_p_source vss 2f
Cwire_cascode_n cascode_n vss 3f

.ends ota
