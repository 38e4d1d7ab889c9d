v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, 0.1 uA a branch} -1240 -1000 0 0 0.4 0.4 {}
T {vbp unit: 8/4 over 32/1 self-cascode at 0.1 uA
vbn unit: 2/8 at 0.1 uA} -1240 -940 0 0 0.25 0.25 {}
T {K = 8, two 390 um res_high_po in series
(about 0.86 MOhm) set 0.1 uA} -700 -160 0 0 0.2 0.2 {}
T {disable: vbp to vdd and vbn to vss,
so every mirror in the OTA is off} -1000 160 0 0 0.2 0.2 {}
T {start-up kick: s is pulled up until ready,
so the leg draws nothing in operation} -200 160 0 0 0.2 0.2 {}
T {current detector: c falls once the half-unit sink (two 2/8\nin series) outweighs the quarter-unit copy MC1; MC7 presets\nc high while disabled, and in a supply ramp the well\njunction of MC1 holds it high} 300 -900 0 0 0.2 0.2 {}
T {supply detector: trips at vdd = V(v1) + |Vgs| of MD1,
1.21 to 1.56 V over the corners; MD4 keeps the second
sink on until the trip, meant as hysteresis} 700 -900 0 0 0.2 0.2 {}
T {flag = en and both current flags and supply (NOR of the low-true flags)} 700 -160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1200 -860 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -830 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -800 0 0 {name=p3 lab=en}
C {devices/opin.sym} -1200 -770 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -1200 -740 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -1200 -710 0 0 {name=p6 lab=ready}
C {sky130_fd_pr/pfet_01v8.sym} -900 -600 0 0 {name=MP1A W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -880 -570 0 1 {name=l1 lab=y1}
C {devices/lab_pin.sym} -920 -600 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -880 -630 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -880 -600 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -900 -500 0 0 {name=MP1B W=32 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -880 -470 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} -920 -500 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} -880 -530 0 1 {name=l7 lab=y1}
C {devices/lab_pin.sym} -880 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=MP2A W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l9 lab=y2}
C {devices/lab_pin.sym} -620 -600 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} -580 -630 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=MP2B W=32 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 -470 0 1 {name=l13 lab=vbn}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} -580 -530 0 1 {name=l15 lab=y2}
C {devices/lab_pin.sym} -580 -500 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1200 1200 0 0 {name=MN2A W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1180 1170 0 1 {name=l500 lab=vbp}
C {devices/lab_pin.sym} -1220 1200 0 0 {name=l501 lab=vbn}
C {devices/lab_pin.sym} -1180 1230 0 1 {name=l502 lab=rs}
C {devices/lab_pin.sym} -1180 1200 0 1 {name=l503 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 1200 0 0 {name=MN2B W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 1170 0 1 {name=l504 lab=vbp}
C {devices/lab_pin.sym} -1020 1200 0 0 {name=l505 lab=vbn}
C {devices/lab_pin.sym} -980 1230 0 1 {name=l506 lab=rs}
C {devices/lab_pin.sym} -980 1200 0 1 {name=l507 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 1200 0 0 {name=MN2C W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 1170 0 1 {name=l508 lab=vbp}
C {devices/lab_pin.sym} -820 1200 0 0 {name=l509 lab=vbn}
C {devices/lab_pin.sym} -780 1230 0 1 {name=l510 lab=rs}
C {devices/lab_pin.sym} -780 1200 0 1 {name=l511 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -600 1200 0 0 {name=MN2D W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 1170 0 1 {name=l512 lab=vbp}
C {devices/lab_pin.sym} -620 1200 0 0 {name=l513 lab=vbn}
C {devices/lab_pin.sym} -580 1230 0 1 {name=l514 lab=rs}
C {devices/lab_pin.sym} -580 1200 0 1 {name=l515 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 1200 0 0 {name=MN2E W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 1170 0 1 {name=l516 lab=vbp}
C {devices/lab_pin.sym} -420 1200 0 0 {name=l517 lab=vbn}
C {devices/lab_pin.sym} -380 1230 0 1 {name=l518 lab=rs}
C {devices/lab_pin.sym} -380 1200 0 1 {name=l519 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 1200 0 0 {name=MN2F W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 1170 0 1 {name=l520 lab=vbp}
C {devices/lab_pin.sym} -220 1200 0 0 {name=l521 lab=vbn}
C {devices/lab_pin.sym} -180 1230 0 1 {name=l522 lab=rs}
C {devices/lab_pin.sym} -180 1200 0 1 {name=l523 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN2G W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l524 lab=vbp}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l525 lab=vbn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l526 lab=rs}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l527 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MN2H W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l528 lab=vbp}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l529 lab=vbn}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l530 lab=rs}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l531 lab=vss}
T {MN2: eight 2/8 units, each its own mismatch draw, drawn around MN1 in a 3 x 3 array} -1240 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -300 0 0 {name=MN1 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l21 lab=vbn}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -180 0 0 {name=R1 L=390 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -880 -210 0 1 {name=l25 lab=rs}
C {devices/lab_pin.sym} -880 -150 0 1 {name=l26 lab=rm}
C {devices/lab_pin.sym} -900 -180 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} -880 -80 0 0 {name=R2 L=390 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -880 -110 0 1 {name=l28 lab=rm}
C {devices/lab_pin.sym} -880 -50 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} -900 -80 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 100 0 0 {name=MEP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 130 0 1 {name=l31 lab=enb}
C {devices/lab_pin.sym} -1020 100 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} -980 70 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -980 100 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 200 0 0 {name=MEN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 170 0 1 {name=l35 lab=enb}
C {devices/lab_pin.sym} -1020 200 0 0 {name=l36 lab=en}
C {devices/lab_pin.sym} -980 230 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} -980 200 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 100 0 0 {name=MOFFP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 130 0 1 {name=l39 lab=vbp}
C {devices/lab_pin.sym} -820 100 0 0 {name=l40 lab=en}
C {devices/lab_pin.sym} -780 70 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -780 100 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 200 0 0 {name=MOFFN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 170 0 1 {name=l43 lab=vbn}
C {devices/lab_pin.sym} -820 200 0 0 {name=l44 lab=enb}
C {devices/lab_pin.sym} -780 230 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} -780 200 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=MSU1 W=0.5 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l47 lab=s1}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MSU2 W=0.5 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 30 0 1 {name=l51 lab=s}
C {devices/lab_pin.sym} -220 0 0 0 {name=l52 lab=ready}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l53 lab=s1}
C {devices/lab_pin.sym} -180 0 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=MSU3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 170 0 1 {name=l55 lab=s}
C {devices/lab_pin.sym} -220 200 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} -180 230 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} -180 200 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSU4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l59 lab=s}
C {devices/lab_pin.sym} -20 200 0 0 {name=l60 lab=enb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MSU5 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l64 lab=s}
C {devices/lab_pin.sym} 220 230 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MC1 W=8 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l67 lab=c}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -560 0 0 {name=MC2 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l71 lab=c}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l72 lab=vbn}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l73 lab=k1}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=MC3 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l75 lab=k1}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l76 lab=vbn}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MV1 W=8 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l87 lab=v1}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l88 lab=vbp}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -560 0 0 {name=MV2 W=2 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l91 lab=v1}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l92 lab=v1}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MD1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l95 lab=d}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l96 lab=v1}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=MD2 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l99 lab=d}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l100 lab=vbn}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -560 0 0 {name=MD4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l103 lab=d}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l104 lab=db}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l105 lab=h}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -460 0 0 {name=MD3 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -490 0 1 {name=l107 lab=h}
C {devices/lab_pin.sym} 1080 -460 0 0 {name=l108 lab=vbn}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MI1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l111 lab=ab}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l112 lab=a}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MI2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l115 lab=ab}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l116 lab=a}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MI3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l119 lab=db}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l120 lab=d}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MI4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l123 lab=db}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l124 lab=d}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MR1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l127 lab=r1}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l128 lab=c}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MR2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l131 lab=r2}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l132 lab=db}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l133 lab=r1}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MR3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l135 lab=flag}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l136 lab=enb}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l137 lab=r3}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MR4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l139 lab=flag}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l140 lab=c}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MR5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l143 lab=flag}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l144 lab=db}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MR6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l147 lab=flag}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l148 lab=enb}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MC7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l156 lab=en}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l157 lab=c}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=MA1 W=8 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l170 lab=a}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l171 lab=vbp}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l173 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -860 0 0 {name=MA2 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -890 0 1 {name=l174 lab=a}
C {devices/lab_pin.sym} 80 -860 0 0 {name=l175 lab=vbn}
C {devices/lab_pin.sym} 120 -830 0 1 {name=l176 lab=q1}
C {devices/lab_pin.sym} 120 -860 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -760 0 0 {name=MA3 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -790 0 1 {name=l178 lab=q1}
C {devices/lab_pin.sym} 80 -760 0 0 {name=l179 lab=vbn}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l180 lab=q2}
C {devices/lab_pin.sym} 120 -760 0 1 {name=l181 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -660 0 0 {name=MA4 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -690 0 1 {name=l182 lab=q2}
C {devices/lab_pin.sym} 80 -660 0 0 {name=l183 lab=vbn}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l184 lab=q3}
C {devices/lab_pin.sym} 120 -660 0 1 {name=l185 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -560 0 0 {name=MA5 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l186 lab=q3}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l187 lab=vbn}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l189 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MR7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l190 lab=r3}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l191 lab=ab}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l192 lab=r2}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l193 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MR8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l194 lab=flag}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l195 lab=ab}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l197 lab=vss}
T {second current detector of the opposite sense: a rises once the half-unit
copy MA1 outweighs the quarter-unit sink. Leakage at 85 C can pull c low
and junction coupling in a fast ramp can pull a high, but never both} 60 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1000 0 0 {name=MA6 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l198 lab=a}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l199 lab=enb}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l320 lab=vss}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l321 lab=vss}
T {ready filter: r starts at zero and is charged by one vbn unit mirrored up, so
flag must stay high for about 4 us, with the reference carrying current, before
ready rises; it falls at once. The kick couples c low for under 1 us in a supply
ramp while a is high, which flag alone passed on} 2100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 100 0 0 {name=MF7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l402 lab=flag}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l403 lab=flagb}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l404 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MF8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l405 lab=flagb}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l406 lab=flag}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MF1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l409 lab=r}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l410 lab=flagb}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l411 lab=vss}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l412 lab=vss}
T {vbn unit, off once ready} 2480 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MF5 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l413 lab=vdd}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l414 lab=p}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l415 lab=p}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MF2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l417 lab=p}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l418 lab=readyb}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l419 lab=n1}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l420 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 450 0 0 {name=MF3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 420 0 1 {name=l421 lab=n1}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l422 lab=flag}
C {devices/lab_pin.sym} 2520 480 0 1 {name=l423 lab=g1}
C {devices/lab_pin.sym} 2520 450 0 1 {name=l424 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MF4 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 570 0 1 {name=l425 lab=g1}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l426 lab=vbn}
C {devices/lab_pin.sym} 2520 630 0 1 {name=l427 lab=vss}
C {devices/lab_pin.sym} 2520 600 0 1 {name=l428 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 100 0 0 {name=MF6 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l429 lab=vdd}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l430 lab=p}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l431 lab=r}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l432 lab=vdd}
T {weak keeper holds r once ready} 2880 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 100 0 0 {name=MK W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 70 0 1 {name=l433 lab=vdd}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l434 lab=readyb}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l435 lab=r}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l436 lab=vdd}
T {0.5 pF} 3080 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 300 0 0 {name=CF model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 270 0 1 {name=l437 lab=r}
C {devices/lab_pin.sym} 3100 330 0 1 {name=l438 lab=vss}
T {long inverter limits crowbar current on the slow edge of r} 3280 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=MG1 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 70 0 1 {name=l439 lab=vdd}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l440 lab=r}
C {devices/lab_pin.sym} 3320 130 0 1 {name=l441 lab=readyb}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l442 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=MG2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 270 0 1 {name=l443 lab=readyb}
C {devices/lab_pin.sym} 3280 300 0 0 {name=l444 lab=r}
C {devices/lab_pin.sym} 3320 330 0 1 {name=l445 lab=vss}
C {devices/lab_pin.sym} 3320 300 0 1 {name=l446 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MG3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l447 lab=vdd}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l448 lab=readyb}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l449 lab=ready}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l450 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MG4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l451 lab=ready}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l452 lab=readyb}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l453 lab=vss}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l454 lab=vss}
