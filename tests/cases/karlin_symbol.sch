v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -120 0 -100 {lab=net_vdd}
N 0 100 0 120 {lab=net_vss}
N -140 -40 -120 -40 {lab=net_inp}
N -140 -20 -120 -20 {lab=net_inn}
N -140 20 -120 20 {lab=net_iref}
N -140 40 -120 40 {lab=net_range}
N -140 60 -120 60 {lab=net_sleep}
N 120 -20 140 -20 {lab=net_corp}
N 120 20 140 20 {lab=net_corn}
C {cells/karlin.sym} 0 0 0 0 {name=x1}
C {devices/iopin.sym} 0 -120 3 0 {name=p1 lab=net_vdd}
C {devices/iopin.sym} 0 120 1 0 {name=p2 lab=net_vss}
C {devices/ipin.sym} -140 -40 0 0 {name=p3 lab=net_inp}
C {devices/ipin.sym} -140 -20 0 0 {name=p4 lab=net_inn}
C {devices/ipin.sym} -140 20 0 0 {name=p5 lab=net_iref}
C {devices/ipin.sym} -140 40 0 0 {name=p6 lab=net_range}
C {devices/ipin.sym} -140 60 0 0 {name=p9 lab=net_sleep}
C {devices/opin.sym} 140 -20 0 0 {name=p7 lab=net_corp}
C {devices/opin.sym} 140 20 0 0 {name=p8 lab=net_corn}
