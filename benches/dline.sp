dline testbench: delay over the code sweep, bias start-up, T qualification and supply current

* comparator pattern at 6.78 MHz, with a 5 ns ring dip on each side in every dead time
.param vh={vdd}
vhi hi 0 {vdd}
vrst rst_src 0 pwl(0 0 100n 0 101n {vh})
vb1 b1_src 0 pwl(0 0 1n {vh} 40n {vh} 41n 0 58n 0 59n {vh} 63n {vh} 64n 0 122n 0 123n {vh} 127n {vh} 128n 0 147.5n 0) r=0 td=110n
va1 a1_src 0 pwl(0 {vh} 1n 0 40n 0 41n {vh} 58n {vh} 59n 0 63n 0 64n {vh} 122n {vh} 123n 0 127n 0 128n {vh} 147.5n {vh}) r=0 td=110n
vb2 b2_src 0 pwl(0 0 48n 0 49n {vh} 53n {vh} 54n 0 73.75n 0 74.75n {vh} 113.75n {vh} 114.75n 0 132n 0 133n {vh} 137n {vh} 138n 0 147.5n 0) r=0 td=110n
va2 a2_src 0 pwl(0 {vh} 48n {vh} 49n 0 53n 0 54n {vh} 73.75n {vh} 74.75n 0 113.75n 0 114.75n {vh} 132n {vh} 133n 0 137n 0 138n {vh} 147.5n {vh}) r=0 td=110n

* The code holds 0 for the first 16 periods of T (bias start-up), then steps 3 ns before a falling edge of T,
* when the line is empty for every delay below about 70 ns. Codes from 48 up are held two periods, and the
* post step keeps only edges whose code was steady from the T edge to the td edge.
vc6 c6_src 0 pwl(0 0 6121.75n 0 6122.75n {vh})
vc5 c5_src 0 pwl(0 0 5236.75n 0 5237.75n {vh} 6121.75n {vh} 6122.75n 0 7301.75n 0 7302.75n {vh})
vc4 c4_src 0 pwl(0 0 4941.75n 0 4942.75n {vh} 5236.75n {vh} 5237.75n 0 5531.75n 0 5532.75n {vh} 6121.75n {vh} 6122.75n 0 6711.75n 0 6712.75n {vh} 7301.75n {vh} 7302.75n 0 7891.75n 0 7892.75n {vh})
vc3 c3_src 0 pwl(0 0 3614.25n 0 3615.25n {vh} 4794.25n {vh} 4795.25n 0 5089.25n 0 5090.25n {vh} 5236.75n {vh} 5237.75n 0 5384.25n 0 5385.25n {vh} 5531.75n {vh} 5532.75n 0 5826.75n 0 5827.75n {vh} 6121.75n {vh} 6122.75n 0 6416.75n 0 6417.75n {vh} 6711.75n {vh} 6712.75n 0 7006.75n 0 7007.75n {vh} 7301.75n {vh} 7302.75n 0 7596.75n 0 7597.75n {vh} 7891.75n {vh} 7892.75n 0 8481.75n 0 8482.75n {vh})
vc2 c2_src 0 pwl(0 0 3024.25n 0 3025.25n {vh} 3614.25n {vh} 3615.25n 0 4204.25n 0 4205.25n {vh} 4794.25n {vh} 4795.25n 0 5089.25n 0 5090.25n {vh} 5236.75n {vh} 5237.75n 0 5384.25n 0 5385.25n {vh} 5531.75n {vh} 5532.75n 0 5826.75n 0 5827.75n {vh} 6121.75n {vh} 6122.75n 0 6416.75n 0 6417.75n {vh} 6711.75n {vh} 6712.75n 0 7006.75n 0 7007.75n {vh} 7301.75n {vh} 7302.75n 0 7596.75n 0 7597.75n {vh} 7891.75n {vh} 7892.75n 0 8186.75n 0 8187.75n {vh})
vc1 c1_src 0 pwl(0 0 2729.25n 0 2730.25n {vh} 3024.25n {vh} 3025.25n 0 3319.25n 0 3320.25n {vh} 3614.25n {vh} 3615.25n 0 3909.25n 0 3910.25n {vh} 4204.25n {vh} 4205.25n 0 4499.25n 0 4500.25n {vh} 4794.25n {vh} 4795.25n 0 5089.25n 0 5090.25n {vh} 5236.75n {vh} 5237.75n 0 5384.25n 0 5385.25n {vh} 5531.75n {vh} 5532.75n 0 5826.75n 0 5827.75n {vh} 6121.75n {vh} 6122.75n 0 6416.75n 0 6417.75n {vh} 6711.75n {vh} 6712.75n 0 7006.75n 0 7007.75n {vh} 7301.75n {vh} 7302.75n 0 7596.75n 0 7597.75n {vh} 7891.75n {vh} 7892.75n 0 8186.75n 0 8187.75n {vh})
vc0 c0_src 0 pwl(0 0 2581.75n 0 2582.75n {vh} 2729.25n {vh} 2730.25n 0 2876.75n 0 2877.75n {vh} 3024.25n {vh} 3025.25n 0 3171.75n 0 3172.75n {vh} 3319.25n {vh} 3320.25n 0 3466.75n 0 3467.75n {vh} 3614.25n {vh} 3615.25n 0 3761.75n 0 3762.75n {vh} 3909.25n {vh} 3910.25n 0 4056.75n 0 4057.75n {vh} 4204.25n {vh} 4205.25n 0 4351.75n 0 4352.75n {vh} 4499.25n {vh} 4500.25n 0 4646.75n 0 4647.75n {vh} 4794.25n {vh} 4795.25n 0 5089.25n 0 5090.25n {vh} 5236.75n {vh} 5237.75n 0 5384.25n 0 5385.25n {vh} 5531.75n {vh} 5532.75n 0 5826.75n 0 5827.75n {vh} 6121.75n {vh} 6122.75n 0 6416.75n 0 6417.75n {vh} 6711.75n {vh} 6712.75n 0 7006.75n 0 7007.75n {vh} 7301.75n {vh} 7302.75n 0 7596.75n 0 7597.75n {vh} 7891.75n {vh} 7892.75n 0 8186.75n 0 8187.75n {vh})

