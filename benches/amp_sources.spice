* supplies, shunt and digital controls of the amplifier benches; benches/amp_fixture.spice
* adds the whole amplifier and its load, and the stability bench its amplifier with the loop broken
.include $ROOT/benches/amp_supplies.spice

* trim code through 1k, at mid-code
vb7 b7 0 {vdd}
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
rb7 b7 trim7 1k
rb6 b6 trim6 1k
rb5 b5 trim5 1k
rb4 b4 trim4 1k
rb3 b3 trim3 1k
rb2 b2 trim2 1k
rb1 b1 trim1 1k
rb0 b0 trim0 1k
