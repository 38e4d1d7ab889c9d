v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -360 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -900 -340 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -900 -320 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -900 -300 0 0 {name=p6 lab=cmp}
T {input filters} -900 140 0 0 0.25 0.25 {}
T {300 k into 0.8 pF on each side. the pair kicks both gates down by about 75 mV when the tail turns on, and the kick stays equal because the source impedances outside (20 pF on inp, 100 ohm on inn) are small beside 300 k} -900 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -800 300 0 0 {name=RFP L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -800 270 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} -800 330 0 1 {name=l2 lab=gp}
C {devices/lab_pin.sym} -820 300 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 300 0 0 {name=RFN L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 270 0 1 {name=l4 lab=inn}
C {devices/lab_pin.sym} -600 330 0 1 {name=l5 lab=gn}
C {devices/lab_pin.sym} -620 300 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 500 0 0 {name=CFP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -800 470 0 1 {name=l7 lab=gp}
C {devices/lab_pin.sym} -800 530 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 500 0 0 {name=CFN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -600 470 0 1 {name=l9 lab=gn}
C {devices/lab_pin.sym} -600 530 0 1 {name=l10 lab=vss}
T {input pair} -200 210 0 0 0.25 0.25 {}
T {two parallel 10/4 fingers a side, drawn as a common-centroid quad: gate area sets the offset, and the small tail current keeps the pair in weak inversion} -200 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MINP1 W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=xa}
C {devices/lab_pin.sym} -20 300 0 0 {name=l12 lab=gp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 20 300 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MINN1 W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l15 lab=xb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l16 lab=gn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 320 300 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=MINP2 W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 270 0 1 {name=l135 lab=xa}
C {devices/lab_pin.sym} 80 300 0 0 {name=l136 lab=gp}
C {devices/lab_pin.sym} 120 330 0 1 {name=l137 lab=tail}
C {devices/lab_pin.sym} 120 300 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MINN2 W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l139 lab=xb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l140 lab=gn}
C {devices/lab_pin.sym} 420 330 0 1 {name=l141 lab=tail}
C {devices/lab_pin.sym} 420 300 0 1 {name=l142 lab=vss}
T {tail} -200 440 0 0 0.25 0.25 {}
T {0.5/20: a long channel keeps the tail current small, for integration gain and a small tail step} -200 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 520 0 0 {name=MTAIL W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 170 490 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 130 520 0 0 {name=l20 lab=clk}
C {devices/lab_pin.sym} 170 550 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 170 520 0 1 {name=l22 lab=vss}
T {regenerative latch} -200 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MLNA W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l23 lab=outa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l24 lab=outb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l25 lab=xa}
C {devices/lab_pin.sym} 20 100 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MLNB W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 70 0 1 {name=l27 lab=outb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l28 lab=outa}
C {devices/lab_pin.sym} 320 130 0 1 {name=l29 lab=xb}
C {devices/lab_pin.sym} 320 100 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MLPA W=3 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l31 lab=outa}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l32 lab=outb}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MLPB W=3 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l35 lab=outb}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l36 lab=outa}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l38 lab=vdd}
T {3/1 and 3/1: their offset is divided by the gain of the integration phase} -200 -30 0 0 0.2 0.2 {}
T {precharge while clk is low} 500 -400 0 0 0.25 0.25 {}
T {L=0.5 keeps leakage at fast_hot small while evaluating} 500 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MRA W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l39 lab=outa}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l40 lab=clk}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MRB W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l43 lab=outb}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l44 lab=clk}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MRXA W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l47 lab=xa}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l48 lab=clk}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MRXB W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l51 lab=xb}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l52 lab=clk}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l54 lab=vdd}
T {output buffers and nor latch} 1000 -460 0 0 0.25 0.25 {}
T {equal inverter loads on outa and outb, so the held state of the nor latch cannot unbalance the next decision} 1000 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MIAP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l55 lab=set}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l56 lab=outa}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MIAN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l59 lab=set}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l60 lab=outa}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MIBP W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l63 lab=reset}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l64 lab=outb}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MIBN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l67 lab=reset}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l68 lab=outb}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -350 0 0 {name=MSA1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l71 lab=sa}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l72 lab=reset}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MSA2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l75 lab=cmp}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l76 lab=cmpb}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l77 lab=sa}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MSA3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l79 lab=cmp}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l80 lab=reset}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MSA4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l83 lab=cmp}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l84 lab=cmpb}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MSB1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l87 lab=sb}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l88 lab=set}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MSB2 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l91 lab=cmpb}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l92 lab=cmp}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l93 lab=sb}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MSB3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l95 lab=cmpb}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l96 lab=set}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=MSB4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l99 lab=cmpb}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l100 lab=cmp}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l102 lab=vss}
T {outa falls first when inp is above inn, which sets cmp} 1000 500 0 0 0.25 0.25 {}
