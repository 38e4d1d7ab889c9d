v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output inverter runs from vref; its lvt devices turn on although the regular pfet threshold exceeds 0.9 V at slow_cold} -200 -460 0 0 0.3 0.3 {}
T {the vdd-level driver holds an off output pfet at Vgs = +0.9 V, since at Vgs = 0 the lvt pfet leaks about 9 uA per bit at fast_hot} -200 -430 0 0 0.3 0.3 {}
T {output pair: pfet 38/0.35 with |Vgs| = vref, nfet 2.8/0.15 with Vgs = vdd, both about 315 ohm at tt and under 450 ohm (0.06 % of 2R) at slow_cold} -200 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=trim7}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=trim6}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=trim5}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=trim4}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=trim3}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=trim2}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=trim1}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=trim0}
C {devices/opin.sym} -400 -80 0 0 {name=p12 lab=leg7}
C {devices/opin.sym} -400 -60 0 0 {name=p13 lab=leg6}
C {devices/opin.sym} -400 -40 0 0 {name=p14 lab=leg5}
C {devices/opin.sym} -400 -20 0 0 {name=p15 lab=leg4}
C {devices/opin.sym} -400 0 0 0 {name=p16 lab=leg3}
C {devices/opin.sym} -400 20 0 0 {name=p17 lab=leg2}
C {devices/opin.sym} -400 40 0 0 {name=p18 lab=leg1}
C {devices/opin.sym} -400 60 0 0 {name=p19 lab=leg0}
T {driver: small core inverter from vdd} 0 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPD7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=trim7}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=drive7}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MND7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=drive7}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=trim7}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -200 0 0 {name=MPO7 W=38 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 -230 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l10 lab=drive7}
C {devices/lab_pin.sym} 160 -170 0 1 {name=l11 lab=leg7}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l12 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -100 0 0 {name=MNO7 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l13 lab=leg7}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l14 lab=drive7}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPD6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l18 lab=trim6}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l19 lab=drive6}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MND6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l21 lab=drive6}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l22 lab=trim6}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -200 0 0 {name=MPO6 W=38 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -230 0 1 {name=l25 lab=vref}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l26 lab=drive6}
C {devices/lab_pin.sym} 460 -170 0 1 {name=l27 lab=leg6}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l28 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -100 0 0 {name=MNO6 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l29 lab=leg6}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l30 lab=drive6}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MPD5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l34 lab=trim5}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l35 lab=drive5}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MND5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l37 lab=drive5}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l38 lab=trim5}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -200 0 0 {name=MPO5 W=38 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 -230 0 1 {name=l41 lab=vref}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l42 lab=drive5}
C {devices/lab_pin.sym} 760 -170 0 1 {name=l43 lab=leg5}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l44 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -100 0 0 {name=MNO5 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l45 lab=leg5}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l46 lab=drive5}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MPD4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l50 lab=trim4}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l51 lab=drive4}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MND4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l53 lab=drive4}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l54 lab=trim4}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -200 0 0 {name=MPO4 W=38 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -230 0 1 {name=l57 lab=vref}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l58 lab=drive4}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=l59 lab=leg4}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l60 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -100 0 0 {name=MNO4 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -130 0 1 {name=l61 lab=leg4}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l62 lab=drive4}
C {devices/lab_pin.sym} 1060 -70 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPD3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l66 lab=trim3}
C {devices/lab_pin.sym} 20 230 0 1 {name=l67 lab=drive3}
C {devices/lab_pin.sym} 20 200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MND3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l69 lab=drive3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l70 lab=trim3}
C {devices/lab_pin.sym} 20 330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 200 0 0 {name=MPO3 W=38 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 170 0 1 {name=l73 lab=vref}
C {devices/lab_pin.sym} 120 200 0 0 {name=l74 lab=drive3}
C {devices/lab_pin.sym} 160 230 0 1 {name=l75 lab=leg3}
C {devices/lab_pin.sym} 160 200 0 1 {name=l76 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 300 0 0 {name=MNO3 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 270 0 1 {name=l77 lab=leg3}
C {devices/lab_pin.sym} 120 300 0 0 {name=l78 lab=drive3}
C {devices/lab_pin.sym} 160 330 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 160 300 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l82 lab=trim2}
C {devices/lab_pin.sym} 320 230 0 1 {name=l83 lab=drive2}
C {devices/lab_pin.sym} 320 200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MND2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l85 lab=drive2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l86 lab=trim2}
C {devices/lab_pin.sym} 320 330 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 200 0 0 {name=MPO2 W=38 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 170 0 1 {name=l89 lab=vref}
C {devices/lab_pin.sym} 420 200 0 0 {name=l90 lab=drive2}
C {devices/lab_pin.sym} 460 230 0 1 {name=l91 lab=leg2}
C {devices/lab_pin.sym} 460 200 0 1 {name=l92 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 300 0 0 {name=MNO2 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 270 0 1 {name=l93 lab=leg2}
C {devices/lab_pin.sym} 420 300 0 0 {name=l94 lab=drive2}
C {devices/lab_pin.sym} 460 330 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 460 300 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l98 lab=trim1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l99 lab=drive1}
C {devices/lab_pin.sym} 620 200 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MND1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l101 lab=drive1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l102 lab=trim1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 200 0 0 {name=MPO1 W=38 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 170 0 1 {name=l105 lab=vref}
C {devices/lab_pin.sym} 720 200 0 0 {name=l106 lab=drive1}
C {devices/lab_pin.sym} 760 230 0 1 {name=l107 lab=leg1}
C {devices/lab_pin.sym} 760 200 0 1 {name=l108 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 300 0 0 {name=MNO1 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 270 0 1 {name=l109 lab=leg1}
C {devices/lab_pin.sym} 720 300 0 0 {name=l110 lab=drive1}
C {devices/lab_pin.sym} 760 330 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 760 300 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPD0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l114 lab=trim0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l115 lab=drive0}
C {devices/lab_pin.sym} 920 200 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MND0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l117 lab=drive0}
C {devices/lab_pin.sym} 880 300 0 0 {name=l118 lab=trim0}
C {devices/lab_pin.sym} 920 330 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 200 0 0 {name=MPO0 W=38 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l121 lab=vref}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l122 lab=drive0}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l123 lab=leg0}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l124 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 300 0 0 {name=MNO0 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l125 lab=leg0}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l126 lab=drive0}
C {devices/lab_pin.sym} 1060 330 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l128 lab=vss}
