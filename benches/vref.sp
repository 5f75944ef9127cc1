vref buffer: phase margin, output impedance, charge kick, ladder load and current of a slice's vref

vsupply vdd 0 {vdd}

* the bias with one slice's buffer: the buffer's copies for the OTA and the follower into diodes like their
* blocks', the ladder current into the trim DAC, whose ladder centre and tree pfet wells hang on vref
xbias vdd 0 vref_raw ib 0 0 0 ib_dac vdd vdd vdd bias
xbuffer vdd 0 vref_raw vref ib ib_ota ib_fol vref_buffer
xota_load ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfol_load ib_fol ib_fol 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac vdd 0 vref ib_dac d0 d1 d2 d3 d4 az tap trim_dac

* code 0 and auto-zero from the logic; az high puts the ladder centre on tap
vd0 d0_drive 0 0
rd0 d0_drive d0 1k
vd1 d1_drive 0 0
rd1 d1_drive d1 1k
vd2 d2_drive 0 0
rd2 d2_drive d2 1k
vd3 d3_drive 0 0
rd3 d3_drive d3 1k
vd4 d4_drive 0 0
rd4 d4_drive d4 1k
vaz az_drive 0 0
raz az_drive az 1k

* loads that the switches put on vref: Sr samples vref onto Cr through its two nfets, whose middle node its clamp
* holds at vref while the gate is low, Sp samples the ladder centre (vref while az is high) onto Cp, nfets of a few
* kohm as in the switches cell; cdirect stands for the nodes held at vref directly (the T-switch middle node, pd
* through S2 and S3, wires), from 1 pF to 12 pF
vsr sr_gate 0 0
xsr1 vref sr_gate sr_middle 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsr2 sr_middle sr_gate cr_top 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrm sr_middle sr_gate vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
ccr cr_top 0 6p
vsp sp_gate 0 0
xsp tap sp_gate cp_top 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ccp cp_top 0 4p
cdirect vref 0 1p

* source and sink mismatch of the ladder current, a 50 fC kick, and an ac test current
iladder 0 vref dc 0
ikick 0 vref dc 0 pulse(0 0 1u 1n 1n 9n 1)
itest 0 vref dc 0 ac 0

* voltage injection at the buffer's feedback gate: the source bridges the 0.5 kohm feedback resistor, so its dc
* value of 0 keeps the loop closed, and the loop gain is -v(vref)/v(vfb) with the gate's high impedance on
* the return side
vinj xbuffer.vfb vref dc 0 ac 0
vinj_ptat xbias.lpfb xbias.lpx dc 0 ac 0
vinj_vbe xbias.lvfb xbias.lvx dc 0 ac 0

.control
set num_threads=1
* every op opens a new plot, so results are carried in variables rather than vectors

* dc: operating point, buffer current and the ladder mismatch from -0.3 uA to +0.3 uA
op
let high = v(vdd)
set high = "$&high"
let vref_v = v(vref)
set vref_v = "$&vref_v"
* the buffer draws its current through the tail units XBT and the output source units XBS
let itail = abs(@m.xbuffer.xbt1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbuffer.xbt2.msky130_fd_pr__pfet_01v8_lvt[id])
let itail = itail + abs(@m.xbuffer.xbt3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbuffer.xbt4.msky130_fd_pr__pfet_01v8_lvt[id])
let isource = abs(@m.xbuffer.xbs1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbuffer.xbs2.msky130_fd_pr__pfet_01v8_lvt[id])
let isource = isource + abs(@m.xbuffer.xbs3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbuffer.xbs4.msky130_fd_pr__pfet_01v8_lvt[id])
let isource = isource + abs(@m.xbuffer.xbs5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xbuffer.xbs6.msky130_fd_pr__pfet_01v8_lvt[id])
let ibuffer_ua = 1e6*(itail + isource)
set ibuffer_ua = "$&ibuffer_ua"
alter iladder dc = -0.3u
op
let low = v(vref)
set low = "$&low"
alter iladder dc = 0.3u
op
let shift = 1000*abs(v(vref) - $low)
set load_shift_mv = "$&shift"
alter iladder dc = 0

