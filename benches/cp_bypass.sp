* top-stage bypass

.options klu

* supply
VSUP sup 0 {vdd}
RSUP sup vdd 1

* LOW from kit buffers, high for the 3.3 V range and low for 5.0 V
VHI hi_in 0 {vdd}
XBR hi_in 0 0 vdd vdd r_low sky130_fd_sc_hd__buf_2
XBA 0 0 0 vdd vdd a_low sky130_fd_sc_hd__buf_2
XBB 0 0 0 vdd vdd b_low sky130_fd_sc_hd__buf_2
XBL hi_in 0 0 vdd vdd l_low sky130_fd_sc_hd__buf_2
XBH 0 0 0 vdd vdd h_low sky130_fd_sc_hd__buf_2

* 3.3 V range, 100 uA from V2 into VOUT held at 3.3 V
* A half-pump moves about 1 pC in each 10 ns half-period while it runs.
IR 0 r_v2 PWL(0 0 0.5u 0 0.6u 100u)
VRO r_vout 0 3.3
XR r_v2 r_vout r_low vdd 0 cp_bypass

* 5.0 V range, V2 at three times the highest VDD above a regulated VOUT
VA2 a_v2 0 5.94
VAO a_vout 0 5.0
XA a_v2 a_vout a_low vdd 0 cp_bypass

* 5.0 V range, V2 low and VOUT at the wake-up peak
VB2 b_v2 0 4.2
VBO b_vout 0 5.3
XB b_v2 b_vout b_low vdd 0 cp_bypass

* start-up, 3.3 V range
* Two stages of a half-pump act as 27 to 60 kohm. The open-circuit voltage
* stops at what holds VOUT at 3.3 V with the load, as the regulation would.
VL2 l_src 0 PWL(0 0 0.2u 0 0.3u {min(3*vdd, 4.1)})
RL2 l_src l_v2 40k
CL2 l_v2 0 50f
VLP l_v2 l_v2c 0
XL l_v2c l_vout l_low vdd 0 cp_bypass
CLL l_vout 0 50p
BLL l_vout 0 i = 20u * min(1, max(0, v(l_vout) / 0.3))

* start-up, 5.0 V range
* The top stage is a current from V2 into VOUT, up to a third of the source
* above V2 behind 20 kohm, and holds VOUT near 5.0 V with the load.
VH2 h_src 0 PWL(0 0 0.2u 0 0.3u {3*vdd})
RH2 h_src h_v2 40k
CH2 h_v2 0 50f
BTOP h_v2 h_vout i = max(0, min(v(h_v2) + v(h_src)/3, 5.4) - v(h_vout)) / 20k
VHP h_v2 h_v2c 0
XH h_v2c h_vout h_low vdd 0 cp_bypass
CHL h_vout 0 50p
BHL h_vout 0 i = 20u * min(1, max(0, v(h_vout) / 0.3))

.control
set num_threads=1
save v(vdd) i(va2) i(vao) i(vb2) i(vbo) i(vhp)
save v(r_v2) v(r_vout) v(r_low) v(xr.g) v(xr.gn) v(xr.vh) v(xr.yg) v(xr.xn) v(xr.lown)
save v(a_v2) v(a_vout) v(a_low) v(xa.g) v(xa.gn) v(xa.vh) v(xa.yg) v(xa.xn) v(xa.lown)
save v(b_v2) v(b_vout) v(b_low) v(xb.g) v(xb.gn) v(xb.vh) v(xb.yg) v(xb.xn) v(xb.lown)
save v(l_v2) v(l_vout) v(l_low) v(xl.g) v(xl.gn) v(xl.vh) v(xl.yg) v(xl.xn) v(xl.lown)
save v(h_v2) v(h_vout) v(h_low) v(xh.g) v(xh.gn) v(xh.vh) v(xh.yg) v(xh.xn) v(xh.lown)
tran 5n 12u

