v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Colpitts VCO core pair. Layout dummies sit on vss and are not drawn.} -260 -180 0 0 0.3 0.3 {}
N -180 -80 -180 -30 {lab=da}
N -180 30 -180 80 {lab=sa}
N -260 0 -220 0 {lab=ga}
N -180 0 0 0 {lab=vss}
N 0 0 180 0 {lab=vss}
N 0 0 0 100 {lab=vss}
N 180 -80 180 -30 {lab=db}
N 180 30 180 80 {lab=sb}
N 220 0 260 0 {lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MA
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=MB
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {iopin.sym} -180 -80 3 0 {name=p1 lab=da}
C {iopin.sym} 180 -80 3 0 {name=p2 lab=db}
C {ipin.sym} -260 0 0 0 {name=p3 lab=ga}
C {ipin.sym} 260 0 0 1 {name=p4 lab=gb}
C {iopin.sym} -180 80 1 0 {name=p5 lab=sa}
C {iopin.sym} 180 80 1 0 {name=p6 lab=sb}
C {iopin.sym} 0 100 1 0 {name=p7 lab=vss}
