devrix trim ladder alone, out minus mid at every code

.include benches/levels.spice
.csparam supply={vdd}

* supply, reference and bits through 1 kohm
vdd vdd 0 {vdd}
vg vg_src 0 {bias_a}
rg vg_src vg 10
vb0 bit0 0 0
vb1 bit1 0 0
vb2 bit2 0 0
vb3 bit3 0 0
vb4 bit4 0 0
vb5 bit5 0 0
vb6 bit6 0 0
rb0 bit0 b0 1k
rb1 bit1 b1 1k
rb2 bit2 b2 1k
rb3 bit3 b3 1k
rb4 bit4 b4 1k
rb5 bit5 b5 1k
rb6 bit6 b6 1k

* out and mid see only the quad's gate bias resistors, which draw no dc current
xdac b0 b1 b2 b3 b4 b5 b6 vg out mid vdd 0 trim_dac

.save v(out) v(mid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = vector(128)
let diff = vector(128)

* one operating point a code
let index = 0
while index < 128
  let level = supply * (index - 2 * floor(index / 2))
  alter vb0 dc = $&level
  let level = supply * (floor(index / 2) - 2 * floor(index / 4))
  alter vb1 dc = $&level
  let level = supply * (floor(index / 4) - 2 * floor(index / 8))
  alter vb2 dc = $&level
  let level = supply * (floor(index / 8) - 2 * floor(index / 16))
  alter vb3 dc = $&level
  let level = supply * (floor(index / 16) - 2 * floor(index / 32))
  alter vb4 dc = $&level
  let level = supply * (floor(index / 32) - 2 * floor(index / 64))
  alter vb5 dc = $&level
  let level = supply * floor(index / 64)
  alter vb6 dc = $&level
  op
  let diff[index] = v(out) - v(mid)
  destroy all
  let index = index + 1
end

setplot const
setscale code
wrdata ladder.dat diff
.endc
.end
