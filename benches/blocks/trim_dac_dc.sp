trim dac transfer over all 128 codes
.include ../../build/kit/tt.spice
.include ../../build/xschem/trim_dac.spice
.temp 27
.param supply=1.8

* supplies and reference
vdd vdd 0 {supply}
vss vss 0 0
vref vref 0 0.7

* static bits from the swept code, each through 1 kohm
vcode code 0 0
bb0 src0 0 v = {supply} * (floor((v(code) + 0.25) / 1) - 2 * floor((v(code) + 0.25) / 2))
bb1 src1 0 v = {supply} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bb2 src2 0 v = {supply} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bb3 src3 0 v = {supply} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bb4 src4 0 v = {supply} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
bb5 src5 0 v = {supply} * (floor((v(code) + 0.25) / 32) - 2 * floor((v(code) + 0.25) / 64))
bb6 src6 0 v = {supply} * (floor((v(code) + 0.25) / 64) - 2 * floor((v(code) + 0.25) / 128))
rb0 src0 b0 1k
rb1 src1 b1 1k
rb2 src2 b2 1k
rb3 src3 b3 1k
rb4 src4 b4 1k
rb5 src5 b5 1k
rb6 src6 b6 1k

xdac b0 b1 b2 b3 b4 b5 b6 vref out mid vdd vss trim_dac

.control
set num_threads=1
save out mid vref#branch
dc vcode 0 127 1
let diff = v(out) - v(mid)
let step = diff[1,127] - diff[0,126]
let lsb = (diff[127] - diff[0]) / 127
let dnl = step / lsb - 1
let diff_code0_mv = diff[0] * 1000
let diff_code1_mv = diff[1] * 1000
let diff_code63_mv = diff[63] * 1000
let diff_code64_mv = diff[64] * 1000
let diff_code65_mv = diff[65] * 1000
let diff_code126_mv = diff[126] * 1000
let diff_code127_mv = diff[127] * 1000
let span_mv = (diff[127] - diff[0]) * 128 / 127 * 1000
let lsb_mv = lsb * 1000
let dnl_min_lsb = vecmin(dnl)
let dnl_max_lsb = vecmax(dnl)
let step_min_uv = vecmin(step) * 1e6
let ladder_ua = vecmax(abs(i(vref))) * 1e6
let mid_v = v(mid)[0]
print diff_code0_mv diff_code1_mv diff_code63_mv diff_code64_mv diff_code65_mv diff_code126_mv diff_code127_mv
print span_mv lsb_mv dnl_min_lsb dnl_max_lsb step_min_uv ladder_ua mid_v
.endc
.end
