* ladder array alone over every code, legs driven from the bench
.option num_threads=1

vreference vref_source 0 0.9
rreference vref_source vref 100

* one sweep of the code, each leg at vref or 0 V behind 1 kOhm
vcode code 0 0
b7 bit7 0 v = 0.9 * (floor(v(code) / 128 + 1e-3) - 2 * floor(v(code) / 256 + 1e-3))
b6 bit6 0 v = 0.9 * (floor(v(code) / 64 + 1e-3) - 2 * floor(v(code) / 128 + 1e-3))
b5 bit5 0 v = 0.9 * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
b4 bit4 0 v = 0.9 * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
b3 bit3 0 v = 0.9 * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
b2 bit2 0 v = 0.9 * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
b1 bit1 0 v = 0.9 * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
b0 bit0 0 v = 0.9 * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
r7 bit7 leg7 1k
r6 bit6 leg6 1k
r5 bit5 leg5 1k
r4 bit4 leg4 1k
r3 bit3 leg3 1k
r2 bit2 leg2 1k
r1 bit1 leg1 1k
r0 bit0 leg0 1k

xdut vref 0 leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 vtrim vmid ladder_array

* trim gates of the ota
cvtrim vtrim 0 300f
cvmid vmid 0 300f

.control
set num_threads=1
save v(vtrim) v(vmid)
dc vcode 0 255 1
wrdata ladder.dat v(vtrim)
let lsb_uv = 1e6 * (v(vtrim)[255] - v(vtrim)[0]) / 255
let vmid_mv = 1e3 * v(vmid)[128]
echo "lsb_uv = $&lsb_uv"
echo "vmid_mv = $&vmid_mv"
.endc
.end