* load cases: 1 light (1 pF direct, switches open), 2 heavy direct (12 pF), 3 auto-zero (6 pF and 4 pF through
* their switches), 4 12 pF through a switch, 5 12 pF direct with both switched capacitors
set pm_min = 1e3
set z_max = 0
foreach case 1 2 3 4 5
  alter cdirect = 1p
  alter ccr = 6p
  alter vsr dc = 0
  alter vsp dc = 0
  alter vaz dc = 0
  if $case = 2
    alter cdirect = 12p
  end
  if $case = 3
    alter vsr dc = $high
    alter vsp dc = $high
    alter vaz dc = $high
  end
  if $case = 4
    alter ccr = 12p
    alter vsr dc = $high
  end
  if $case = 5
    alter cdirect = 12p
    alter vsr dc = $high
    alter vsp dc = $high
    alter vaz dc = $high
  end

  * loop gain
  alter vinj ac = 1
  alter itest ac = 0
  ac dec 40 1 100meg
  let loop = -v(vref)/v(xbuffer.vfb)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_deg when loop_db=0 fall=1
  let pm = 180 + phase
  echo "case $case: unity at $&unity Hz, phase margin $&pm deg"
  wrdata vref_loop_{$case}.txt loop_db loop_deg
  if pm < $pm_min
    set pm_min = "$&pm"
  end
  destroy all

  * closed-loop output impedance from 1 Hz to 1 MHz
  alter vinj ac = 0
  alter itest ac = 1
  ac dec 40 1 1meg
  let zmag = mag(v(vref))
  meas ac zpeak max zmag
  echo "case $case: largest |Z| $&zpeak ohm"
  if zpeak > $z_max
    set z_max = "$&zpeak"
  end
  destroy all
end
alter itest ac = 0

* the two loops of the ladder current, broken at their amplifiers' feedback gates in the same way
alter vinj_ptat ac = 1
ac dec 40 1 100meg
let loop = -v(xbias.lpx)/v(xbias.lpfb)
let ptat_db = db(loop)
let ptat_deg = 180*cph(loop)/pi
meas ac ptat_unity when ptat_db=0 fall=1
meas ac ptat_phase find ptat_deg when ptat_db=0 fall=1
let pm_ladder_ptat_deg = 180 + ptat_phase
set pm_ladder_ptat_deg = "$&pm_ladder_ptat_deg"
echo "ptat part of the ladder current: unity at $&ptat_unity Hz"
wrdata ladder_loop_ptat.txt ptat_db ptat_deg
destroy all
alter vinj_ptat ac = 0
alter vinj_vbe ac = 1
ac dec 40 1 100meg
let loop = -v(xbias.lvx)/v(xbias.lvfb)
let vbe_db = db(loop)
let vbe_deg = 180*cph(loop)/pi
meas ac vbe_unity when vbe_db=0 fall=1
meas ac vbe_phase find vbe_deg when vbe_db=0 fall=1
let pm_ladder_vbe_deg = 180 + vbe_phase
set pm_ladder_vbe_deg = "$&pm_ladder_vbe_deg"
echo "vbe part of the ladder current: unity at $&vbe_unity Hz"
wrdata ladder_loop_vbe.txt vbe_db vbe_deg
destroy all
alter vinj_vbe ac = 0

* 50 fC kicks of either sign in the light case and in auto-zero, settling to 10 uV; 1e-5 of 0.7 V keeps the
* solver's error under 10 uV, and a tighter reltol leaves the trim DAC without an operating point. A transient
* that did not start from the operating point reads as 1000 us.
option reltol=1e-5 vntol=1e-9 abstol=1e-15 method=gear
set kick_max = 0
foreach case 1 3
  alter cdirect = 1p
  alter ccr = 6p
  alter vsr dc = 0
  alter vsp dc = 0
  alter vaz dc = 0
  if $case = 3
    alter vsr dc = $high
    alter vsp dc = $high
    alter vaz dc = $high
  end
  foreach amplitude 5u -5u
    alter @ikick[pulse] = [ 0 $amplitude 1u 1n 1n 9n 1 ]
    tran 2n 8u 0 5n
    meas tran before avg v(vref) from=0.5u to=0.99u
    let error = abs(v(vref) - before)
    meas tran last when error=10u fall=last
    let settle = 1e6*(last - 1u) + 1e3*(abs(before - $vref_v) gt 1m)
    echo "case $case, kick of $amplitude A for 10 ns: settled to 10 uV after $&settle us"
    if settle > $kick_max
      set kick_max = "$&settle"
    end
    destroy all
  end
end

echo "pm_vref_deg = $pm_min"
echo "pm_ladder_ptat_deg = $pm_ladder_ptat_deg"
echo "pm_ladder_vbe_deg = $pm_ladder_vbe_deg"
let zout_kohm = $z_max/1000
echo "zout_kohm = $&zout_kohm"
echo "kick_settle_us = $kick_max"
echo "load_shift_mv = $load_shift_mv"
echo "ibuffer_ua = $ibuffer_ua"
echo "vref_v = $vref_v"
.endc

.end
