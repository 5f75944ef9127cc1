follower gain over the ramp, and output noise with 10 pF, input from a source at each level

.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
xbias vdd 0 vref_raw ib 0 0 0 ib_dac vdd vdd vdd bias
xbuffer vdd 0 vref_raw vref ib ib_ota ib_fol vref_buffer
xdac vdd 0 vref ib_dac 0 0 0 0 vdd vdd tap trim_dac
xotaload ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the ota's bias diode, so the bias runs at its own currents

xdut vdd 0 in out ib_fol follower
* the source is taken to ground, so that the noise of vref stays out of the follower's
vin in 0 dc @START@ ac 1
cload out 0 10p

.control
set num_threads=1
foreach level @LEVELS@
  alter vin dc=$level
  op
  let level = v(in)
  let output = v(out)
  set level_text = "$&level"
  set output_text = "$&output"
  ac lin 1 1 1
  let gain = real(v(out))
  echo "follower_row $level_text $&gain $output_text"
  destroy all
end

alter vin dc=@START@
noise v(out) vin dec 20 10m 10meg 1
setplot previous
wrdata follower_noise.txt onoise_spectrum
echo "deck_done"
.endc
.end
