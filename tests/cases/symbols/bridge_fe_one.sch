v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bridge_fe.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -20 0 0 {name=p1 lab=pin_EXC}
C {iopin.sym} -100 20 2 0 {name=p2 lab=pin_SENSE}
C {opin.sym} 100 -20 0 0 {name=p3 lab=pin_OUTP}
C {opin.sym} 100 20 0 0 {name=p4 lab=pin_OUTN}
C {iopin.sym} 0 -80 3 0 {name=p5 lab=pin_VDD}
C {iopin.sym} 0 80 1 0 {name=p6 lab=pin_VSS}
