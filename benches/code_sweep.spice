* trim code from one swept source, split into bits at the supply level, each through 1k
vcode code 0 0
b7 bit7 0 v = v(vdd) * (floor(v(code) / 128 + 1e-3) - 2 * floor(v(code) / 256 + 1e-3))
b6 bit6 0 v = v(vdd) * (floor(v(code) / 64 + 1e-3) - 2 * floor(v(code) / 128 + 1e-3))
b5 bit5 0 v = v(vdd) * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
b4 bit4 0 v = v(vdd) * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
b3 bit3 0 v = v(vdd) * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
b2 bit2 0 v = v(vdd) * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
b1 bit1 0 v = v(vdd) * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
b0 bit0 0 v = v(vdd) * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
r7 bit7 trim7 1k
r6 bit6 trim6 1k
r5 bit5 trim5 1k
r4 bit4 trim4 1k
r3 bit3 trim3 1k
r2 bit2 trim2 1k
r1 bit1 trim1 1k
r0 bit0 trim0 1k
