dline testbench: delay at four codes, T qualification and supply current

* comparator pattern at 6.78 MHz, with a 5 ns ring dip on each side in every dead time

.param vh={vdd}
vhi hi 0 {vdd}
vrst rst_src 0 pwl(0 0 100n 0 101n {vh})
vb1 b1_src 0 pwl(0 0 1n {vh} 40n {vh} 41n 0 58n 0 59n {vh} 63n {vh} 64n 0 122n 0 123n {vh} 127n {vh} 128n 0 147.5n 0) r=0 td=110n
va1 a1_src 0 pwl(0 {vh} 1n 0 40n 0 41n {vh} 58n {vh} 59n 0 63n 0 64n {vh} 122n {vh} 123n 0 127n 0 128n {vh} 147.5n {vh}) r=0 td=110n
vb2 b2_src 0 pwl(0 0 48n 0 49n {vh} 53n {vh} 54n 0 73.75n 0 74.75n {vh} 113.75n {vh} 114.75n 0 132n 0 133n {vh} 137n {vh} 138n 0 147.5n 0) r=0 td=110n
va2 a2_src 0 pwl(0 {vh} 48n {vh} 49n 0 53n 0 54n {vh} 73.75n {vh} 74.75n 0 113.75n 0 114.75n {vh} 132n {vh} 133n 0 137n 0 138n {vh} 147.5n {vh}) r=0 td=110n

* comparator outputs through 1 kohm, t and td loaded by two switch drivers and the logic clock
.subckt cell_under_test vdd_in vload rst_src b1_src a1_src b2_src a2_src c6 c5 c4 c3 c2 c1 c0 t td
rrst rst_src rst_n 1k
rb1 b1_src below1 1k
ra1 a1_src above1 1k
rb2 b2_src below2 1k
ra2 a2_src above2 1k
xdut vdd_in 0 rst_n below1 above1 below2 above2 c6 c5 c4 c3 c2 c1 c0 t td dline
xlt1 t 0 0 vload vload lt1 sky130_fd_sc_hd__inv_2
xlt2 t 0 0 vload vload lt2 sky130_fd_sc_hd__inv_2
xlt3 t 0 0 vload vload lt3 sky130_fd_sc_hd__inv_1
xld1 td 0 0 vload vload ld1 sky130_fd_sc_hd__inv_2
xld2 td 0 0 vload vload ld2 sky130_fd_sc_hd__inv_2
xld3 td 0 0 vload vload ld3 sky130_fd_sc_hd__inv_1
.ends

* codes 0, 8, 119 and 127, each block on its own ammeter
vs0 hi vdd0 0
vs8 hi vdd8 0
vs119 hi vdd119 0
vs127 hi vdd127 0
xc0   vdd0   hi rst_src b1_src a1_src b2_src a2_src 0  0  0  0  0  0  0  t0   td0   cell_under_test
xc8   vdd8   hi rst_src b1_src a1_src b2_src a2_src 0  0  0  hi 0  0  0  t8   td8   cell_under_test
xc119 vdd119 hi rst_src b1_src a1_src b2_src a2_src hi hi hi 0  hi hi hi t119 td119 cell_under_test
xc127 vdd127 hi rst_src b1_src a1_src b2_src a2_src hi hi hi hi hi hi hi t127 td127 cell_under_test

.control
set num_threads=1
save v(hi) v(t0) v(td0) v(t8) v(td8) v(t119) v(td119) v(t127) v(td127) i(vs0) i(vs8) i(vs119) i(vs127)
tran 0.2n 520n

* the second whole period
let w0 = 257.5e-9
let w1 = 405e-9
let half = v(hi)[0] / 2
let skew = 0
let idd = 0
let edges = 2
let valid = 1

foreach code 0 8 119 127
  let dr = -1
  let df = -1
  let ia = 1
  meas tran dr trig v(t$code) val=$&half rise=2 targ v(td$code) val=$&half rise=2 > /dev/null
  meas tran df trig v(t$code) val=$&half fall=2 targ v(td$code) val=$&half fall=2 > /dev/null
  meas tran ia avg i(vs$code) from=$&w0 to=$&w1 > /dev/null
  if dr le 0 | df le 0 | ia le 0
    let valid = 0
  end
  let d$code = (dr + df) / 2 * 1e9
  let skew = max(skew, abs(dr - df) * 1e9)
  let idd = max(idd, ia * 1e6)

  * T edges per period
  let high = v(t$code) gt half
  let count = length(high)
  let after = high[1,count-1]
  let before = high[0,count-2]
  let stamp = time[1,count-1]
  let inside = (stamp gt w0) & (stamp lt w1)
  let per_period = mean(abs(after - before) * inside) * (count - 1)
  if abs(per_period - 2) gt abs(edges - 2)
    let edges = per_period
  end
end

if valid
  echo "d0_ns = $&d0"
  echo "d8_ns = $&d8"
  echo "d119_ns = $&d119"
  echo "d127_ns = $&d127"
  echo "dskew_ns = $&skew"
  echo "tedges = $&edges"
  echo "idd_ua = $&idd"
end
rusage time
.endc
.end
