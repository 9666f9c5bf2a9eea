moistureadc comparator decision time
* Plus and minus 0.5 mV at the signal pair, alternating so that every decision moves the
* outputs, with the integrator held at vcm. Decisions 0 to 2 bring every node of the
* comparator into its working range (one of them in the low-noise setting) and are not
* measured. Decisions 3 to 5 are fast, 6 to 8 are in the low-noise setting and 9 to 11
* have the residue pairs off.

* Supplies, vref and vcm through 100 Ohm
vvdda vdda 0 {vdd}
vvref vref_source 0 1.2
rvref vref_source vref 100
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100

* Signal pair inputs through 1 kOhm, sign changes in the middle of every reset half
vtop_p top_p_source 0 pulse(0.60025 0.59975 156.25n 1n 1n 124n 250n)
vtop_n top_n_source 0 pulse(0.59975 0.60025 156.25n 1n 1n 124n 250n)
rtop_p top_p_source top_p 1k
rtop_n top_n_source top_n 1k

* Controls through 1 kOhm with 0.2 ns edges
vclk clk_source 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n)
rclk clk_source clk_cmp 1k
vln ln_source 0 pwl(0 0 140n 0 140.2n {vdd} 265n {vdd} 265.2n 0 765n 0 765.2n {vdd} 1140n {vdd}
+ 1140.2n 0)
rln ln_source low_noise 1k
vres res_source 0 pwl(0 0 1140n 0 1140.2n {vdd})
rres res_source residue_off 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k
rphi1 0 phi1 1k
rphi2 0 phi2 1k

* Array halves with every bottom plate at vcm
xdac_p top_p vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdda 0 cdac
xdac_n top_n vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdda 0 cdac

xcore top_p top_n int1_p int1_n int2_p int2_n clk_cmp low_noise residue_off phi1 phi2 reset
+ cmp_p cmp_n vcm vdda 0 core

* Logic input load
cload_p cmp_p 0 5f
cload_n cmp_n 0 5f

* Use Gear integration with a 50 ps step limit. The trapezoidal rule rings at the latch's
* balance point and picks the winner itself, while Gear with long steps damps the latch's
* regeneration and holds it at balance.
.option method=gear

.csparam half_vdd={vdd/2}

.control
save v(clk_cmp) v(cmp_p) v(cmp_n)
tran 0.2n 1562.5n 0 0.05n
let half = half_vdd
let period = 125n
let first = 62.5n

* Take the worst delay over decisions 3 to 11, from clk_cmp to the later of the two outputs
* at half vdd. Crossings are found on the vectors, so that a decision which moves nothing
* still gives a figure: it counts as 1 us.
let delay_ns = 0
let k = 3
while k < 12
  let start = first + k*period
  let stop = start + period/2
  let window = (time gt start) * (time lt stop)
  let before = (time gt start - 1n) * (time lt start)
  let p_high = vecmax(v(cmp_p)*before) gt half
  let n_high = vecmax(v(cmp_n)*before) gt half
  let t_clk = vecmin(time + 1 - window*(v(clk_cmp) gt half))
  let t_p = vecmin(time + 1 - window*(p_high*(v(cmp_p) lt half) + (1 - p_high)*(v(cmp_p) gt half)))
  let t_n = vecmin(time + 1 - window*(n_high*(v(cmp_n) lt half) + (1 - n_high)*(v(cmp_n) gt half)))
  let moved = max(t_p, t_n)
  if moved ge 1
    let moved = t_clk + 1u
  end
  let d = (moved - t_clk)*1e9
  echo decision $&k delay $&d ns
  if d gt delay_ns
    let delay_ns = d
  end
  let k = k + 1
end

* Count reset halves in which either output moves
let reset_moves = 0
let k = 2
while k < 12
  let start = first + k*period + period/2 + 0.5n
  let stop = first + (k+1)*period - 0.5n
  let window = (time gt start) * (time lt stop)
  let p_swing = vecmax(v(cmp_p)*window) - vecmin(v(cmp_p) + 10*(1 - window))
  let n_swing = vecmax(v(cmp_n)*window) - vecmin(v(cmp_n) + 10*(1 - window))
  if p_swing gt half
    let reset_moves = reset_moves + 1
  end
  if n_swing gt half
    let reset_moves = reset_moves + 1
  end
  let k = k + 1
end

print delay_ns reset_moves
.endc
.end
