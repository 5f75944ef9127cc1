start-up and trim search from a discharged h on a channel that needs a high code, then one frame with 1 ms of integration

.include trim_run.spice

* a bench charge on h at every fall of az raises h by about 16 mV, as a large Saux injection would, so the
* search must reach a code well above 16
ainvert az_d az_bar_d invert
.model invert d_inverter rise_delay=1n fall_delay=1n
abridge [az_bar_d] [az_bar] to_analog
cinject az_bar xdut.xslice.h 53f
.end
