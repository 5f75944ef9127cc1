ota open-loop gain, nulling gain, unity-gain frequency and input noise, inputs at vref

.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
xbias vdd 0 vref_raw ib 0 0 0 ib_dac vdd vdd vdd bias
xbuffer vdd 0 vref_raw vref ib ib_ota ib_fol vref_buffer
xdac vdd 0 vref ib_dac 0 0 0 0 vdd vdd tap trim_dac
xfollower vdd 0 out follower_out ib_fol follower
cfollower follower_out 0 10p

xdut vdd 0 inp inn azp azn out ib_ota ota
vinp inp vref dc 0 ac 1
vazp azp vref dc 0 ac 0
vazn azn vref dc 0 ac 0

* the loop is closed for dc only: inn follows out less the shift, and 1 F holds it at vref for ac
vshift out shifted dc 0
rloop shifted inn 1e12 noisy=0
cloop inn vref 1

* integrate load, cf in series with the photodiode
cload out 0 0.67p

.control
set num_threads=1
op
let level = v(vref)
echo "vref $&level"

foreach shift @SHIFTS@
  alter vshift dc=$shift
  op
  let level = v(out)
  let offset = v(inp) - v(inn)
  set level_text = "$&level"
  set offset_text = "$&offset"
  ac lin 1 0.1 0.1
  let open_loop = abs(v(out))
  echo "ota_row $level_text $&open_loop $offset_text"
  destroy all
end

alter vshift dc=0
op
let offset = v(inp) - v(inn)
echo "ota_offset $&offset"

* gain from h, the nulling input that auto-zero closes
alter vinp ac=0
alter vazn ac=1
ac lin 1 0.1 0.1
let aux = abs(v(out))
echo "aux_gain $&aux"

alter vazn ac=0
alter vinp ac=1
ac dec 20 1 1g
meas ac unity when vdb(out)=0 fall=1
echo "ota_unity $&unity"

noise v(out) vinp dec 20 10m 10meg 1
setplot previous
wrdata ota_noise.txt inoise_spectrum
echo "deck_done"
.endc
.end
