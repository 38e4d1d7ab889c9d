v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded cascode first stage, weak inversion} -1240 -1000 0 0 0.4 0.4 {}
T {tails and the stage 2 source are
copies of the vbp unit
(8/4 over 32/1 self-cascode, 0.1 uA)} -1240 -940 0 0 0.25 0.25 {}
T {main tail 0.5 uA, self-cascode so that its
current holds as the input common mode
moves the tail node} -1000 -560 0 0 0.2 0.2 {}
T {trim tail 0.2 uA, the same unit as
the main tail so that the trim
tracks the main gm} -600 -560 0 0 0.2 0.2 {}
T {input pair, well tied to source so gm
and headroom do not move with common
mode; 64/3 for offset and flicker} -1000 -260 0 0 0.2 0.2 {}
T {trim pair 0.75/20, moderate inversion,
gm about 0.14 of the main pair} -600 -260 0 0 0.2 0.2 {}
T {fold sinks 0.5 uA each, 8.5/8 against
the 2/8 vbn unit at 0.1 uA} -1000 140 0 0 0.2 0.2 {}
T {cascodes at 0.15 uA} -200 -60 0 0 0.2 0.2 {}
T {self-cascode pmos load} -200 -560 0 0 0.2 0.2 {}
T {cascode bias, about 0.2 V on the fold nodes} 260 -260 0 0 0.2 0.2 {}
T {second stage 3 uA, 80/1 in weak inversion
for gm2 near 60 uS} 600 -560 0 0 0.2 0.2 {}
T {Rz about 23 kOhm, Cc about 2.9 pF:
GBW near 200 kHz} 600 -60 0 0 0.2 0.2 {}
T {output held off while en is low} 600 240 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1200 -860 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -830 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -800 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -1200 -770 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -1200 -740 0 0 {name=p5 lab=inn}
C {devices/ipin.sym} -1200 -710 0 0 {name=p6 lab=trimp}
C {devices/ipin.sym} -1200 -680 0 0 {name=p7 lab=trimn}
C {devices/ipin.sym} -1200 -650 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -1200 -620 0 0 {name=p9 lab=vbn}
C {devices/opin.sym} -1200 -590 0 0 {name=p10 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} -900 -700 0 0 {name=MT1 W=8 L=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -880 -670 0 1 {name=l1 lab=x1}
C {devices/lab_pin.sym} -920 -700 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} -880 -730 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -880 -700 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -900 -600 0 0 {name=MT2 W=32 L=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -880 -570 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -920 -600 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} -880 -630 0 1 {name=l7 lab=x1}
C {devices/lab_pin.sym} -880 -600 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 -700 0 0 {name=MTT1 W=8 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -670 0 1 {name=l9 lab=x2}
C {devices/lab_pin.sym} -520 -700 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} -480 -730 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -480 -700 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -500 -600 0 0 {name=MTT2 W=32 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 -570 0 1 {name=l13 lab=ttail}
C {devices/lab_pin.sym} -520 -600 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} -480 -630 0 1 {name=l15 lab=x2}
C {devices/lab_pin.sym} -480 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=MP1 W=64 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -370 0 1 {name=l17 lab=fa}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} -980 -430 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -800 -400 0 0 {name=MP2 W=64 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l21 lab=fb}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l24 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -400 0 0 {name=MQ1 W=0.75 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l25 lab=fa}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l26 lab=trimn}
C {devices/lab_pin.sym} -580 -430 0 1 {name=l27 lab=ttail}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -400 0 0 {name=MQ2 W=0.75 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l29 lab=fb}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l30 lab=trimp}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l31 lab=ttail}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 60 0 0 {name=MS1 W=8.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 30 0 1 {name=l33 lab=fa}
C {devices/lab_pin.sym} -1020 60 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} -980 90 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -980 60 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 60 0 0 {name=MS2 W=8.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 30 0 1 {name=l37 lab=fb}
C {devices/lab_pin.sym} -820 60 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} -780 90 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -780 60 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -140 0 0 {name=MC1 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l41 lab=oa}
C {devices/lab_pin.sym} -220 -140 0 0 {name=l42 lab=vcn}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l43 lab=fa}
C {devices/lab_pin.sym} -180 -140 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MC2 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l45 lab=ob}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l46 lab=vcn}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l47 lab=fb}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=ML1 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -670 0 1 {name=l49 lab=ya}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l50 lab=oa}
C {devices/lab_pin.sym} -180 -730 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=ML2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -570 0 1 {name=l53 lab=oa}
C {devices/lab_pin.sym} -220 -600 0 0 {name=l54 lab=oa}
C {devices/lab_pin.sym} -180 -630 0 1 {name=l55 lab=ya}
C {devices/lab_pin.sym} -180 -600 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=ML3 W=2 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l57 lab=yb}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l58 lab=oa}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=ML4 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l61 lab=ob}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l62 lab=oa}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l63 lab=yb}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MCB W=8 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l65 lab=vcn}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MCD W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l69 lab=vcn}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l70 lab=vcn}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MO2 W=8 L=4 nf=1 mult=30 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l73 lab=out}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=MO1 W=80 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l77 lab=out}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l78 lab=ob}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -200 0 0 {name=RZ L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=l81 lab=ob}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l82 lab=z}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CC model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l84 lab=z}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l85 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MEP W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 130 0 1 {name=l86 lab=enb}
C {devices/lab_pin.sym} 680 100 0 0 {name=l87 lab=en}
C {devices/lab_pin.sym} 720 70 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 720 100 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MEN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 170 0 1 {name=l90 lab=enb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l91 lab=en}
C {devices/lab_pin.sym} 720 230 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MDIS W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 1 {name=l94 lab=ob}
C {devices/lab_pin.sym} 880 200 0 0 {name=l95 lab=enb}
C {devices/lab_pin.sym} 920 230 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l97 lab=vss}
T {estimated wire loads, 1 fF a terminal} 1100 -760 0 0 0.25 0.25 {}
C {devices/capa.sym} 1100 -660 0 0 {name=Cw_en m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -690 0 1 {name=l100 lab=en}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l101 lab=vss}
C {devices/capa.sym} 1200 -660 0 0 {name=Cw_enb m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -690 0 1 {name=l102 lab=enb}
C {devices/lab_pin.sym} 1200 -630 0 1 {name=l103 lab=vss}
C {devices/capa.sym} 1300 -660 0 0 {name=Cw_inp m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 -690 0 1 {name=l104 lab=inp}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l105 lab=vss}
C {devices/capa.sym} 1400 -660 0 0 {name=Cw_inn m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -690 0 1 {name=l106 lab=inn}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l107 lab=vss}
C {devices/capa.sym} 1500 -660 0 0 {name=Cw_trimp m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 -690 0 1 {name=l108 lab=trimp}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l109 lab=vss}
C {devices/capa.sym} 1600 -660 0 0 {name=Cw_trimn m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -690 0 1 {name=l110 lab=trimn}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l111 lab=vss}
C {devices/capa.sym} 1700 -660 0 0 {name=Cw_vbp m=1 value=6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 -690 0 1 {name=l112 lab=vbp}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l113 lab=vss}
C {devices/capa.sym} 1800 -660 0 0 {name=Cw_vbn m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 -690 0 1 {name=l114 lab=vbn}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l115 lab=vss}
C {devices/capa.sym} 1100 -460 0 0 {name=Cw_out m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -490 0 1 {name=l116 lab=out}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l117 lab=vss}
C {devices/capa.sym} 1200 -460 0 0 {name=Cw_x1 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -490 0 1 {name=l118 lab=x1}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l119 lab=vss}
C {devices/capa.sym} 1300 -460 0 0 {name=Cw_x2 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 -490 0 1 {name=l120 lab=x2}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l121 lab=vss}
C {devices/capa.sym} 1400 -460 0 0 {name=Cw_tail m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -490 0 1 {name=l122 lab=tail}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l123 lab=vss}
C {devices/capa.sym} 1500 -460 0 0 {name=Cw_ttail m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 -490 0 1 {name=l124 lab=ttail}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l125 lab=vss}
C {devices/capa.sym} 1600 -460 0 0 {name=Cw_fa m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -490 0 1 {name=l126 lab=fa}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l127 lab=vss}
C {devices/capa.sym} 1700 -460 0 0 {name=Cw_fb m=1 value=4f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 -490 0 1 {name=l128 lab=fb}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l129 lab=vss}
C {devices/capa.sym} 1800 -460 0 0 {name=Cw_oa m=1 value=6f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1800 -490 0 1 {name=l130 lab=oa}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l131 lab=vss}
C {devices/capa.sym} 1100 -260 0 0 {name=Cw_ob m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l132 lab=ob}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l133 lab=vss}
C {devices/capa.sym} 1200 -260 0 0 {name=Cw_ya m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 -290 0 1 {name=l134 lab=ya}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l135 lab=vss}
C {devices/capa.sym} 1300 -260 0 0 {name=Cw_yb m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 -290 0 1 {name=l136 lab=yb}
C {devices/lab_pin.sym} 1300 -230 0 1 {name=l137 lab=vss}
C {devices/capa.sym} 1400 -260 0 0 {name=Cw_vcn m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 -290 0 1 {name=l138 lab=vcn}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l139 lab=vss}
C {devices/capa.sym} 1500 -260 0 0 {name=Cw_z m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1500 -290 0 1 {name=l140 lab=z}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l141 lab=vss}
