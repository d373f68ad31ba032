* clock_gen: phase toggles, BOOST count and leakage

.options klu

* clock generator on a supply of its own, everything else on the bench supply
VCG vcg 0 {vdd}
VDD vdd 0 {vdd}
RVDD vdd vd 1

* 50 MHz clock through a kit buffer
VCLK clkin 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
XBCLK clkin 0 0 vd vd clk sky130_fd_sc_hd__clkbuf_4

* RUN rises 0.5 ns after a CLK rise, as from the sequencer, falls in a low
* phase and rises again
VRUN runin 0 pwl(0 0 40.5n 0 40.6n {vdd} 495n {vdd} 495.1n 0 640.5n 0 640.6n {vdd})
XBRUN runin 0 0 vd vd run sky130_fd_sc_hd__buf_2

* PUMP skips two edges and resumes in a low phase, then skips one edge and
* resumes in a high phase
VPUMP pumpin 0 pwl(0 {vdd} 195n {vdd} 195.1n 0 215n 0 215.1n {vdd} 335n {vdd} 335.1n 0 345n 0 345.1n {vdd})
XBPUMP pumpin 0 0 vd vd pump sky130_fd_sc_hd__buf_2

XDUT clk run pump p0 p1 boost vcg 0 clock_gen

* three drivers on each phase, their plate outputs left open because the
* plates do not load the phase inputs
XD00 p0 pa00 pb00 vd 0 cp_driver
XD01 p0 pa01 pb01 vd 0 cp_driver
XD02 p0 pa02 pb02 vd 0 cp_driver
XD10 p1 pa10 pb10 vd 0 cp_driver
XD11 p1 pa11 pb11 vd 0 cp_driver
XD12 p1 pa12 pb12 vd 0 cp_driver

* estimated wiring to the three drivers of each phase
CW0 p0 0 10f
CW1 p1 0 10f

* Integrate the clock-coupled charge tightly enough for the leakage window.
.option reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save v(clk) v(p0) v(p1) v(boost) v(vcg) i(vcg)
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

* supply current with both phases running, and with RUN low
meas tran idd_run avg i(vcg) from=120n to=180n
meas tran idd_off avg i(vcg) from=520n to=640n
let run_ua = -idd_run * 1e6
let leakage_na = -idd_off * 1e9

print p0_edges p1_edges edge_errors pulse_ns boost_edge boost_drop delay_ns run_ua leakage_na
.endc
