.subckt switches vdd vss out pd h vr vref tap vp az hold rst track

* t-switch in one isolated p-well tied to m
XS1 out g1 m m sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vsb = 0, about 1.5 kohm at ss_cold keeps the reset doublet above 10 MHz
XS2 m g2 pd m sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as S1; its pd diffusion sees only the offset to m
XS3 m g3 vref m sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds m with vsb = 0, so it stays on with vref at 0.87 V and vdd at 1.62 V

* auto-zero t-switch, its middle node ma held at vref while az is low
* with out at a rail, the half on out leaks into ma and the clamp, and the half on h has only the clamp's drop across it
XSan1 out ga ma vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two halves in series at twice the width keep Ron times Ch of a single 1 um gate, whose body effect at 1.62 V and 0 C set the auto-zero loop's margin
XSap1 out gab ma vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts when ma sits above vdd - vth(n)
XSan2 ma ga h vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSan1
XSap2 ma gab h vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSap1; its junctions on h are copied on vr, so the aux pair sees their leakage alike
XSam ma ga vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; on ga alone it turns on only after the nfets are off, and a weak clamp keeps ma far enough from the rails

* aux reference switch, a copy of saux on the same gates
* vr then takes the same charge and droops with the same junctions as h, so the aux pair sees both alike
XSrn1 vref ga mr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSan1
XSrp1 vref gab mr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSap1
XSrn2 mr ga vr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSan2
XSrp2 mr gab vr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XSap2
XSrm mr ga vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XSam

* pedestal switch in its own isolated p-well tied to tap
XSp tap gp vp tap sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, its vp junction sets how fast cp relaxes towards tap

* s2 drive, hold or rst
XN2a n2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, gates only
XN2b n2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XP2a p2 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice the nfet width
XP2b n2 rst p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
XN2c g2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives 5 fF, 40 ps from the delay table
XP2c g2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced with the nfet

* s1 and s3 break before make
XNi rb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XPi rb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XNx1a x1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor of rb and s3's delayed gate
XNx1b x1 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPx1a px1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
XPx1b x1 g3 px1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
XNy1a y1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nor of rst and s1's delayed gate
XNy1b y1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPy1a py1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair
XPy1b y1 g1 py1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair

* s1 gate, two stages after the nor
XNx2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPx2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XNx3 g1 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives S1 and the nor, 8 fF
XPx3 g1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced with the nfet

* s3 gate, two stages after the nor
XNy2 y2 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPy2 y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XNy3 g3 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives S3 and the nor, 5 fF
XPy3 g3 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ balanced with the nfet

* saux gates
XNa1 gab az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPa1 gab az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XNa2 ga gab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPa2 ga gab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum

* sp gate
XNt1 trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPt1 trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum
XNt2 gp trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XPt2 gp trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum

* feedback capacitor
XCf pd out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.00 pF at 2 fF/um2, top plate on pd and bottom plate on out

* held nodes
XCh1 h vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 6 pF keeps the droop of h under 0.5 % of slope
XCh2 h vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCh3 h vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCh4 h vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCh5 h vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCh6 h vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCr1 vr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ equal to ch, so both take the same charge
XCr2 vr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCr3 vr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCr4 vr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCr5 vr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCr6 vr vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCp1 vp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 4 pF, so its junction relaxes the held sample slowly
XCp2 vp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCp3 vp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCp4 vp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends switches
