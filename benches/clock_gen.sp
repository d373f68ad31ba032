* clock_gen: phase toggles, BOOST count and leakage

.options klu

* RUN rises 0.5 ns after a CLK rise, as from the sequencer, falls in a low
* phase and rises again
VRUN runin 0 pwl(0 0 40.5n 0 40.6n {vdd} 495n {vdd} 495.1n 0 640.5n 0 640.6n {vdd})
XBRUN runin 0 0 vd vd run sky130_fd_sc_hd__buf_2

* PUMP skips two edges and resumes in a low phase, then skips one edge and
* resumes in a high phase
VPUMP pumpin 0 pwl(0 {vdd} 195n {vdd} 195.1n 0 215n 0 215.1n {vdd} 335n {vdd} 335.1n 0 345n 0 345.1n {vdd})
XBPUMP pumpin 0 0 vd vd pump sky130_fd_sc_hd__buf_2

* LOW rises while RUN is low, as from the sequencer's latch in power-down,
* so the top-stage phases follow P0 and P1 in the first three runs and are
* held in the last
VLOW lowin 0 pwl(0 0 500n 0 500.1n {vdd})
XBLOW lowin 0 0 vd vd low sky130_fd_sc_hd__buf_2

.include common/clock_gen_load.spice

* Integrate the clock-coupled charge tightly enough for the leakage window.
.option reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save v(clk) v(p0) v(p1) v(p0t) v(p1t) v(boost) v(vcg) i(vcg)
tran 10p 760n 0 50p

meas tran vsupply avg v(vcg) from=0 to=20n
let half = vsupply / 2
let npoints = length(time)

* count the edges of each phase and of CLK, after the start-up at RUN low
let p0_high = v(p0) gt half
let p1_high = v(p1) gt half
let clk_high = v(clk) gt half
let p0_step = abs(p0_high[1,npoints-1] - p0_high[0,npoints-2])
let p1_step = abs(p1_high[1,npoints-1] - p1_high[0,npoints-2])
let clk_step = abs(clk_high[1,npoints-1] - clk_high[0,npoints-2])
let step_time = time[1,npoints-1]
let running = step_time gt 30n
let p0_edges = floor(mean(p0_step * running) * length(p0_step) + 0.5)
let p1_edges = floor(mean(p1_step * running) * length(p1_step) + 0.5)

* enabled edges of the PUMP and RUN pattern, 55 on P0 and 23 on P1
let edge_errors = abs(p0_edges - 55) + abs(p1_edges - 23)

* top-stage phases, equal to P0 and P1 until LOW rises and held once it has
let p0t_high = v(p0t) gt half
let p1t_high = v(p1t) gt half
let p0t_step = abs(p0t_high[1,npoints-1] - p0t_high[0,npoints-2])
let p1t_step = abs(p1t_high[1,npoints-1] - p1t_high[0,npoints-2])
let following = running * (step_time lt 497n)
let held = step_time gt 510n
let p0_following = floor(mean(p0_step * following) * length(p0_step) + 0.5)
let p1_following = floor(mean(p1_step * following) * length(p1_step) + 0.5)
let p0t_following = floor(mean(p0t_step * following) * length(p0t_step) + 0.5)
let p1t_following = floor(mean(p1t_step * following) * length(p1t_step) + 0.5)
let p0t_held = floor(mean(p0t_step * held) * length(p0t_step) + 0.5)
let p1t_held = floor(mean(p1t_step * held) * length(p1t_step) + 0.5)
let top_errors = abs(p0t_following - p0_following) + abs(p1t_following - p1_following) + p0t_held + p1t_held

* edge times of P0, shortest pulse of either phase
let p0_times = vector(p0_edges)
let pulse_ns = 1e3
let k = 1
while k le p0_edges
  meas tran edge_time when v(p0)=$&half cross=$&k td=30n
  let p0_times[k-1] = edge_time
  if k gt 1
    let width = (p0_times[k-1] - p0_times[k-2]) * 1e9
    if width lt pulse_ns
      let pulse_ns = width
    end
  end
  let k = k + 1
end
let p1_last = 0
let k = 1
while k le p1_edges
  meas tran edge_time when v(p1)=$&half cross=$&k td=30n
  if k gt 1
    let width = (edge_time - p1_last) * 1e9
    if width lt pulse_ns
      let pulse_ns = width
    end
  end
  let p1_last = edge_time
  let k = k + 1
