degenerated PMOS pair gain against DC input offset, tt 27 C, tail 2u, Rdeg 197k, RL 591k
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1
.param vcm=0.5 itail=2u rl=591k rdeg=197k
vdd vdd 0 3.3
vp0 gp0 0 dc {vcm+0e-3/2} ac 0.5
vn0 gn0 0 dc {vcm-0e-3/2} ac -0.5
ita0 vdd sa0 dc {itail/2}
itb0 vdd sb0 dc {itail/2}
rs0 sa0 sb0 {rdeg}
xp0 dn0 gp0 sa0 sa0 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
xn0 dp0 gn0 sb0 sb0 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
rp0 dp0 0 {rl}
rn0 dn0 0 {rl}
vp35 gp35 0 dc {vcm+35e-3/2} ac 0.5
vn35 gn35 0 dc {vcm-35e-3/2} ac -0.5
ita35 vdd sa35 dc {itail/2}
itb35 vdd sb35 dc {itail/2}
rs35 sa35 sb35 {rdeg}
xp35 dn35 gp35 sa35 sa35 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
xn35 dp35 gn35 sb35 sb35 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
rp35 dp35 0 {rl}
rn35 dn35 0 {rl}
vp50 gp50 0 dc {vcm+50e-3/2} ac 0.5
vn50 gn50 0 dc {vcm-50e-3/2} ac -0.5
ita50 vdd sa50 dc {itail/2}
itb50 vdd sb50 dc {itail/2}
rs50 sa50 sb50 {rdeg}
xp50 dn50 gp50 sa50 sa50 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
xn50 dp50 gn50 sb50 sb50 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1
rp50 dp50 0 {rl}
rn50 dn50 0 {rl}
.control
set noaskquit
op
print v(dp0) v(sa0)
ac lin 1 100k 100k
let a0 = mag(v(dp0)-v(dn0))
let a35 = mag(v(dp35)-v(dn35))
let a50 = mag(v(dp50)-v(dn50))
let fall35 = 100*(1-a35/a0)
let fall50 = 100*(1-a50/a0)
print a0 fall35 fall50
.endc
.end
