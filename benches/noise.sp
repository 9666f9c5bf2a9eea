moistureadc comparator noise
* Every figure is a .noise estimate of the integration phase, referred to the signal pair.
* The noise of the latch stage and the kT/C noise left by reset are not in it.
*
* A transient at +0.5 mV with the integrator at vcm gives the integration time T and the
* node voltages at its middle. T starts when the common mode of x has risen 10 mV and ends
* when the latch stage takes over: at the timer edge in the low-noise setting, or when a
* drain of the nfet latch has fallen by 10 % of vdda in the others. The latch goes on
* gaining after either point, so the estimate does not flatter the figure. A second core,
* whose integrating nodes, tail, timer ramp and nfet latch outputs are held at those
* voltages, gives the spectrum from the signal pair to the difference of the currents
* into the integrating nodes. Its input-referred spectrum is integrated with the window
* sinc^2(pi f T) of an integration that lasts T.

* Supplies, vref and vcm through 100 Ohm
vvdda vdda 0 {vdd}
vvref vref_source 0 1.2
rvref vref_source vref 100
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100

* Transient core with both array halves, +0.5 mV at the signal pair, integrator at vcm
vtop_p top_p_source 0 0.60025
vtop_n top_n_source 0 0.59975
rtop_p top_p_source top_p 1k
rtop_n top_n_source top_n 1k
vclk clk_source 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n)
rclk clk_source clk_cmp 1k
vln ln_source 0 0
rln ln_source low_noise 1k
vres res_source 0 0
rres res_source residue_off 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k
rphi1 0 phi1 1k
rphi2 0 phi2 1k
xdac_p top_p vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdda 0 cdac
xdac_n top_n vcm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vcm vdda 0 cdac
xcore top_p top_n int1_p int1_n int2_p int2_n clk_cmp low_noise residue_off phi1 phi2 reset
+ cmp_p cmp_n vcm vdda 0 core
cload_p cmp_p 0 5f
cload_n cmp_n 0 5f

* Noise core, evaluating, with noiseless sources on its inputs
* It has no array load, so that the noise of the array switches is not counted.
vhcm hold_cm 0 0.6
rh_n hold_cm hold_top_n 1k noisy=0
vdiff hold_top_p_source hold_cm dc 0 ac 1
rh_p hold_top_p_source hold_top_p 1k noisy=0
vhclk hold_clk 0 {vdd}
vhln hold_ln 0 0
vhres hold_res 0 0
xhold hold_top_p hold_top_n hold_cm hold_cm hold_cm hold_cm hold_clk hold_ln hold_res 0 0 0
+ hold_cmp_p hold_cmp_n hold_cm vdda 0 core

* Hold the integrating nodes through 0 V ammeters, and the tail, ramp and latch outputs
vx_p hold_x_p 0 0.3
vam_p hold_x_p xhold.xcomparator.x_p 0
vam_ln_p hold_x_p xhold.xcomparator.x_ln_p 0
vx_n hold_x_n 0 0.3
vam_n hold_x_n xhold.xcomparator.x_n 0
vam_ln_n hold_x_n xhold.xcomparator.x_ln_n 0
vtail xhold.xcomparator.tail 0 {vdd}
vramp xhold.xcomparator.ramp 0 {vdd}
vlatch_p xhold.xcomparator.latch_p 0 {vdd}
vlatch_n xhold.xcomparator.latch_n 0 {vdd}

* Difference of the currents into the integrating nodes, 1 V per A
* The x_ln terms are switched off outside the low-noise setting, where x_ln is not joined to
* x and its clamp would add noise that never reaches the latch.
hout_p out out_1 vam_p 1
hout_ln_p out_1 out_2 vam_ln_p 1
hout_n out_2 out_3 vam_n -1
hout_ln_n out_3 0 vam_ln_n -1

.option method=gear
.csparam vdd_value={vdd}

.control
let vdd = vdd_value
let half = vdd/2
let fallen = 0.9*vdd
let setting = 0
while setting < 3

  * Set up the low-noise, fast and test settings in turn
  if setting = 0
    alter vln dc = $&vdd
    alter vhln dc = $&vdd
    alter vres dc = 0
    alter vhres dc = 0
    alter hout_ln_p gain = 1
    alter hout_ln_n gain = -1
  end
  if setting = 1
    alter vln dc = 0
    alter vhln dc = 0
    alter hout_ln_p gain = 0
    alter hout_ln_n gain = 0
  end
  if setting = 2
    alter vres dc = $&vdd
    alter vhres dc = $&vdd
  end

  * Measure the second evaluation; the first brings the nodes into range
  save v(clk_cmp) v(xcore.xcomparator.x_p) v(xcore.xcomparator.x_n) v(xcore.xcomparator.tail)
  + v(xcore.xcomparator.ramp) v(xcore.xcomparator.late) v(xcore.xcomparator.drain_p)
  + v(xcore.xcomparator.drain_n)
  tran 0.2n 250n 0 0.05n
  let x_cm = (v(xcore.xcomparator.x_p) + v(xcore.xcomparator.x_n))/2
  let after = time gt 150n
  let edge = vecmin(time + 1 - after*(v(clk_cmp) gt half))
  let after = time gt edge
  let t_start = vecmin(time + 1 - after*(x_cm gt 0.01))
  let t_late = vecmin(time + 1 - after*(v(xcore.xcomparator.late) gt half))
  let t_drain_p = vecmin(time + 1 - after*(v(xcore.xcomparator.drain_p) lt fallen))
  let t_drain_n = vecmin(time + 1 - after*(v(xcore.xcomparator.drain_n) lt fallen))
  let t_end = min(t_late, min(t_drain_p, t_drain_n))
  if (t_start ge 1) | (t_end ge 1) | (t_end le t_start)
    echo integration window not found in setting $&setting
    quit 1
  end
  let t_int = t_end - t_start
  let t_mid = t_start + t_int/2
  meas tran mid_x_p find v(xcore.xcomparator.x_p) at=$&t_mid
  meas tran mid_x_n find v(xcore.xcomparator.x_n) at=$&t_mid
  meas tran mid_tail find v(xcore.xcomparator.tail) at=$&t_mid
  meas tran mid_ramp find v(xcore.xcomparator.ramp) at=$&t_mid
  let t_int_ns = t_int*1e9
  echo setting $&setting integration time $&t_int_ns ns, x at middle $&mid_x_p V

  * Hold the noise core at the middle of the integration
  alter vx_p dc = $&mid_x_p
  alter vx_n dc = $&mid_x_n
  alter vtail dc = $&mid_tail
  alter vramp dc = $&mid_ramp
  set window = $&t_int
  delete all
  noise v(out) vdiff dec 100 1k 50g
  setplot noise1
  let f = frequency
  let arg = pi*f*$window
  let weight = (sin(arg)/arg)^2
  let spectrum = inoise_spectrum^2*weight
  let total = integ(spectrum)
  let result = sqrt(total[length(total)-1])*1e6
  if setting = 0
    let noise_uv = result
    set noise_uv_value = $&noise_uv
  end
  if setting = 1
    let noise_fast_uv = result
    set noise_fast_value = $&noise_fast_uv
  end
  if setting = 2
    let noise_test_uv = result
    set noise_test_value = $&noise_test_uv
  end
  setplot const
  destroy all
  let setting = setting + 1
  let vdd = vdd_value
  let half = vdd/2
  let fallen = 0.9*vdd
end

echo noise_uv = $noise_uv_value
echo noise_fast_uv = $noise_fast_value
echo noise_test_uv = $noise_test_value
.endc
.end
