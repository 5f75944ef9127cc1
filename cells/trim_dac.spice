.subckt trim_dac vdd vss vref ib d0 d1 d2 d3 d4 az tap

* ladder current
XMREF ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 14 at 1 ua, 0.5 ua/um
XMSINK1 bottom ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK2 bottom ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFEED pgate ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPREF pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id 13 at 1 ua, 0.12 ua/um
XMSOURCE1 top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSOURCE2 top pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire_ib ib vss 2f
Cwire_pgate pgate vss 2f
Cwire_top top vss 2f
Cwire_bottom bottom vss 2f

* ladder, centre tap on vref
XR0 bottom t1 sky130_fd_pr__res_generic_po w=1 l=0.978 $ 48 ohm/sq, 50 ohm gives 0.1 mv at 2 ua; the width of RP and RV in bias, so their ratio holds at every corner
XR1 t1 t2 sky130_fd_pr__res_generic_po w=1 l=0.978
XR2 t2 t3 sky130_fd_pr__res_generic_po w=1 l=0.978
XR3 t3 t4 sky130_fd_pr__res_generic_po w=1 l=0.978
XR4 t4 t5 sky130_fd_pr__res_generic_po w=1 l=0.978
XR5 t5 t6 sky130_fd_pr__res_generic_po w=1 l=0.978
XR6 t6 t7 sky130_fd_pr__res_generic_po w=1 l=0.978
XR7 t7 t8 sky130_fd_pr__res_generic_po w=1 l=0.978
XR8 t8 t9 sky130_fd_pr__res_generic_po w=1 l=0.978
XR9 t9 t10 sky130_fd_pr__res_generic_po w=1 l=0.978
XR10 t10 t11 sky130_fd_pr__res_generic_po w=1 l=0.978
XR11 t11 t12 sky130_fd_pr__res_generic_po w=1 l=0.978
XR12 t12 t13 sky130_fd_pr__res_generic_po w=1 l=0.978
XR13 t13 t14 sky130_fd_pr__res_generic_po w=1 l=0.978
XR14 t14 t15 sky130_fd_pr__res_generic_po w=1 l=0.978
XR15 t15 t16 sky130_fd_pr__res_generic_po w=1 l=0.978
XR16 t16 t17 sky130_fd_pr__res_generic_po w=1 l=0.978
XR17 t17 t18 sky130_fd_pr__res_generic_po w=1 l=0.978
XR18 t18 t19 sky130_fd_pr__res_generic_po w=1 l=0.978
XR19 t19 t20 sky130_fd_pr__res_generic_po w=1 l=0.978
XR20 t20 t21 sky130_fd_pr__res_generic_po w=1 l=0.978
XR21 t21 t22 sky130_fd_pr__res_generic_po w=1 l=0.978
XR22 t22 t23 sky130_fd_pr__res_generic_po w=1 l=0.978
XR23 t23 t24 sky130_fd_pr__res_generic_po w=1 l=0.978
XR24 t24 t25 sky130_fd_pr__res_generic_po w=1 l=0.978
XR25 t25 t26 sky130_fd_pr__res_generic_po w=1 l=0.978
XR26 t26 t27 sky130_fd_pr__res_generic_po w=1 l=0.978
XR27 t27 t28 sky130_fd_pr__res_generic_po w=1 l=0.978
XR28 t28 t29 sky130_fd_pr__res_generic_po w=1 l=0.978
XR29 t29 t30 sky130_fd_pr__res_generic_po w=1 l=0.978
XR30 t30 t31 sky130_fd_pr__res_generic_po w=1 l=0.978
XR31 t31 vref sky130_fd_pr__res_generic_po w=1 l=0.978
XR32 vref t33 sky130_fd_pr__res_generic_po w=1 l=0.978
XR33 t33 t34 sky130_fd_pr__res_generic_po w=1 l=0.978
XR34 t34 t35 sky130_fd_pr__res_generic_po w=1 l=0.978
XR35 t35 t36 sky130_fd_pr__res_generic_po w=1 l=0.978
XR36 t36 t37 sky130_fd_pr__res_generic_po w=1 l=0.978
XR37 t37 t38 sky130_fd_pr__res_generic_po w=1 l=0.978
XR38 t38 t39 sky130_fd_pr__res_generic_po w=1 l=0.978
XR39 t39 t40 sky130_fd_pr__res_generic_po w=1 l=0.978
XR40 t40 t41 sky130_fd_pr__res_generic_po w=1 l=0.978
XR41 t41 t42 sky130_fd_pr__res_generic_po w=1 l=0.978
XR42 t42 t43 sky130_fd_pr__res_generic_po w=1 l=0.978
XR43 t43 t44 sky130_fd_pr__res_generic_po w=1 l=0.978
XR44 t44 t45 sky130_fd_pr__res_generic_po w=1 l=0.978
XR45 t45 t46 sky130_fd_pr__res_generic_po w=1 l=0.978
XR46 t46 t47 sky130_fd_pr__res_generic_po w=1 l=0.978
XR47 t47 t48 sky130_fd_pr__res_generic_po w=1 l=0.978
XR48 t48 t49 sky130_fd_pr__res_generic_po w=1 l=0.978
XR49 t49 t50 sky130_fd_pr__res_generic_po w=1 l=0.978
XR50 t50 t51 sky130_fd_pr__res_generic_po w=1 l=0.978
XR51 t51 t52 sky130_fd_pr__res_generic_po w=1 l=0.978
XR52 t52 t53 sky130_fd_pr__res_generic_po w=1 l=0.978
XR53 t53 t54 sky130_fd_pr__res_generic_po w=1 l=0.978
XR54 t54 t55 sky130_fd_pr__res_generic_po w=1 l=0.978
XR55 t55 t56 sky130_fd_pr__res_generic_po w=1 l=0.978
XR56 t56 t57 sky130_fd_pr__res_generic_po w=1 l=0.978
XR57 t57 t58 sky130_fd_pr__res_generic_po w=1 l=0.978
XR58 t58 t59 sky130_fd_pr__res_generic_po w=1 l=0.978
XR59 t59 t60 sky130_fd_pr__res_generic_po w=1 l=0.978
XR60 t60 t61 sky130_fd_pr__res_generic_po w=1 l=0.978
XR61 t61 t62 sky130_fd_pr__res_generic_po w=1 l=0.978
XR62 t62 t63 sky130_fd_pr__res_generic_po w=1 l=0.978
XR63 t63 top sky130_fd_pr__res_generic_po w=1 l=0.978

