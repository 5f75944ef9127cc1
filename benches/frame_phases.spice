* supply, three auto-zero passes once the bias has settled, and one frame window 250 us later, when the sequencer
* would have run its other passes and the trim (empty, auto-zero, gap, reset ending at 778 us, track falling at
* 775 us), from bench sources with real edges; trim code 16 and an idle comparator
.include ../cells/core.spice
.include ../cells/channel.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vrst rst_src 0 pwl(0 0 10u {vdd} 502u {vdd} 502.005u 0 506u 0 506.005u {vdd} 508u {vdd} 508.005u 0
+ 512u 0 512.005u {vdd} 514u {vdd} 514.005u 0 518u 0 518.005u {vdd} 770u {vdd} 770.005u 0
+ 775u 0 775.005u {vdd} 778u {vdd} 778.005u 0)
vaz az_src 0 pwl(0 0 502u 0 502.005u {vdd} 506u {vdd} 506.005u 0 508u 0 508.005u {vdd} 512u {vdd} 512.005u 0
+ 514u 0 514.005u {vdd} 518u {vdd} 518.005u 0 770u 0 770.005u {vdd} 774u {vdd} 774.005u 0)
vtrack track_src 0 pwl(0 0 10u {vdd} 775u {vdd} 775.005u 0)
rrst rst_src rst 1k
raz az_src az 1k
rhold az_src hold 1k
rtrack track_src track 1k
crst rst 0 20f
caz az 0 20f
chold hold 0 20f
ctrack track 0 20f

vcode4 d4 0 pwl(0 0 10u {vdd})
vlow low 0 0

cpd pd 0 2p
idark pd 0 1f

xdut vdd 0 pd out az hold rst track low low low low low d4 q channel
cload out 0 10p
cq q 0 5f