* on-resistance in the 3.3 V range
let r_drop = v(r_v2) - v(r_vout)
meas tran drop_v avg r_drop from=1.5u to=2.5u
let ron_ohm = drop_v/100u

* off current of both 5.0 V points, at either pin
meas tran ia2 avg i(va2) from=10u to=12u
meas tran iao avg i(vao) from=10u to=12u
meas tran ib2 avg i(vb2) from=10u to=12u
meas tran ibo avg i(vbo) from=10u to=12u
let leak_na = 1e9 * max(max(abs(ia2), abs(iao)), max(abs(ib2), abs(ibo)))

* largest gate to source or drain voltage of any device, every instance
let vgs_max_v = 0
foreach p r a b l h
  let n_v2 = v({$p}_v2)
  let n_vout = v({$p}_vout)
  let n_g = v(x{$p}.g)
  let n_gn = v(x{$p}.gn)
  let n_vh = v(x{$p}.vh)
  let n_yg = v(x{$p}.yg)
  let n_xn = v(x{$p}.xn)
  let n_lown = v(x{$p}.lown)
  let n_vdd = v(vdd)
  let low = v({$p}_low)
  let w = max(abs(n_g - n_v2), abs(n_g - n_vout))
  let w = max(w, abs(n_g - n_vh))
  let w = max(w, abs(n_vout - n_v2))
  let w = max(w, abs(n_vout - n_vh))
  let w = max(w, abs(n_v2 - n_vh))
  let w = max(w, abs(n_gn - n_g))
  let w = max(w, abs(n_gn - n_vh))
  let w = max(w, abs(n_vdd - n_g))
  let w = max(w, abs(n_vdd - n_yg))
  let w = max(w, abs(n_vdd))
  let w = max(w, abs(low - n_yg))
  let w = max(w, abs(low))
  let w = max(w, abs(n_vdd - n_gn))
  let w = max(w, abs(n_vdd - n_xn))
  let w = max(w, abs(n_lown - n_xn))
  let w = max(w, abs(n_lown))
  let w = max(w, abs(low - n_lown))
  let w = max(w, abs(low - n_vdd))
  let vgs_max_v = max(vgs_max_v, vecmax(w))
end

* start-up in the 3.3 V range, drop across the switch
let l_drop = v(l_v2) - v(l_vout)
meas tran l_t1 when v(l_vout)=1 rise=1
meas tran l_drop1 find l_drop at=l_t1
let start_lo_drop_1v_mv = l_drop1*1e3
meas tran l_drop_end find l_drop at=12u
let start_lo_drop_mv = l_drop_end*1e3
meas tran start_lo_vout_v find v(l_vout) at=12u
meas tran l_t32 when v(l_vout)=3.2 rise=1
let start_lo_t_us = l_t32*1e6

* start-up in the 5.0 V range, charge and current into the V2 pin, and the
* largest source to gate voltage of the switch seen from VOUT
meas tran start_hi_vout_v find v(h_vout) at=12u
meas tran hi_q integ i(vhp) from=0 to=12u
let start_hi_q_pc = hi_q*1e12
meas tran hi_ipk max i(vhp) from=0 to=12u
meas tran hi_imin min i(vhp) from=0 to=12u
let start_hi_ipk_ua = max(abs(hi_ipk), abs(hi_imin))*1e6
let h_vsg = v(h_vout) - v(xh.g)
meas tran start_hi_vsg_v max h_vsg from=0 to=12u

print ron_ohm leak_na vgs_max_v
print start_lo_drop_1v_mv start_lo_drop_mv start_lo_vout_v start_lo_t_us
print start_hi_vout_v start_hi_q_pc start_hi_ipk_ua start_hi_vsg_v
wrdata start.txt v(l_v2) v(l_vout) v(xl.g) v(xl.vh) v(h_v2) v(h_vout) v(xh.g) v(xh.vh) v(xh.gn) i(vhp)
.endc
.end