* tap routing to the switch array
Cwire_t1 t1 vss 2f
Cwire_t3 t3 vss 2f
Cwire_t5 t5 vss 2f
Cwire_t7 t7 vss 2f
Cwire_t9 t9 vss 2f
Cwire_t11 t11 vss 2f
Cwire_t13 t13 vss 2f
Cwire_t15 t15 vss 2f
Cwire_t17 t17 vss 2f
Cwire_t19 t19 vss 2f
Cwire_t21 t21 vss 2f
Cwire_t23 t23 vss 2f
Cwire_t25 t25 vss 2f
Cwire_t27 t27 vss 2f
Cwire_t29 t29 vss 2f
Cwire_t31 t31 vss 2f
Cwire_t33 t33 vss 2f
Cwire_t35 t35 vss 2f
Cwire_t37 t37 vss 2f
Cwire_t39 t39 vss 2f
Cwire_t41 t41 vss 2f
Cwire_t43 t43 vss 2f
Cwire_t45 t45 vss 2f
Cwire_t47 t47 vss 2f
Cwire_t49 t49 vss 2f
Cwire_t51 t51 vss 2f
Cwire_t53 t53 vss 2f
Cwire_t55 t55 vss 2f
Cwire_t57 t57 vss 2f
Cwire_t59 t59 vss 2f
Cwire_t61 t61 vss 2f
Cwire_t63 t63 vss 2f

