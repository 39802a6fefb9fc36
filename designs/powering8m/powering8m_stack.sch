v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {powering8m output stack} -300 -380 0 0 0.5 0.5 {}
T {MB1 and MB2 tie the isolated p-well of MN2 (bw) to the lower of x and out} -300 250 0 0 0.3 0.3 {}
N 20 -210 20 -170 {lab=y}
N 20 -110 20 -50 {lab=out}
N 20 10 20 50 {lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MP1 l=0.5u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MP2 l=0.5u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MN2 l=0.6u w=72u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1 l=0.6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -20 0 0 {name=MB1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=MB2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 120 0 0 {name=KX l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -240 0 0 {name=KY l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 20 -240 0 1 {name=l2 sig_type=std_logic lab=vddh}
C {lab_pin.sym} -20 -240 0 0 {name=l3 sig_type=std_logic lab=mp1_gate}
C {lab_pin.sym} 20 -140 0 1 {name=l4 sig_type=std_logic lab=vddh}
C {lab_pin.sym} -20 -140 0 0 {name=l5 sig_type=std_logic lab=vddm}
C {lab_pin.sym} 20 -80 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -20 0 0 {name=l7 sig_type=std_logic lab=vddm}
C {lab_pin.sym} 20 -20 0 1 {name=l8 sig_type=std_logic lab=bw}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 80 0 0 {name=l10 sig_type=std_logic lab=mn1_gate}
C {lab_pin.sym} 20 80 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 110 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -190 0 1 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 260 -50 0 1 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 -20 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 260 10 0 1 {name=l16 sig_type=std_logic lab=bw}
C {lab_pin.sym} 260 -20 0 1 {name=l17 sig_type=std_logic lab=bw}
C {lab_pin.sym} 420 -50 0 1 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -20 0 0 {name=l19 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 10 0 1 {name=l20 sig_type=std_logic lab=bw}
C {lab_pin.sym} 420 -20 0 1 {name=l21 sig_type=std_logic lab=bw}
C {lab_pin.sym} 260 90 0 1 {name=l22 sig_type=std_logic lab=vddm}
C {lab_pin.sym} 220 120 0 0 {name=l23 sig_type=std_logic lab=kx_gate}
C {lab_pin.sym} 260 120 0 1 {name=l24 sig_type=std_logic lab=vddm}
C {lab_pin.sym} 260 150 0 1 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 -270 0 1 {name=l26 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 -240 0 0 {name=l27 sig_type=std_logic lab=ky_gate}
C {lab_pin.sym} 260 -240 0 1 {name=l28 sig_type=std_logic lab=vddm}
C {lab_pin.sym} 260 -210 0 1 {name=l29 sig_type=std_logic lab=vddm}
C {iopin.sym} -260 -320 0 1 {name=p1 lab=out}
C {iopin.sym} -260 -300 0 1 {name=p2 lab=vddh}
C {iopin.sym} -260 -280 0 1 {name=p3 lab=vddm}
C {iopin.sym} -260 -260 0 1 {name=p4 lab=vss}
C {iopin.sym} -260 -240 0 1 {name=p5 lab=x}
C {iopin.sym} -260 -220 0 1 {name=p6 lab=y}
C {ipin.sym} -260 -200 0 0 {name=p7 lab=mp1_gate}
C {ipin.sym} -260 -180 0 0 {name=p8 lab=mn1_gate}
C {ipin.sym} -260 -160 0 0 {name=p9 lab=kx_gate}
C {ipin.sym} -260 -140 0 0 {name=p10 lab=ky_gate}
