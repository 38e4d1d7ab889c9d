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
mode; 64/3 a side for offset and flicker,
drawn as two 32/3 fingers in a quad} -1000 -260 0 0 0.2 0.2 {}
T {trim pair 0.75/20, moderate inversion,
gm about 0.14 of the main pair; each side
two 0.75/10 units in series, since a
0.375 um finger is under the kit's width} -600 -260 0 0 0.2 0.2 {}
T {fold sinks 0.5 uA each, 17/16 as two
8.5/16 units against the 2/8 vbn unit at
0.1 uA; the long channel cuts their flicker,
which set the input noise at 8.5/8} -1000 140 0 0 0.2 0.2 {}
T {cascodes at 0.15 uA} -200 -60 0 0 0.2 0.2 {}
T {self-cascode pmos load, each device
two units for the interdigitated mirror} -200 -560 0 0 0.2 0.2 {}
T {cascode bias, about 0.2 V on the fold nodes} 260 -260 0 0 0.2 0.2 {}
T {second stage 3 uA, 80/1 in weak inversion
for gm2 near 60 uS} 600 -560 0 0 0.2 0.2 {}
T {Rz about 23 kOhm, Cc about 2.9 pF:
GBW near 200 kHz; Cc is two 27 x 27 MIM
units, since the kit draws none over 30 um} 600 -60 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CC1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l84 lab=z}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l85 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CC2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l98 lab=z}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l99 lab=out}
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
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=MP1A W=32 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -430 0 1 {name=l300 lab=tail}
C {devices/lab_pin.sym} -1020 -400 0 0 {name=l301 lab=inn}
C {devices/lab_pin.sym} -980 -370 0 1 {name=l302 lab=fa}
C {devices/lab_pin.sym} -980 -400 0 1 {name=l303 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -280 0 0 {name=MP1B W=32 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 -310 0 1 {name=l304 lab=tail}
C {devices/lab_pin.sym} -1020 -280 0 0 {name=l305 lab=inn}
C {devices/lab_pin.sym} -980 -250 0 1 {name=l306 lab=fa}
C {devices/lab_pin.sym} -980 -280 0 1 {name=l307 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -800 -400 0 0 {name=MP2A W=32 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l308 lab=tail}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l309 lab=inp}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l310 lab=fb}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l311 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -800 -280 0 0 {name=MP2B W=32 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 -310 0 1 {name=l312 lab=tail}
C {devices/lab_pin.sym} -820 -280 0 0 {name=l313 lab=inp}
C {devices/lab_pin.sym} -780 -250 0 1 {name=l314 lab=fb}
C {devices/lab_pin.sym} -780 -280 0 1 {name=l315 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -400 0 0 {name=MQ1A W=0.75 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 -430 0 1 {name=l316 lab=ttail}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l317 lab=trimn}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l318 lab=q1}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l319 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -280 0 0 {name=MQ1B W=0.75 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 -310 0 1 {name=l320 lab=q1}
C {devices/lab_pin.sym} -620 -280 0 0 {name=l321 lab=trimn}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l322 lab=fa}
C {devices/lab_pin.sym} -580 -280 0 1 {name=l323 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -400 0 0 {name=MQ2A W=0.75 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l324 lab=ttail}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l325 lab=trimp}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l326 lab=q2}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l327 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -280 0 0 {name=MQ2B W=0.75 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -310 0 1 {name=l328 lab=q2}
C {devices/lab_pin.sym} -420 -280 0 0 {name=l329 lab=trimp}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l330 lab=fb}
C {devices/lab_pin.sym} -380 -280 0 1 {name=l331 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 60 0 0 {name=MS1A W=8.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 30 0 1 {name=l332 lab=fa}
C {devices/lab_pin.sym} -1020 60 0 0 {name=l333 lab=vbn}
C {devices/lab_pin.sym} -980 90 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} -980 60 0 1 {name=l335 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 180 0 0 {name=MS1B W=8.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -980 150 0 1 {name=l336 lab=fa}
C {devices/lab_pin.sym} -1020 180 0 0 {name=l337 lab=vbn}
C {devices/lab_pin.sym} -980 210 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} -980 180 0 1 {name=l339 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 60 0 0 {name=MS2A W=8.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 30 0 1 {name=l340 lab=fb}
C {devices/lab_pin.sym} -820 60 0 0 {name=l341 lab=vbn}
C {devices/lab_pin.sym} -780 90 0 1 {name=l342 lab=vss}
C {devices/lab_pin.sym} -780 60 0 1 {name=l343 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 180 0 0 {name=MS2B W=8.5 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 150 0 1 {name=l344 lab=fb}
C {devices/lab_pin.sym} -820 180 0 0 {name=l345 lab=vbn}
C {devices/lab_pin.sym} -780 210 0 1 {name=l346 lab=vss}
C {devices/lab_pin.sym} -780 180 0 1 {name=l347 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 -700 0 0 {name=ML1A W=1 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -240 -730 0 1 {name=l348 lab=vdd}
C {devices/lab_pin.sym} -280 -700 0 0 {name=l349 lab=oa}
C {devices/lab_pin.sym} -240 -670 0 1 {name=l350 lab=ya}
C {devices/lab_pin.sym} -240 -700 0 1 {name=l351 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -140 -700 0 0 {name=ML1B W=1 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -730 0 1 {name=l352 lab=vdd}
C {devices/lab_pin.sym} -160 -700 0 0 {name=l353 lab=oa}
C {devices/lab_pin.sym} -120 -670 0 1 {name=l354 lab=ya}
C {devices/lab_pin.sym} -120 -700 0 1 {name=l355 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -260 -600 0 0 {name=ML2A W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -240 -630 0 1 {name=l356 lab=ya}
C {devices/lab_pin.sym} -280 -600 0 0 {name=l357 lab=oa}
C {devices/lab_pin.sym} -240 -570 0 1 {name=l358 lab=oa}
C {devices/lab_pin.sym} -240 -600 0 1 {name=l359 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -140 -600 0 0 {name=ML2B W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 -630 0 1 {name=l360 lab=ya}
C {devices/lab_pin.sym} -160 -600 0 0 {name=l361 lab=oa}
C {devices/lab_pin.sym} -120 -570 0 1 {name=l362 lab=oa}
C {devices/lab_pin.sym} -120 -600 0 1 {name=l363 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -60 -700 0 0 {name=ML3A W=1 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 -730 0 1 {name=l364 lab=vdd}
C {devices/lab_pin.sym} -80 -700 0 0 {name=l365 lab=oa}
C {devices/lab_pin.sym} -40 -670 0 1 {name=l366 lab=yb}
C {devices/lab_pin.sym} -40 -700 0 1 {name=l367 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 -700 0 0 {name=ML3B W=1 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -730 0 1 {name=l368 lab=vdd}
C {devices/lab_pin.sym} 40 -700 0 0 {name=l369 lab=oa}
C {devices/lab_pin.sym} 80 -670 0 1 {name=l370 lab=yb}
C {devices/lab_pin.sym} 80 -700 0 1 {name=l371 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -60 -600 0 0 {name=ML4A W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -40 -630 0 1 {name=l372 lab=yb}
C {devices/lab_pin.sym} -80 -600 0 0 {name=l373 lab=oa}
C {devices/lab_pin.sym} -40 -570 0 1 {name=l374 lab=ob}
C {devices/lab_pin.sym} -40 -600 0 1 {name=l375 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 -600 0 0 {name=ML4B W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -630 0 1 {name=l376 lab=yb}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l377 lab=oa}
C {devices/lab_pin.sym} 80 -570 0 1 {name=l378 lab=ob}
C {devices/lab_pin.sym} 80 -600 0 1 {name=l379 lab=vdd}