* complements
XMN_d0b d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 pf of gates in a few ns
XMP_d0b d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_d0t d0t d0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d0t d0t d0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_d0b d0b vss 10f
Cwire_d0t d0t vss 10f
XMN_d1b d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d1b d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_d1t d1t d1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d1t d1t d1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_d1b d1b vss 10f
Cwire_d1t d1t vss 10f
XMN_d2b d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d2b d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_d2t d2t d2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d2t d2t d2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_d2b d2b vss 10f
Cwire_d2t d2t vss 10f
XMN_d3b d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d3b d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_d3t d3t d3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d3t d3t d3b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_d3b d3b vss 10f
Cwire_d3t d3t vss 10f
XMN_d4b d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d4b d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_d4t d4t d4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_d4t d4t d4b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_d4b d4b vss 10f
Cwire_d4t d4t vss 10f
XMN_azb azb az vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_azb azb az vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_azt azt azb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP_azt azt azb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwire_azb azb vss 10f
Cwire_azt azt vss 10f

* transmission gates
* the pfet n-well is tied to vref, so the pfets keep their drive at the upper taps where
* the nfets run out of gate voltage at 1.62 v

* tree level 1
XMN1_0L s1_0 d0b t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ron 5 kohm um at 0.70 v, ss_cold
XMP1_0L s1_0 d0t t1 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ron 20 kohm um at 0.85 v, ss_cold
XMN1_0H s1_0 d0t t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_0H s1_0 d0b t3 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_0 s1_0 vss 2f
XMN1_1L s1_1 d0b t5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_1L s1_1 d0t t5 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_1H s1_1 d0t t7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_1H s1_1 d0b t7 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_1 s1_1 vss 2f
XMN1_2L s1_2 d0b t9 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_2L s1_2 d0t t9 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_2H s1_2 d0t t11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_2H s1_2 d0b t11 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_2 s1_2 vss 2f
XMN1_3L s1_3 d0b t13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_3L s1_3 d0t t13 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_3H s1_3 d0t t15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_3H s1_3 d0b t15 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_3 s1_3 vss 2f
XMN1_4L s1_4 d0b t17 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_4L s1_4 d0t t17 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_4H s1_4 d0t t19 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_4H s1_4 d0b t19 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_4 s1_4 vss 2f
XMN1_5L s1_5 d0b t21 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_5L s1_5 d0t t21 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_5H s1_5 d0t t23 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_5H s1_5 d0b t23 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_5 s1_5 vss 2f
XMN1_6L s1_6 d0b t25 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_6L s1_6 d0t t25 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_6H s1_6 d0t t27 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_6H s1_6 d0b t27 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_6 s1_6 vss 2f
XMN1_7L s1_7 d0b t29 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_7L s1_7 d0t t29 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_7H s1_7 d0t t31 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_7H s1_7 d0b t31 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_7 s1_7 vss 2f
XMN1_8L s1_8 d0b t33 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_8L s1_8 d0t t33 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_8H s1_8 d0t t35 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_8H s1_8 d0b t35 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_8 s1_8 vss 2f
XMN1_9L s1_9 d0b t37 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_9L s1_9 d0t t37 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_9H s1_9 d0t t39 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_9H s1_9 d0b t39 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_9 s1_9 vss 2f
XMN1_10L s1_10 d0b t41 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_10L s1_10 d0t t41 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_10H s1_10 d0t t43 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_10H s1_10 d0b t43 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_10 s1_10 vss 2f
XMN1_11L s1_11 d0b t45 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_11L s1_11 d0t t45 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_11H s1_11 d0t t47 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_11H s1_11 d0b t47 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_11 s1_11 vss 2f
XMN1_12L s1_12 d0b t49 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_12L s1_12 d0t t49 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_12H s1_12 d0t t51 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_12H s1_12 d0b t51 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_12 s1_12 vss 2f
XMN1_13L s1_13 d0b t53 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_13L s1_13 d0t t53 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_13H s1_13 d0t t55 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_13H s1_13 d0b t55 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_13 s1_13 vss 2f
XMN1_14L s1_14 d0b t57 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_14L s1_14 d0t t57 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_14H s1_14 d0t t59 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_14H s1_14 d0b t59 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_14 s1_14 vss 2f
XMN1_15L s1_15 d0b t61 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_15L s1_15 d0t t61 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN1_15H s1_15 d0t t63 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1_15H s1_15 d0b t63 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s1_15 s1_15 vss 2f

