ideal bridge at 100 kHz with 384 Ohm extra in the SENSE arm
.param rb=159k cref=10p cin=1p
vexc exc 0 dc 0 ac 0.1
rrefa exc refa {rb}
rsena exc sensea {rb+384}
crefa refa 0 {cref+cin}
csena sensea 0 {cref*1.01+cin}
rrefb exc refb {rb}
rsenb exc senseb {rb+384}
crefb refb 0 {cref+cin}
csenb senseb 0 {cref*0.99+cin}
.control
set noaskquit
ac lin 1 100k 100k
let w = 2*pi*1e5
let xt = w*159e3*11e-12
let xr = w*159e3*10e-12
let vp = v(sensea)-v(refa)
let vm = v(senseb)-v(refb)
let odd = (vp-vm)/2
let g = j(xt)/((1+j(xt))*(1+j(xt)))
let plan = -0.01*0.1*g
let corr = -0.01*0.1*g*xr/xt
let proj_plan_p = 100*(real(vp*conj(plan))/(mag(plan)*mag(plan))-1)
let proj_plan_m = 100*(real(-vm*conj(plan))/(mag(plan)*mag(plan))-1)
let proj_corr_p = 100*(real(vp*conj(corr))/(mag(corr)*mag(corr))-1)
let proj_corr_m = 100*(real(-vm*conj(corr))/(mag(corr)*mag(corr))-1)
let step = 180/pi*cph(vp/vm)
print mag(vp) mag(vm) mag(odd) mag(plan) mag(corr)
print proj_plan_p proj_plan_m proj_corr_p proj_corr_m step
let ratio = mag(plan)/mag(odd)
let rcorr = mag(corr)/mag(odd)
print ratio rcorr
.endc
.end
