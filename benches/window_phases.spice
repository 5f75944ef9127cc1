* phases from bench sources, as the logic would give them on a 1 MHz clock: six priming passes (empty, then
* four cycles of auto-zero) while the buffers settle, a frame window at 300 us and the measured one at 400 us
vaz az_src 0 pwl(0u 0 10u 0 62u 0 62.002u {vdd} 66u {vdd} 66.002u 0 92u 0 92.002u {vdd} 96u {vdd} 96.002u 0
+ 122u 0 122.002u {vdd} 126u {vdd} 126.002u 0 152u 0 152.002u {vdd} 156u {vdd} 156.002u 0 182u 0 182.002u {vdd}
+ 186u {vdd} 186.002u 0 212u 0 212.002u {vdd} 216u {vdd} 216.002u 0 303u 0 303.002u {vdd} 307u {vdd} 307.002u 0
+ 403u 0 403.002u {vdd} 407u {vdd} 407.002u 0)
vrst rst_src 0 pwl(0u 0 10u {vdd} 62u {vdd} 62.002u 0 66u 0 66.002u {vdd} 92u {vdd} 92.002u 0 96u 0 96.002u {vdd}
+ 122u {vdd} 122.002u 0 126u 0 126.002u {vdd} 152u {vdd} 152.002u 0 156u 0 156.002u {vdd} 182u {vdd} 182.002u 0
+ 186u 0 186.002u {vdd} 212u {vdd} 212.002u 0 216u 0 216.002u {vdd} 303u {vdd} 303.002u 0 308u 0 308.002u {vdd}
+ 310u {vdd} 310.002u 0 400u 0 400.002u {vdd} 403u {vdd} 403.002u 0 408u 0 408.002u {vdd} 410u {vdd} 410.002u 0)
vtrack track_src 0 pwl(0u 0 10u {vdd} 308u {vdd} 308.002u 0 400u 0 400.002u {vdd} 408u {vdd} 408.002u 0)
* the logic's output resistance and wiring
raz az_src az 1k
rhold az_src hold 1k
rrst rst_src rst 1k
rtrack track_src track 1k
caz az 0 20f
chold hold 0 20f
crst rst 0 20f
ctrack track 0 20f