* tree level 2
XMN2_0L s2_0 d1b s1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_0L s2_0 d1t s1_0 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2_0H s2_0 d1t s1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_0H s2_0 d1b s1_1 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s2_0 s2_0 vss 2f
XMN2_1L s2_1 d1b s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_1L s2_1 d1t s1_2 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2_1H s2_1 d1t s1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_1H s2_1 d1b s1_3 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s2_1 s2_1 vss 2f
XMN2_2L s2_2 d1b s1_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_2L s2_2 d1t s1_4 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2_2H s2_2 d1t s1_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_2H s2_2 d1b s1_5 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s2_2 s2_2 vss 2f
XMN2_3L s2_3 d1b s1_6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_3L s2_3 d1t s1_6 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2_3H s2_3 d1t s1_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_3H s2_3 d1b s1_7 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s2_3 s2_3 vss 2f
XMN2_4L s2_4 d1b s1_8 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_4L s2_4 d1t s1_8 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2_4H s2_4 d1t s1_9 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_4H s2_4 d1b s1_9 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s2_4 s2_4 vss 2f
XMN2_5L s2_5 d1b s1_10 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_5L s2_5 d1t s1_10 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2_5H s2_5 d1t s1_11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_5H s2_5 d1b s1_11 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s2_5 s2_5 vss 2f
XMN2_6L s2_6 d1b s1_12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_6L s2_6 d1t s1_12 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2_6H s2_6 d1t s1_13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_6H s2_6 d1b s1_13 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s2_6 s2_6 vss 2f
XMN2_7L s2_7 d1b s1_14 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_7L s2_7 d1t s1_14 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2_7H s2_7 d1t s1_15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2_7H s2_7 d1b s1_15 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s2_7 s2_7 vss 2f

* tree level 3
XMN3_0L s3_0 d2b s2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_0L s3_0 d2t s2_0 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3_0H s3_0 d2t s2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_0H s3_0 d2b s2_1 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s3_0 s3_0 vss 2f
XMN3_1L s3_1 d2b s2_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_1L s3_1 d2t s2_2 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3_1H s3_1 d2t s2_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_1H s3_1 d2b s2_3 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s3_1 s3_1 vss 2f
XMN3_2L s3_2 d2b s2_4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_2L s3_2 d2t s2_4 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3_2H s3_2 d2t s2_5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_2H s3_2 d2b s2_5 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s3_2 s3_2 vss 2f
XMN3_3L s3_3 d2b s2_6 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_3L s3_3 d2t s2_6 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3_3H s3_3 d2t s2_7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3_3H s3_3 d2b s2_7 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s3_3 s3_3 vss 2f

* tree level 4
XMN4_0L s4_0 d3b s3_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4_0L s4_0 d3t s3_0 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4_0H s4_0 d3t s3_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4_0H s4_0 d3b s3_1 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s4_0 s4_0 vss 2f
XMN4_1L s4_1 d3b s3_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4_1L s4_1 d3t s3_2 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN4_1H s4_1 d3t s3_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4_1H s4_1 d3b s3_3 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_s4_1 s4_1 vss 2f

* tree level 5
XMN5_0L tree d4b s4_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5_0L tree d4t s4_0 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN5_0H tree d4t s4_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5_0H tree d4b s4_1 vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_tree tree vss 2f

* centre tap during auto-zero
XMNAZ tap azt vref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPAZ tap azb vref vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNCODE tap azb tree vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCODE tap azt tree vref sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
