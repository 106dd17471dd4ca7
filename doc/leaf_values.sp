leaf values at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
v1 a 0 dc 1 ac 1
xr a 0 0 sky130_fd_pr__res_high_po_1p41 l=33.3
v2 b 0 dc 0 ac 1
xc b 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.control
op
print 1/i(v1)
ac lin 1 100k 100k
print -imag(i(v2))/(2*pi*100e3)
.endc
.end
