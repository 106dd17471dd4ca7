PMOS pair gain against DC input offset, tt 27 C, tail 2u, RL 197k, bulk src
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1
.param vcm=0.5 itail=2u rl=197k
vdd vdd 0 3.3
* offset 0 mV
vp0 gp0 0 dc {vcm+0e-3/2} ac 0.5
vn0 gn0 0 dc {vcm-0e-3/2} ac -0.5
it0 vdd s0 dc {itail}
xp0 dn0 gp0 s0 s0 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
xn0 dp0 gn0 s0 s0 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
rp0 dp0 0 {rl}
rn0 dn0 0 {rl}
* offset 35 mV
vp35 gp35 0 dc {vcm+35e-3/2} ac 0.5
vn35 gn35 0 dc {vcm-35e-3/2} ac -0.5
it35 vdd s35 dc {itail}
xp35 dn35 gp35 s35 s35 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
xn35 dp35 gn35 s35 s35 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
rp35 dp35 0 {rl}
rn35 dn35 0 {rl}
* offset 50 mV
vp50 gp50 0 dc {vcm+50e-3/2} ac 0.5
vn50 gn50 0 dc {vcm-50e-3/2} ac -0.5
it50 vdd s50 dc {itail}
xp50 dn50 gp50 s50 s50 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
xn50 dp50 gn50 s50 s50 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
rp50 dp50 0 {rl}
rn50 dn50 0 {rl}
* offset 70 mV
vp70 gp70 0 dc {vcm+70e-3/2} ac 0.5
vn70 gn70 0 dc {vcm-70e-3/2} ac -0.5
it70 vdd s70 dc {itail}
xp70 dn70 gp70 s70 s70 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
xn70 dp70 gn70 s70 s70 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
rp70 dp70 0 {rl}
rn70 dn70 0 {rl}
.control
set noaskquit
op
print @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[gm] @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[vth] v(s0) v(dp0)
let gmid = @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[gm]/abs(@m.xp0.msky130_fd_pr__pfet_g5v0d10v5[id])
let n_eff = 1/(gmid*boltz*(273.15+27)/echarge)
print gmid n_eff
ac lin 1 100k 100k
let a0 = mag(v(dp0)-v(dn0))
let a35 = mag(v(dp35)-v(dn35))
let a50 = mag(v(dp50)-v(dn50))
let a70 = mag(v(dp70)-v(dn70))
let fall35 = 100*(1-a35/a0)
let fall50 = 100*(1-a50/a0)
let fall70 = 100*(1-a70/a0)
print a0 a35 a50 a70
print fall35 fall50 fall70
.endc
.end
