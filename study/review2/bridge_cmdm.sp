ideal bridge at 100 kHz, input capacitance 0.5 pF common mode and 1 pF differential mode a side
.param rb=159k cref=10p cg=0.5p cx=0.25p
vexc exc 0 dc 0 ac 0.1
rrefa exc refa {rb}
rsena exc sensea {rb}
crefa refa 0 {cref+cg}
csena sensea 0 {cref*1.01+cg}
cxa sensea refa {cx}
rrefb exc refb {rb}
rsenb exc senseb {rb}
crefb refb 0 {cref+cg}
csenb senseb 0 {cref*0.99+cg}
cxb senseb refb {cx}
.control
set noaskquit
ac lin 1 100k 100k
let w = 2*pi*1e5
let xr = w*159e3*10e-12
let xcm = w*159e3*10.5e-12
let xdm = w*159e3*11e-12
let odd = ((v(sensea)-v(refa))-(v(senseb)-v(refb)))/2
let split = -0.01*0.1*j(xr)/((1+j(xcm))*(1+j(xdm)))
let onedm = -0.01*0.1*j(xr)/((1+j(xdm))*(1+j(xdm)))
let err_split = 100*(real(odd*conj(split))/(mag(split)^2)-1)
let err_onedm = 100*(real(odd*conj(onedm))/(mag(onedm)^2)-1)
print mag(odd) mag(split) mag(onedm) err_split err_onedm
.endc
.end
