leakage into pd, h, vr and vp in integrate with out at each level, their capacitance and conductance

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/core.spice

vsup vdd 0 {vdd}
xbias vdd 0 vref_raw ib 0 0 0 ib_dac vdd vdd vdd bias
xbuffer vdd 0 vref_raw vref ib ib_ota ib_fol vref_buffer
xdac vdd 0 vref ib_dac 0 0 0 0 vdd vdd tap_dac trim_dac
xfollower vdd 0 out follower_out ib_fol follower
cfollower follower_out 0 10p

* integrate: az, hold, rst and track low, every held node at its level against vref
xcore vdd 0 pd out tap vref h 0 0 0 0 ib_ota core

* the slice's well junctions and wire estimates around the core
xwell xcore.xswitches.m vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=118
xdeep 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=130.3 perim=50.6
xwell_p tap vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=31.6
xdeep_p 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=37.7 perim=24.9
cwire_pd pd 0 10f
cwire_out out 0 20f
cwire_h h 0 10f
cwire_vr xcore.vr 0 10f
cwire_vp xcore.vp 0 10f

vout out vref dc 0 ac 0
vpd pd vref dc @PD@ ac 0
vh h vref dc @H@ ac 0
vvr xcore.vr vref dc @VR@ ac 0
vvp xcore.vp vref dc @VP@ ac 0
vtap tap vref dc @VP@

.control
set num_threads=1
* abstol and vntol are tightened because the default 1 pA tolerance is far above the currents taken here, and
* reltol because at its default an operating point now and then lands a few hundred attoamperes off
option abstol=1e-20 vntol=1e-9 reltol=1e-6 klu
foreach shift @SHIFTS@
  alter vout dc=$shift
  op
  let level = v(out)
  let into_pd = i(vpd)
  let into_h = i(vh)
  let into_vr = i(vvr)
  let into_vp = i(vvp)
  echo "held_row $&level $&into_pd $&into_h $&into_vr $&into_vp"
  destroy all
end

* dc conductance of pd and vp from 1 mV about their levels, with tap and m where they are
alter vout dc=0
alter vpd dc=@PD_ABOVE@
op
let into = i(vpd)
set above = "$&into"
destroy all
alter vpd dc=@PD_BELOW@
op
let conductance = (i(vpd) - $above) / 1m
echo "conductance vpd $&conductance"
destroy all
alter vpd dc=@PD@

alter vvp dc=@VP_ABOVE@
op
let into = i(vvp)
set above = "$&into"
destroy all
alter vvp dc=@VP_BELOW@
op
let conductance = (i(vvp) - $above) / 1m
echo "conductance vvp $&conductance"
destroy all
alter vvp dc=@VP@

* capacitance on each held node, and from out to it
foreach node vpd vh vvr vvp
  alter $node ac=1
  ac lin 1 10 10
  let admittance = -i($node)
  let capacitance = imag(admittance) / (2 * pi * 10)
  echo "capacitance $node $&capacitance"
  alter $node ac=0
  destroy all
end
alter vout ac=1
ac lin 1 10 10
foreach node vpd vh vvr vvp
  let coupling = imag(i($node)) / (2 * pi * 10)
  echo "coupling $node $&coupling"
end
alter vout ac=0
destroy all
echo "deck_done"
.endc
.end