end

* edge of P0 after which BOOST rises, in each of the four runs
let run_start = vector(4)
let run_start[0] = 40n
let run_start[1] = 215n
let run_start[2] = 345n
let run_start[3] = 640n
let boost_edge = 8
let k = 0
while k lt 4
  let start = run_start[k]
  meas tran boost_rise when v(boost)=$&half rise=1 td=$&start
  let before = (p0_times gt run_start[k]) * (p0_times lt boost_rise)
  let count = floor(mean(before) * length(before) + 0.5)
  echo run $&k boost after $&count edges
  if abs(count - 8) gt abs(boost_edge - 8)
    let boost_edge = count
  end
  let k = k + 1
end

* CLK edges that BOOST outlasts after the first skipped edge, and after RUN falls
let stop_time = vector(3)
let stop_time[0] = 195n
let stop_time[1] = 335n
let stop_time[2] = 495n
let boost_drop = 0
let k = 0
while k lt 3
  let start = stop_time[k]
  meas tran boost_fall when v(boost)=$&half fall=1 td=$&start
  meas tran first_skip when v(clk)=$&half cross=1 td=$&start
  let outlasted = clk_step * (step_time gt first_skip + 1n) * (step_time lt boost_fall)
  let count = floor(mean(outlasted) * length(outlasted) + 0.5)
  if count gt boost_drop
    let boost_drop = count
  end
  let k = k + 1
end

* delay from CLK at the block to each phase, both edges
meas tran delay_p0_rise trig v(clk) val=$&half rise=1 td=99n targ v(p0) val=$&half cross=1 td=99n
meas tran delay_p0_fall trig v(clk) val=$&half fall=1 td=109n targ v(p0) val=$&half cross=1 td=109n
meas tran delay_p1_rise trig v(clk) val=$&half rise=1 td=139n targ v(p1) val=$&half cross=1 td=139n
meas tran delay_p1_fall trig v(clk) val=$&half fall=1 td=149n targ v(p1) val=$&half cross=1 td=149n
let delays = vector(4)
let delays[0] = delay_p0_rise
let delays[1] = delay_p0_fall
let delays[2] = delay_p1_rise
let delays[3] = delay_p1_fall
let delay_ns = 1e9 * vecmax(delays)

* top-stage phases against P0 and P1 at the same edges
meas tran delay_p0t_rise trig v(clk) val=$&half rise=1 td=99n targ v(p0t) val=$&half cross=1 td=99n
meas tran delay_p0t_fall trig v(clk) val=$&half fall=1 td=109n targ v(p0t) val=$&half cross=1 td=109n
meas tran delay_p1t_rise trig v(clk) val=$&half rise=1 td=139n targ v(p1t) val=$&half cross=1 td=139n
meas tran delay_p1t_fall trig v(clk) val=$&half fall=1 td=149n targ v(p1t) val=$&half cross=1 td=149n
let skews = vector(4)
let skews[0] = abs(delay_p0t_rise - delay_p0_rise)
let skews[1] = abs(delay_p0t_fall - delay_p0_fall)
let skews[2] = abs(delay_p1t_rise - delay_p1_rise)
let skews[3] = abs(delay_p1t_fall - delay_p1_fall)
let top_skew_ps = 1e12 * vecmax(skews)
let top_delays = vector(4)
let top_delays[0] = delay_p0t_rise
let top_delays[1] = delay_p0t_fall
let top_delays[2] = delay_p1t_rise
let top_delays[3] = delay_p1t_fall
let top_delay_ns = 1e9 * vecmax(top_delays)
if top_delay_ns gt delay_ns
  let delay_ns = top_delay_ns
end

* supply current with both phases running, and with RUN low
meas tran idd_run avg i(vcg) from=120n to=180n
meas tran idd_off avg i(vcg) from=520n to=640n
let run_ua = -idd_run * 1e6
let leakage_na = -idd_off * 1e9

print p0_edges p1_edges edge_errors pulse_ns boost_edge boost_drop delay_ns run_ua leakage_na
print p0t_following p1t_following p0t_held p1t_held top_errors top_delay_ns top_skew_ps
.endc
