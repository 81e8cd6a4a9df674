Dither controller cosimulation bench

.option method=gear

* Power the controller
vsupply vdd 0 {vdd}

* Clock it at 4 MHz through an RC edge
vclock clk_src 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
rclock clk_src clk 1k
cclock clk 0 10f

* Enable after 200 ns, with short steps and dither on
venable en 0 pwl(0 0 200n 0 201n {vdd})
vstep step32 0 0
vdither dither_en 0 {vdd}

xdut clk en step32 dither_en src0 src1 src2 snk0 snk1 snk2 tick vdd 0 ctrl

.control
save clk tick src0 src1 src2 snk0 snk1 snk2 vdd
tran 1n 8u
linearize clk tick src0 src1 src2 snk0 snk1 snk2 vdd

* Digitise at half the supply
* linearize keeps the 1 ns step of tran, so an index below is a time in ns.
let half = mean(v(vdd)) / 2
let clk_bit = v(clk) gt half
let tick_bit = v(tick) gt half
let src_code = (v(src0) gt half) + 2 * (v(src1) gt half) + 4 * (v(src2) gt half)
let snk_code = (v(snk0) gt half) + 2 * (v(snk1) gt half) + 4 * (v(snk2) gt half)

* Count edges after en rises
let first = 250
let last = length(time) - 1
let clk_count = 0
let tick_count = 0
let index = first
while index le last
  let previous = index - 1
  if clk_bit[index] > clk_bit[previous]
    let clk_count = clk_count + 1
  end
  if tick_bit[index] ne tick_bit[previous]
    let tick_count = tick_count + 1
  end
  let index = index + 1
end

* Sample the codes 200 ns after each clock edge
let sample = 575
let src_max = 0
let change_count = 0
let last_src = src_code[sample]
let last_snk = snk_code[sample]
while sample le last
  if src_code[sample] > src_max
    let src_max = src_code[sample]
  end
  if src_code[sample] ne last_src
    let change_count = change_count + 1
  end
  if snk_code[sample] ne last_snk
    let change_count = change_count + 1
  end
  let last_src = src_code[sample]
  let last_snk = snk_code[sample]
  let sample = sample + 250
end

echo "clk_edges = $&clk_count"
echo "tick_edges = $&tick_count"
echo "src_max_code = $&src_max"
echo "code_changes = $&change_count"
.endc

.end