* comparator outputs and code through 1 kohm, t and td loaded by two switch drivers and the logic clock
vs hi vdd 0
rrst rst_src rst_n 1k
rb1 b1_src below1 1k
ra1 a1_src above1 1k
rb2 b2_src below2 1k
ra2 a2_src above2 1k
rc6 c6_src c6 1k
rc5 c5_src c5 1k
rc4 c4_src c4 1k
rc3 c3_src c3 1k
rc2 c2_src c2 1k
rc1 c1_src c1 1k
rc0 c0_src c0 1k
xdut vdd 0 rst_n below1 above1 below2 above2 c6 c5 c4 c3 c2 c1 c0 t td dline
xlt1 t 0 0 hi hi lt1 sky130_fd_sc_hd__inv_2
xlt2 t 0 0 hi hi lt2 sky130_fd_sc_hd__inv_2
xlt3 t 0 0 hi hi lt3 sky130_fd_sc_hd__inv_1
xld1 td 0 0 hi hi ld1 sky130_fd_sc_hd__inv_2
xld2 td 0 0 hi hi ld2 sky130_fd_sc_hd__inv_2
xld3 td 0 0 hi hi ld3 sky130_fd_sc_hd__inv_1

* The slow ramps need a tight truncation error: at the default trtol the delay scatters by 0.2 ns from
* period to period, which hides a 0.5 ns step.
.option klu method=trap reltol=1e-3 trtol=1

.control
set num_threads=1
save v(hi) v(t) v(td) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vs)
tran 0.5n 8789.75n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt v(hi) v(t) v(td) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vs)
rusage time
.endc
.end
