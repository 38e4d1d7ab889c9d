v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=cmp}
T {outa falls first when inp > inn, which sets cmp} -600 -500 0 0 0.3 0.3 {}
T {input pair 8/1.5: more area draws more channel charge from the 20 pF on inp, and the inn side recovers through 100 ohm, so kickback sets a systematic offset} -200 260 0 0 0.25 0.25 {}
T {tail} -200 460 0 0 0.25 0.25 {}
T {regenerative latch} -200 -60 0 0 0.25 0.25 {}
T {precharge while clk is low} 500 -360 0 0 0.25 0.25 {}
T {equal inverter loads on outa and outb, so the held state of the nor latch cannot unbalance the next decision} 1000 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MINP W=8 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 1 {name=l1 lab=xa}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MINN W=8 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l5 lab=xb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 500 0 0 {name=MTAIL W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 170 470 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 130 500 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 170 530 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 170 500 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MLNA W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=outa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=outb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=xa}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MLNB W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 lab=outb}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 lab=outa}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 lab=xb}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MLPA W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l22 lab=outb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l23 lab=outa}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MLPB W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l26 lab=outa}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l27 lab=outb}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MRA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l31 lab=outa}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MRB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l35 lab=outb}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MRXA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l39 lab=xa}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MRXB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l43 lab=xb}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MIAP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l200 lab=set}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l201 lab=outa}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MIAN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l204 lab=set}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l205 lab=outa}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MIBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l208 lab=reset}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l209 lab=outb}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l211 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MIBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l212 lab=reset}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l213 lab=outb}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -350 0 0 {name=MSA1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l216 lab=sa}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l217 lab=reset}
C {devices/lab_pin.sym} 1520 -380 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -250 0 0 {name=MSA2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=l220 lab=cmp}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l221 lab=cmpb}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l222 lab=sa}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l223 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MSA3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l224 lab=cmp}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l225 lab=reset}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MSA4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l228 lab=cmp}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l229 lab=cmpb}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MSB1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l232 lab=sb}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l233 lab=set}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l235 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MSB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l236 lab=cmpb}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l237 lab=cmp}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l238 lab=sb}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=MSB3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l240 lab=cmpb}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l241 lab=set}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 350 0 0 {name=MSB4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 320 0 1 {name=l244 lab=cmpb}
C {devices/lab_pin.sym} 1680 350 0 0 {name=l245 lab=cmp}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1720 350 0 1 {name=l247 lab=vss}
T {wire loads} -600 700 0 0 0.25 0.25 {}
C {devices/capa.sym} -600 800 0 0 {name=Cw_clk m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -600 770 0 0 {name=l77 lab=clk}
C {devices/lab_pin.sym} -600 830 0 0 {name=l78 lab=vss}
C {devices/capa.sym} -500 800 0 0 {name=Cw_inp m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -500 770 0 0 {name=l79 lab=inp}
C {devices/lab_pin.sym} -500 830 0 0 {name=l80 lab=vss}
C {devices/capa.sym} -400 800 0 0 {name=Cw_inn m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -400 770 0 0 {name=l81 lab=inn}
C {devices/lab_pin.sym} -400 830 0 0 {name=l82 lab=vss}
C {devices/capa.sym} -300 800 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -300 770 0 0 {name=l83 lab=tail}
C {devices/lab_pin.sym} -300 830 0 0 {name=l84 lab=vss}
C {devices/capa.sym} -200 800 0 0 {name=Cw_xa m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -200 770 0 0 {name=l85 lab=xa}
C {devices/lab_pin.sym} -200 830 0 0 {name=l86 lab=vss}
C {devices/capa.sym} -100 800 0 0 {name=Cw_xb m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -100 770 0 0 {name=l87 lab=xb}
C {devices/lab_pin.sym} -100 830 0 0 {name=l88 lab=vss}
C {devices/capa.sym} 0 800 0 0 {name=Cw_outa m=1 value=7f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 770 0 0 {name=l89 lab=outa}
C {devices/lab_pin.sym} 0 830 0 0 {name=l90 lab=vss}
C {devices/capa.sym} 100 800 0 0 {name=Cw_outb m=1 value=7f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 100 770 0 0 {name=l91 lab=outb}
C {devices/lab_pin.sym} 100 830 0 0 {name=l92 lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=Cw_cmp m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 200 770 0 0 {name=l93 lab=cmp}
C {devices/lab_pin.sym} 200 830 0 0 {name=l94 lab=vss}
C {devices/capa.sym} 300 800 0 0 {name=Cw_cmpb m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 770 0 0 {name=l95 lab=cmpb}
C {devices/lab_pin.sym} 300 830 0 0 {name=l96 lab=vss}
C {devices/capa.sym} 600 800 0 0 {name=Cw_set m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 600 770 0 0 {name=l101 lab=set}
C {devices/lab_pin.sym} 600 830 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 700 800 0 0 {name=Cw_reset m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 700 770 0 0 {name=l103 lab=reset}
C {devices/lab_pin.sym} 700 830 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 400 800 0 0 {name=Cw_sa m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 400 770 0 0 {name=l97 lab=sa}
C {devices/lab_pin.sym} 400 830 0 0 {name=l98 lab=vss}
C {devices/capa.sym} 500 800 0 0 {name=Cw_sb m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 770 0 0 {name=l99 lab=sb}
C {devices/lab_pin.sym} 500 830 0 0 {name=l100 lab=vss}
