v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=cal}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=inp}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=armp}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=armn}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=nodep}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=noden}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=trackp}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=trackn}
T {series switches, identical: 20 fingers of 0.5/0.3 each, under 500 ohm at slow_cold up to 0.33 V} -200 -120 0 0 0.25 0.25 {}
T {replicas are one finger of the same 0.5/0.3, so 20 times the switch resistance sits in series with R2} -200 200 0 0 0.25 0.25 {}
T {cross-coupled nor pair: each switch gate rises only after the other has fallen} 1000 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSP W=10 L=0.3 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=armp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSC W=10 L=0.3 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=inn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=gc}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=armp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSN W=10 L=0.3 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=inn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=armn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRP W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=nodep}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=trackp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MRN W=0.5 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l17 lab=noden}
C {devices/lab_pin.sym} 280 300 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 320 330 0 1 {name=l19 lab=trackn}
C {devices/lab_pin.sym} 320 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l21 lab=calb}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l22 lab=cal}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l25 lab=calb}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l26 lab=cal}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -350 0 0 {name=MAP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=l29 lab=na}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l30 lab=cal}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -250 0 0 {name=MAP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l33 lab=gp}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l34 lab=gc}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l35 lab=na}
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MAN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l37 lab=gp}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l38 lab=cal}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MAN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l41 lab=gp}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l42 lab=gc}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l45 lab=nb}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l46 lab=calb}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l49 lab=gc}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l50 lab=gp}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l51 lab=nb}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MBN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l53 lab=gc}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l54 lab=calb}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MBN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l57 lab=gc}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l58 lab=gp}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l60 lab=vss}
