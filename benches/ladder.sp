trim ladder transfer over every code
.option num_threads=1
.include $ROOT/cells/trim_dac.spice

vsupply vdd 0 {vdd}
vreference vref_source 0 0.9
rreference vref_source vref 100

.include $ROOT/benches/code_sweep.spice

xdac vdd 0 vref trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vtrim vmid trim_dac

* trim gates of the ota
cvtrim vtrim 0 300f
cvmid vmid 0 300f

.control
set num_threads=1
save v(vtrim) v(vmid) i(vreference)
dc vcode 0 255 1
wrdata ladder.dat v(vtrim)
let trim = v(vtrim)
let lsb_uv = 1e6 * (trim[255] - trim[0]) / 255
let zero_uv = 1e6 * trim[0]
let vmid_mv = 1e3 * v(vmid)[128]
let midcode_mv = 1e3 * trim[128]
let iref_ua = -1e6 * i(vreference)[128]
let iref_max_ua = 1e6 * vecmax(-i(vreference))
echo "lsb_uv = $&lsb_uv"
echo "zero_uv = $&zero_uv"
echo "vmid_mv = $&vmid_mv"
echo "midcode_mv = $&midcode_mv"
echo "iref_ua = $&iref_ua"
echo "iref_max_ua = $&iref_max_ua"
.endc
.end
