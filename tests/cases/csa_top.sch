v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* csa_top.sch : CSA symbol placed with a pin on every net
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {csa.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -30 0 0 {name=p1 lab=IN}
C {opin.sym} 100 0 0 0 {name=p2 lab=OUT}
C {ipin.sym} -100 -10 0 0 {name=p3 lab=VREF}
C {ipin.sym} -100 10 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -100 30 0 0 {name=p5 lab=RST}
C {iopin.sym} 0 -80 3 0 {name=p6 lab=VDD}
C {iopin.sym} 0 80 1 0 {name=p7 lab=VSS}
